suipa modulator, dc input

.include ../cells/suipa_modulator.sp

.param u_dc=0.5

* supply, levels and phase pairs
vsup vdd 0 {vdd}
.include stimulus.inc

vin vins 0 {0.6 + 0.4*u_dc}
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

* level of u_dc for the post script
vudc udc 0 {u_dc}
rudc udc 0 1meg

* step control cuts the time points about threefold against reltol 1e-4
* sparse rather than klu, which stopped at ss_cold on a timestep too small
.option reltol=1e-3 trtol=20

.control
save v(vdd) i(vsup) v(udc) v(xdut.x1) v(xdut.x2) v(y0) v(y1) v(y2) v(y3) v(y4) v(y5) v(y6) v(y7)
* power-on from zero with uic, so no operating point is needed and reset starts every state
tran 50p 3260n 0 500p uic
let pvdd = -v(vdd)*i(vsup)
meas tran pavg avg pvdd from=680n to=3240n
let power_mw = pavg*1e3
echo "power_mw = $&power_mw"
wrdata bits.txt v(vdd) v(udc) v(y0) v(y1) v(y2) v(y3) v(y4) v(y5) v(y6) v(y7)
wrdata states.txt v(xdut.x1) v(xdut.x2)
.endc

.end
