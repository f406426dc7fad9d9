first integrator packets of the step bench's worst sequence, from 36 ns of that bench
.include ../../cells/suipa_int1.sp
.include ../../cells/suipa_branch2.sp

vsupply vdd 0 {vdd}
.include ../stimulus.inc

* the run starts at 36 ns of int1_step from an operating point in reset, which ends at 38.8 ns there.
* paths 4 to 7 sample the lifting level and dump it before path 0's measured packet, so the previous
* slices are still moving when it starts. times below are those of int1_step less 36 ns
.param sample=0.96 base=0.2 lift=0.47 overdrive=0.01
vreset reset_source 0 pwl(0 {vdd} 2.7n {vdd} 2.8n 0)
rreset reset_source reset 50
vstate state_source 0 pwl(0 {lift} 11.6n {lift} 11.7n {sample} 14.2n {sample} 14.3n {base})
rin state_source vin 100

* comparator 0 decides 0 until its measured strobe at 13.5 ns, then on the overdrive
vdecide decide_source 0 pwl(0 0.55 6n 0.55 6.1n {0.6 + overdrive})
rdecide decide_source decide 50
* comparator 0 decides against a reference of its own, as on the comparator bench, because path 0's
* dump kicks vcm while a 1 mV decision is still open and the model's decision time can't follow that
vreference reference_source 0 0.6
rreference reference_source reference 50
* its clock is held high until the measured strobe, and a current source holds its latch at 0 through the
* fallback's operating point, which can leave the latch at 1 whatever .ic asks; it lets go 0.1 ns into
* the run, while the integrators are still in reset
vstrobe0 strobe0_source 0 pwl(0 {vdd} 13.5n {vdd} 13.6n 0)
rstrobe0 strobe0_source strobe0 50
iclear0 y0 0 pwl(0 3m 0.1n 3m 0.2n 0)
xcomp0 decide reference strobe0 y0 yb0 vdd 0 suipa_comparator
cy0 y0 0 5f
* the bootstrapped switches leave the operating point to the transient fallback, which would leave the
* latches wherever it ends, so every decision so far is held at 0
.ic v(y0)=0 v(yb0)=1

* the other comparators see x2 in reset in int1_step, so they decide 0 throughout. no copy of comparator 0
* strobes with it, since its kick on vcm would add to the overdrive of the measured decision
vlow low 0 0
vhigh high 0 {vdd}

* bias, first integrator with x2 held at vcm, dacs
xbias vbp vbn vdd 0 suipa_bias
xint1 vin vcm vcm vcmi reset dac1_0 dac1_1 dac1_2 dac1_3 dac1_4 dac1_5 dac1_6 dac1_7 ph1_0 ph1_1 ph1_2 ph1_3 ph1_4 ph1_5 ph1_6 ph1_7 ph2_0 ph2_1 ph2_2 ph2_3 ph2_4 ph2_5 ph2_6 ph2_7 x1 x1 vbp vbn vdd 0 suipa_int1
xdac1_0 y0 yb0 vrefp vrefn dac1_0 vdd 0 suipa_dac
xdac1_1 low high vrefp vrefn dac1_1 vdd 0 suipa_dac
xdac1_2 low high vrefp vrefn dac1_2 vdd 0 suipa_dac
xdac1_3 low high vrefp vrefn dac1_3 vdd 0 suipa_dac
xdac1_4 low high vrefp vrefn dac1_4 vdd 0 suipa_dac
xdac1_5 low high vrefp vrefn dac1_5 vdd 0 suipa_dac
xdac1_6 low high vrefp vrefn dac1_6 vdd 0 suipa_dac
xdac1_7 low high vrefp vrefn dac1_7 vdd 0 suipa_dac

* output load
* the second integrator's branches sample x1, their virtual ground held at vcmi, and their dacs
* load comparator 0 and the references as in the modulator
xdac2_0 y0 yb0 vrefp vrefn dac2_0 vdd 0 suipa_dac
xdac2_1 low high vrefp vrefn dac2_1 vdd 0 suipa_dac
xdac2_2 low high vrefp vrefn dac2_2 vdd 0 suipa_dac
xdac2_3 low high vrefp vrefn dac2_3 vdd 0 suipa_dac
xdac2_4 low high vrefp vrefn dac2_4 vdd 0 suipa_dac
xdac2_5 low high vrefp vrefn dac2_5 vdd 0 suipa_dac
xdac2_6 low high vrefp vrefn dac2_6 vdd 0 suipa_dac
xdac2_7 low high vrefp vrefn dac2_7 vdd 0 suipa_dac
vvg2 vg2_source 0 0.3
rvg2 vg2_source vg2 50
xload0 x1 dac2_0 vcm vrefp vrefn vcmi vg2 ph1_0 ph2_0 vdd 0 suipa_branch2
xload1 x1 dac2_1 vcm vrefp vrefn vcmi vg2 ph1_1 ph2_1 vdd 0 suipa_branch2
xload2 x1 dac2_2 vcm vrefp vrefn vcmi vg2 ph1_2 ph2_2 vdd 0 suipa_branch2
xload3 x1 dac2_3 vcm vrefp vrefn vcmi vg2 ph1_3 ph2_3 vdd 0 suipa_branch2
xload4 x1 dac2_4 vcm vrefp vrefn vcmi vg2 ph1_4 ph2_4 vdd 0 suipa_branch2
xload5 x1 dac2_5 vcm vrefp vrefn vcmi vg2 ph1_5 ph2_5 vdd 0 suipa_branch2
xload6 x1 dac2_6 vcm vrefp vrefn vcmi vg2 ph1_6 ph2_6 vdd 0 suipa_branch2
xload7 x1 dac2_7 vcm vrefp vrefn vcmi vg2 ph1_7 ph2_7 vdd 0 suipa_branch2

