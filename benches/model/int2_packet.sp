second integrator packets of the step bench's worst sequence, from 36 ns of that bench
.include ../../cells/suipa_int2.sp

vsupply vdd 0 {vdd}
.include ../stimulus.inc

* the run starts at 36 ns of int2_step from an operating point in reset, which ends at 38.8 ns there.
* paths 4 to 7 sample the lifting level and dump it before path 0's measured packet, so the previous
* slices are still moving when it starts. times below are those of int2_step less 36 ns
.param sample=0.81 base=0.42 lift=0.56 overdrive=0.01
vreset reset_source 0 pwl(0 {vdd} 2.7n {vdd} 2.8n 0)
rreset reset_source reset 50
vstate state_source 0 pwl(0 {lift} 11.6n {lift} 11.7n {sample} 14.2n {sample} 14.3n {base})
rx1 state_source x1 50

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
* the bootstrapped switches leave the operating point to the transient fallback, which would leave the
* latches wherever it ends, so every decision so far is held at 0
.ic v(y0)=0 v(yb0)=1 v(y1)=0 v(yb1)=1 v(y2)=0 v(yb2)=1 v(y3)=0 v(yb3)=1
.ic v(y4)=0 v(yb4)=1 v(y5)=0 v(yb5)=1 v(y6)=0 v(yb6)=1 v(y7)=0 v(yb7)=1

* output load
* eight comparators on x2. comparator 0's copy is held in reset, since its kick on vcm at the measured
* strobe would add to the overdrive of the measured decision
vhigh high 0 {vdd}
xcomp0_load x2 vcm high y0_load yb0_load vdd 0 suipa_comparator
xcomp1 x2 vcm ph1_1 y1 yb1 vdd 0 suipa_comparator
xcomp2 x2 vcm ph1_2 y2 yb2 vdd 0 suipa_comparator
xcomp3 x2 vcm ph1_3 y3 yb3 vdd 0 suipa_comparator
xcomp4 x2 vcm ph1_4 y4 yb4 vdd 0 suipa_comparator
xcomp5 x2 vcm ph1_5 y5 yb5 vdd 0 suipa_comparator
xcomp6 x2 vcm ph1_6 y6 yb6 vdd 0 suipa_comparator
xcomp7 x2 vcm ph1_7 y7 yb7 vdd 0 suipa_comparator
cy0 y0 0 5f
cy1 y1 0 5f
cy2 y2 0 5f
cy3 y3 0 5f
cy4 y4 0 5f
cy5 y5 0 5f
cy6 y6 0 5f
cy7 y7 0 5f

* bias, second integrator, dacs
xbias vbp vbn vdd 0 suipa_bias
xint2 x1 vcm vrefp vrefn vcmi reset dac2_0 dac2_1 dac2_2 dac2_3 dac2_4 dac2_5 dac2_6 dac2_7 ph1_0 ph1_1 ph1_2 ph1_3 ph1_4 ph1_5 ph1_6 ph1_7 ph2_0 ph2_1 ph2_2 ph2_3 ph2_4 ph2_5 ph2_6 ph2_7 x2 x2 vbp vbn vdd 0 suipa_int2
* paths 1 to 7 decide 0 throughout, as in the model's sequence, so their dacs take fixed levels and their
* comparators load x2 without steering the run when an offset lifts x2 past vcm
vlow low 0 0
xdac2_0 y0 yb0 vrefp vrefn dac2_0 vdd 0 suipa_dac
xdac2_1 low high vrefp vrefn dac2_1 vdd 0 suipa_dac
xdac2_2 low high vrefp vrefn dac2_2 vdd 0 suipa_dac
xdac2_3 low high vrefp vrefn dac2_3 vdd 0 suipa_dac
xdac2_4 low high vrefp vrefn dac2_4 vdd 0 suipa_dac
xdac2_5 low high vrefp vrefn dac2_5 vdd 0 suipa_dac
xdac2_6 low high vrefp vrefn dac2_6 vdd 0 suipa_dac
xdac2_7 low high vrefp vrefn dac2_7 vdd 0 suipa_dac

