vin network of the first integrator sampling a 1 MHz, -6 dBFS sine at eight phases in one cycle
.include ../../cells/suipa_branch1.sp

vsupply vdd 0 {vdd}
.include ../stimulus.inc

* eight copies of the sampling branch on path 0's phases, each on its own source, the tone of
* copy j led by j eighths of a period, so the samples of the second cycle are one coherent period
vin_source0 vin_s0 0 sin(0.6 0.2 1meg 0 0 0)
rin0 vin_s0 vin0 100
vg_source0 vg_s0 0 0.3
rg0 vg_s0 vg0 50
xbranch0 vin0 vrefn vcm vcm vcmi vg0 ph1_0 ph2_0 vdd 0 suipa_branch1

vin_source1 vin_s1 0 sin(0.6 0.2 1meg 0 0 45)
rin1 vin_s1 vin1 100
vg_source1 vg_s1 0 0.3
rg1 vg_s1 vg1 50
xbranch1 vin1 vrefn vcm vcm vcmi vg1 ph1_0 ph2_0 vdd 0 suipa_branch1

vin_source2 vin_s2 0 sin(0.6 0.2 1meg 0 0 90)
rin2 vin_s2 vin2 100
vg_source2 vg_s2 0 0.3
rg2 vg_s2 vg2 50
xbranch2 vin2 vrefn vcm vcm vcmi vg2 ph1_0 ph2_0 vdd 0 suipa_branch1

vin_source3 vin_s3 0 sin(0.6 0.2 1meg 0 0 135)
rin3 vin_s3 vin3 100
vg_source3 vg_s3 0 0.3
rg3 vg_s3 vg3 50
xbranch3 vin3 vrefn vcm vcm vcmi vg3 ph1_0 ph2_0 vdd 0 suipa_branch1

vin_source4 vin_s4 0 sin(0.6 0.2 1meg 0 0 180)
rin4 vin_s4 vin4 100
vg_source4 vg_s4 0 0.3
rg4 vg_s4 vg4 50
xbranch4 vin4 vrefn vcm vcm vcmi vg4 ph1_0 ph2_0 vdd 0 suipa_branch1

vin_source5 vin_s5 0 sin(0.6 0.2 1meg 0 0 225)
rin5 vin_s5 vin5 100
vg_source5 vg_s5 0 0.3
rg5 vg_s5 vg5 50
xbranch5 vin5 vrefn vcm vcm vcmi vg5 ph1_0 ph2_0 vdd 0 suipa_branch1

vin_source6 vin_s6 0 sin(0.6 0.2 1meg 0 0 270)
rin6 vin_s6 vin6 100
vg_source6 vg_s6 0 0.3
rg6 vg_s6 vg6 50
xbranch6 vin6 vrefn vcm vcm vcmi vg6 ph1_0 ph2_0 vdd 0 suipa_branch1

vin_source7 vin_s7 0 sin(0.6 0.2 1meg 0 0 315)
rin7 vin_s7 vin7 100
vg_source7 vg_s7 0 0.3
rg7 vg_s7 vg7 50
xbranch7 vin7 vrefn vcm vcm vcmi vg7 ph1_0 ph2_0 vdd 0 suipa_branch1

* the packets are integrals of sharp switch currents, and reltol 1e-4 leaves integration error at
* -67 dBc, so the run is tightened
.options reltol=1e-6

.control
save i(vg_source0) i(vg_source1) i(vg_source2) i(vg_source3) i(vg_source4) i(vg_source5) i(vg_source6) i(vg_source7)
tran 10p 40n

* charge that each copy delivers to its virtual ground in the second ph2 window, in volts on ci1
foreach j 0 1 2 3 4 5 6 7
  meas tran packet integ i(vg_source$j) from=29.9n to=39.9n
  let volts = packet / 200f
  echo sample_$j = $&volts
end
.endc
.end