* level decoupling and wire of the loop cell
xdecouple_vcm vcm 0 cap_cmim w=12.9u l=12.9u
xdecouple_vrefp vrefp 0 cap_cmim w=36.5u l=36.5u
xdecouple_vrefn vrefn 0 cap_cmim w=36.5u l=36.5u
xwx1 x1 0 cparasitic c=20f
xwdac1_0 dac1_0 0 cparasitic c=5f
xwdac1_1 dac1_1 0 cparasitic c=5f
xwdac1_2 dac1_2 0 cparasitic c=5f
xwdac1_3 dac1_3 0 cparasitic c=5f
xwdac1_4 dac1_4 0 cparasitic c=5f
xwdac1_5 dac1_5 0 cparasitic c=5f
xwdac1_6 dac1_6 0 cparasitic c=5f
xwdac1_7 dac1_7 0 cparasitic c=5f
xwdac2_0 dac2_0 0 cparasitic c=3f
xwdac2_1 dac2_1 0 cparasitic c=3f
xwdac2_2 dac2_2 0 cparasitic c=3f
xwdac2_3 dac2_3 0 cparasitic c=3f
xwdac2_4 dac2_4 0 cparasitic c=3f
xwdac2_5 dac2_5 0 cparasitic c=3f
xwdac2_6 dac2_6 0 cparasitic c=3f
xwdac2_7 dac2_7 0 cparasitic c=3f

.control
alterparam origin=16n
save v(x1) v(y0) v(ph1_source_0) v(xint1.vg) v(xint1.xb0.left) v(xint1.xb5.right2)

* run 1: path 0 samples 0.96 V after a decision of 0, then decides 1 at 10 mV
reset
tran 10p 21.1n
meas tran x1_start find v(x1) at=14.05n
meas tran x1_strobe find v(x1) at=16.05n
meas tran x1_final find v(x1) at=21n
wrdata int1_packet_1.txt v(ph1_source_0) v(y0) v(xint1.xb0.left) v(xint1.vg) v(xint1.xb5.right2)

* run 2: the same toggle after a sample of 0.24 V
alterparam sample=0.24
reset
tran 10p 21.1n
meas tran x1_start find v(x1) at=14.05n
meas tran x1_strobe find v(x1) at=16.05n
meas tran x1_final find v(x1) at=21n

* run 3: 0.96 V with no toggle
alterparam sample=0.96
alterparam overdrive=-0.01
reset
tran 10p 21.1n
meas tran x1_start find v(x1) at=14.05n
meas tran x1_strobe find v(x1) at=16.05n
meas tran x1_final find v(x1) at=21n
wrdata int1_packet_3.txt v(ph1_source_0) v(y0) v(xint1.xb0.left) v(xint1.vg) v(xint1.xb5.right2)

* runs 4 and 5: the toggle at 1 mV and 100 mV
alterparam overdrive=0.001
reset
tran 10p 21.1n
meas tran x1_start find v(x1) at=14.05n
meas tran x1_strobe find v(x1) at=16.05n
meas tran x1_final find v(x1) at=21n
wrdata int1_packet_4.txt v(ph1_source_0) v(y0) v(xint1.xb0.left) v(xint1.vg) v(xint1.xb5.right2)
alterparam overdrive=0.1
reset
tran 10p 21.1n
meas tran x1_start find v(x1) at=14.05n
meas tran x1_strobe find v(x1) at=16.05n
meas tran x1_final find v(x1) at=21n
wrdata int1_packet_5.txt v(ph1_source_0) v(y0) v(xint1.xb0.left) v(xint1.vg) v(xint1.xb5.right2)

* the step bench's differences of runs
let state_step = (tran1.x1_final - tran2.x1_final) - (tran1.x1_start - tran2.x1_start)
let state_residue = ((tran1.x1_final - tran2.x1_final) - (tran1.x1_strobe - tran2.x1_strobe)) / state_step
let toggle_step = (tran1.x1_final - tran3.x1_final) - (tran1.x1_start - tran3.x1_start)
let toggle_residue = ((tran1.x1_final - tran3.x1_final) - (tran1.x1_strobe - tran3.x1_strobe)) / toggle_step
let toggle_step_1mv = (tran4.x1_final - tran3.x1_final) - (tran4.x1_start - tran3.x1_start)
let toggle_residue_1mv = ((tran4.x1_final - tran3.x1_final) - (tran4.x1_strobe - tran3.x1_strobe)) / toggle_step_1mv
let departure_mv = 1000 * abs(tran4.x1_final - tran5.x1_final) / 0.125
let level_mv = 1000 * tran1.x1_start
echo "state_residue = $&state_residue"
echo "toggle_residue = $&toggle_residue"
echo "toggle_residue_1mv = $&toggle_residue_1mv"
echo "departure_mv = $&departure_mv"
echo "level_mv = $&level_mv"
.endc
.end
