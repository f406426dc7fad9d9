suipa modulator, -6 dBFS sine for the model comparison

* suipa.model.match puts the corner's models and leaf cells in place of these two lines
.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST
.include ../cells/suipa_modulator.sp

* supply, levels and phase pairs
vsup vdd 0 {vdd}
.include stimulus.inc

* -6 dBFS at 1 MHz
vin vins 0 sin(0.6 0.2 1meg 0)
rin vins vin 100

* reset for two cycles
vrst rsts 0 pwl(0 {vdd} 38.7n {vdd} 38.8n 0)
rrst rsts rst 50

xdut vin vcm vcmi vrefp vrefn rst ph1_0 ph1_1 ph1_2 ph1_3 ph1_4 ph1_5 ph1_6 ph1_7 ph2_0 ph2_1 ph2_2 ph2_3 ph2_4 ph2_5 ph2_6 ph2_7 y0 y1 y2 y3 y4 y5 y6 y7 vdd 0 suipa_modulator

* adder inputs
cy0 y0 0 5f
cy1 y1 0 5f
cy2 y2 0 5f
cy3 y3 0 5f
cy4 y4 0 5f
cy5 y5 0 5f
cy6 y6 0 5f
cy7 y7 0 5f

* the step control of modulator_dc
.option reltol=1e-3 trtol=20

.control
set num_threads=1
save v(xdut.x1) v(xdut.x2) v(vin) v(y0) v(y1) v(y2) v(y3) v(y4) v(y5) v(y6) v(y7)
tran 50p 1340n 0 500p uic
wrdata waves.txt v(xdut.x1) v(xdut.x2) v(vin) v(y0) v(y1) v(y2) v(y3) v(y4) v(y5) v(y6) v(y7)
.endc

.end