* level decoupling and wire of the loop cell
xdecouple_vcm vcm 0 cap_cmim w=12.9u l=12.9u
xdecouple_vrefp vrefp 0 cap_cmim w=36.5u l=36.5u
xdecouple_vrefn vrefn 0 cap_cmim w=36.5u l=36.5u
xwx2 x2 0 cparasitic c=30f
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
save v(x2) v(y0) v(ph1_source_0) v(xint2.vg) v(xint2.xb0.upper) v(xint2.xb5.right2)

* run 1: path 0 samples 0.81 V after a decision of 0, then decides 1 at 10 mV
reset
tran 10p 21.1n
meas tran x2_start find v(x2) at=14.05n
meas tran x2_strobe find v(x2) at=16.05n
meas tran x2_final find v(x2) at=21n
wrdata int2_packet_1.txt v(ph1_source_0) v(y0) v(xint2.xb0.upper) v(xint2.vg) v(xint2.xb5.right2)

* run 2: the same toggle after a sample of 0.39 V
alterparam sample=0.39
reset
tran 10p 21.1n
meas tran x2_start find v(x2) at=14.05n
meas tran x2_strobe find v(x2) at=16.05n
meas tran x2_final find v(x2) at=21n

* run 3: 0.81 V with no toggle
alterparam sample=0.81
alterparam overdrive=-0.01
reset
tran 10p 21.1n
meas tran x2_start find v(x2) at=14.05n
meas tran x2_strobe find v(x2) at=16.05n
meas tran x2_final find v(x2) at=21n
wrdata int2_packet_3.txt v(ph1_source_0) v(y0) v(xint2.xb0.upper) v(xint2.vg) v(xint2.xb5.right2)

* runs 4 and 5: the toggle at 1 mV and 100 mV
alterparam overdrive=0.001
reset
tran 10p 21.1n
meas tran x2_start find v(x2) at=14.05n
meas tran x2_strobe find v(x2) at=16.05n
meas tran x2_final find v(x2) at=21n
wrdata int2_packet_4.txt v(ph1_source_0) v(y0) v(xint2.xb0.upper) v(xint2.vg) v(xint2.xb5.right2)
alterparam overdrive=0.1
reset
tran 10p 21.1n
meas tran x2_start find v(x2) at=14.05n
meas tran x2_strobe find v(x2) at=16.05n
meas tran x2_final find v(x2) at=21n
wrdata int2_packet_5.txt v(ph1_source_0) v(y0) v(xint2.xb0.upper) v(xint2.vg) v(xint2.xb5.right2)

* the step bench's differences of runs; the departure is referred to x1 through ci2/cf2
let state_step = (tran1.x2_final - tran2.x2_final) - (tran1.x2_start - tran2.x2_start)
let state_residue = ((tran1.x2_final - tran2.x2_final) - (tran1.x2_strobe - tran2.x2_strobe)) / state_step
let toggle_step = (tran1.x2_final - tran3.x2_final) - (tran1.x2_start - tran3.x2_start)
let toggle_residue = ((tran1.x2_final - tran3.x2_final) - (tran1.x2_strobe - tran3.x2_strobe)) / toggle_step
let toggle_step_1mv = (tran4.x2_final - tran3.x2_final) - (tran4.x2_start - tran3.x2_start)
let toggle_residue_1mv = ((tran4.x2_final - tran3.x2_final) - (tran4.x2_strobe - tran3.x2_strobe)) / toggle_step_1mv
let departure_mv = 1000 * abs(tran4.x2_final - tran5.x2_final) / 0.223
let level_mv = 1000 * tran1.x2_start
echo "state_residue = $&state_residue"
echo "toggle_residue = $&toggle_residue"
echo "toggle_residue_1mv = $&toggle_residue_1mv"
echo "departure_mv = $&departure_mv"
echo "level_mv = $&level_mv"
.endc
.end
