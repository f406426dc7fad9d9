* supply, levels and phase pairs
* every phase is set to a static level below
vsup vdd 0 {vdd}
.include stimulus.inc
vin vins 0 0.6
rin vins vin 100
vrst rsts 0 0
rrst rsts rst 50

* modulator, both loops open at the outputs
* the integrators are placed here rather than through suipa_loop, because signoff renames the inner nets of a
* drawn cell only for an instance at the top of the deck; the loads below follow suipa_loop
xbias vbp vbn vdd 0 suipa_bias
xint1 vin x2 vcm vcmi rst dac1_0 dac1_1 dac1_2 dac1_3 dac1_4 dac1_5 dac1_6 dac1_7 ph1_0 ph1_1 ph1_2 ph1_3 ph1_4 ph1_5 ph1_6 ph1_7 ph2_0 ph2_1 ph2_2 ph2_3 ph2_4 ph2_5 ph2_6 ph2_7 x1 fb1 vbp vbn vdd 0 suipa_int1
xint2 x1 vcm vrefp vrefn vcmi rst dac2_0 dac2_1 dac2_2 dac2_3 dac2_4 dac2_5 dac2_6 dac2_7 ph1_0 ph1_1 ph1_2 ph1_3 ph1_4 ph1_5 ph1_6 ph1_7 ph2_0 ph2_1 ph2_2 ph2_3 ph2_4 ph2_5 ph2_6 ph2_7 x2 fb2 vbp vbn vdd 0 suipa_int2
xcomp0 x2 vcm ph1_0 y0 yb0 vdd 0 suipa_comparator
xcomp1 x2 vcm ph1_1 y1 yb1 vdd 0 suipa_comparator
xcomp2 x2 vcm ph1_2 y2 yb2 vdd 0 suipa_comparator
xcomp3 x2 vcm ph1_3 y3 yb3 vdd 0 suipa_comparator
xcomp4 x2 vcm ph1_4 y4 yb4 vdd 0 suipa_comparator
xcomp5 x2 vcm ph1_5 y5 yb5 vdd 0 suipa_comparator
xcomp6 x2 vcm ph1_6 y6 yb6 vdd 0 suipa_comparator
xcomp7 x2 vcm ph1_7 y7 yb7 vdd 0 suipa_comparator
xdac1_0 y0 yb0 vrefp vrefn dac1_0 vdd 0 suipa_dac
xdac2_0 y0 yb0 vrefp vrefn dac2_0 vdd 0 suipa_dac
xdac1_1 y1 yb1 vrefp vrefn dac1_1 vdd 0 suipa_dac
xdac2_1 y1 yb1 vrefp vrefn dac2_1 vdd 0 suipa_dac
xdac1_2 y2 yb2 vrefp vrefn dac1_2 vdd 0 suipa_dac
xdac2_2 y2 yb2 vrefp vrefn dac2_2 vdd 0 suipa_dac
xdac1_3 y3 yb3 vrefp vrefn dac1_3 vdd 0 suipa_dac
xdac2_3 y3 yb3 vrefp vrefn dac2_3 vdd 0 suipa_dac
xdac1_4 y4 yb4 vrefp vrefn dac1_4 vdd 0 suipa_dac
xdac2_4 y4 yb4 vrefp vrefn dac2_4 vdd 0 suipa_dac
xdac1_5 y5 yb5 vrefp vrefn dac1_5 vdd 0 suipa_dac
xdac2_5 y5 yb5 vrefp vrefn dac2_5 vdd 0 suipa_dac
xdac1_6 y6 yb6 vrefp vrefn dac1_6 vdd 0 suipa_dac
xdac2_6 y6 yb6 vrefp vrefn dac2_6 vdd 0 suipa_dac
xdac1_7 y7 yb7 vrefp vrefn dac1_7 vdd 0 suipa_dac
xdac2_7 y7 yb7 vrefp vrefn dac2_7 vdd 0 suipa_dac
* level decoupling
* vcm needs some capacitance of its own, or a comparator kick stops the transient, but a large one
* holds the ci2 packets and kicks into the next decision and moves the settled int1 packet with the
* decision time. vcmi has none, because its right-plate current follows vin and a capacitor would
* keep that charge on the op-amp input into the dump
xdecouple_vcm vcm 0 cap_cmim w=12.9u l=12.9u $ 0.25 pF, 12 ps on 50 ohm
xdecouple_vrefp vrefp 0 cap_cmim w=36.5u l=36.5u $ 2.0 pF
xdecouple_vrefn vrefn 0 cap_cmim w=36.5u l=36.5u $ 2.0 pF

* est. wire between the blocks
xwx1 x1 0 cparasitic c=20f
xwx2 x2 0 cparasitic c=30f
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

cy0 y0 0 5f
cy1 y1 0 5f
cy2 y2 0 5f
cy3 y3 0 5f
cy4 y4 0 5f
cy5 y5 0 5f
cy6 y6 0 5f
cy7 y7 0 5f

* comparator decisions
* a dc solution leaves a strobed latch metastable, with a false path from x2 to the dac, so every
* comparator is held at the decision for x2 above vcm; the holds carry no current once it is decided
rq0 y0 vdd 10k
rqb0 yb0 0 10k
rq1 y1 vdd 10k
rqb1 yb1 0 10k
rq2 y2 vdd 10k
rqb2 yb2 0 10k
rq3 y3 vdd 10k
rqb3 yb3 0 10k
rq4 y4 vdd 10k
rqb4 yb4 0 10k
rq5 y5 vdd 10k
rqb5 yb5 0 10k
rq6 y6 vdd 10k
rqb6 yb6 0 10k
rq7 y7 vdd 10k
rqb7 yb7 0 10k
rset0 xcomp0.set_n 0 10k
rreset0 xcomp0.reset_n vdd 10k
rset1 xcomp1.set_n 0 10k
rreset1 xcomp1.reset_n vdd 10k
rset2 xcomp2.set_n 0 10k
rreset2 xcomp2.reset_n vdd 10k
rset3 xcomp3.set_n 0 10k
rreset3 xcomp3.reset_n vdd 10k

* boost capacitor charge
* a dc solution leaves the boost capacitor of a closed bootstrapped switch floating, so each one
* holds 0.92 vdd through 1 meg, the share it keeps once the gate load is on
vboost1_0 boost1_0 xint1.xb0.xs1.bottom {0.92*vdd}
rboost1_0 boost1_0 xint1.xb0.xs1.top 1meg
vboost1_1 boost1_1 xint1.xb1.xs1.bottom {0.92*vdd}
rboost1_1 boost1_1 xint1.xb1.xs1.top 1meg
vboost1_2 boost1_2 xint1.xb2.xs1.bottom {0.92*vdd}
rboost1_2 boost1_2 xint1.xb2.xs1.top 1meg
vboost1_3 boost1_3 xint1.xb3.xs1.bottom {0.92*vdd}
rboost1_3 boost1_3 xint1.xb3.xs1.top 1meg
vboost1_4 boost1_4 xint1.xb4.xs1.bottom {0.92*vdd}
rboost1_4 boost1_4 xint1.xb4.xs1.top 1meg
vboost1_5 boost1_5 xint1.xb5.xs1.bottom {0.92*vdd}
rboost1_5 boost1_5 xint1.xb5.xs1.top 1meg
vboost1_6 boost1_6 xint1.xb6.xs1.bottom {0.92*vdd}
rboost1_6 boost1_6 xint1.xb6.xs1.top 1meg
vboost1_7 boost1_7 xint1.xb7.xs1.bottom {0.92*vdd}
rboost1_7 boost1_7 xint1.xb7.xs1.top 1meg
vboost2_0_1 boost2_0_1 xint2.xb0.xs1.bottom {0.92*vdd}
rboost2_0_1 boost2_0_1 xint2.xb0.xs1.top 1meg
vboost2_0_2 boost2_0_2 xint2.xb0.xs2.bottom {0.92*vdd}
rboost2_0_2 boost2_0_2 xint2.xb0.xs2.top 1meg
vboost2_1_1 boost2_1_1 xint2.xb1.xs1.bottom {0.92*vdd}
rboost2_1_1 boost2_1_1 xint2.xb1.xs1.top 1meg
vboost2_1_2 boost2_1_2 xint2.xb1.xs2.bottom {0.92*vdd}
rboost2_1_2 boost2_1_2 xint2.xb1.xs2.top 1meg
vboost2_2_1 boost2_2_1 xint2.xb2.xs1.bottom {0.92*vdd}
rboost2_2_1 boost2_2_1 xint2.xb2.xs1.top 1meg
vboost2_2_2 boost2_2_2 xint2.xb2.xs2.bottom {0.92*vdd}
rboost2_2_2 boost2_2_2 xint2.xb2.xs2.top 1meg
vboost2_3_1 boost2_3_1 xint2.xb3.xs1.bottom {0.92*vdd}
rboost2_3_1 boost2_3_1 xint2.xb3.xs1.top 1meg
vboost2_3_2 boost2_3_2 xint2.xb3.xs2.bottom {0.92*vdd}
rboost2_3_2 boost2_3_2 xint2.xb3.xs2.top 1meg
vboost2_4_1 boost2_4_1 xint2.xb4.xs1.bottom {0.92*vdd}
rboost2_4_1 boost2_4_1 xint2.xb4.xs1.top 1meg
vboost2_4_2 boost2_4_2 xint2.xb4.xs2.bottom {0.92*vdd}
rboost2_4_2 boost2_4_2 xint2.xb4.xs2.top 1meg
vboost2_5_1 boost2_5_1 xint2.xb5.xs1.bottom {0.92*vdd}
rboost2_5_1 boost2_5_1 xint2.xb5.xs1.top 1meg
vboost2_5_2 boost2_5_2 xint2.xb5.xs2.bottom {0.92*vdd}
rboost2_5_2 boost2_5_2 xint2.xb5.xs2.top 1meg
vboost2_6_1 boost2_6_1 xint2.xb6.xs1.bottom {0.92*vdd}
rboost2_6_1 boost2_6_1 xint2.xb6.xs1.top 1meg
vboost2_6_2 boost2_6_2 xint2.xb6.xs2.bottom {0.92*vdd}
rboost2_6_2 boost2_6_2 xint2.xb6.xs2.top 1meg
vboost2_7_1 boost2_7_1 xint2.xb7.xs1.bottom {0.92*vdd}
rboost2_7_1 boost2_7_1 xint2.xb7.xs1.top 1meg
vboost2_7_2 boost2_7_2 xint2.xb7.xs2.bottom {0.92*vdd}
rboost2_7_2 boost2_7_2 xint2.xb7.xs2.top 1meg

* dc holds
* capacitive feedback leaves each virtual ground without a dc path, so 1 meg from the output side holds
* x1 at 0.6 V and x2 at 0.65 V, clear of the comparator threshold; the hold corner near 0.1 MHz lies
* three decades below the crossover
vhold1 fb1 hold1 0.3
rhold1 hold1 xint1.vg 1meg
vhold2 fb2 hold2 0.35
rhold2 hold2 xint2.vg 1meg


.control
save $probe vprobe#branch
let supply = @vsup[dc]
set level = $&supply

* four branches on the virtual ground
alter vph2_0 dc=$level
alter vph1_0 dc=0
alter vph2_1 dc=$level
alter vph1_1 dc=0
alter vph2_2 dc=$level
alter vph1_2 dc=0
alter vph2_3 dc=$level
alter vph1_3 dc=0
alter vph2_4 dc=0
alter vph1_4 dc=$level
alter vph2_5 dc=0
alter vph1_5 dc=$level
alter vph2_6 dc=0
alter vph1_6 dc=$level
alter vph2_7 dc=0
alter vph1_7 dc=$level
alter vprobe ac=1
alter iprobe ac=0
ac dec 40 1meg 20g
let vinj = v($probe)
let iinj = i(vprobe)
alter vprobe ac=0
alter iprobe ac=1
ac dec 40 1meg 20g
let vinj = v($probe)
let iinj = i(vprobe)
let loopgain = -1/(1-1/(2*(ac1.iinj*vinj-ac1.vinj*iinj)+ac1.vinj+iinj))
let gain_db = db(loopgain)
let phase_deg = 180/pi*cph(loopgain)
meas ac ugf_four when gain_db=0 fall=1
meas ac phase_four find phase_deg at=ugf_four
let pm_four = 180 + phase_four

* three branches on
* path 3 leaves the virtual ground and its comparator resets, so its decision hold is lifted
alter rset3 = 1e12
alter rreset3 = 1e12
alter vph2_0 dc=$level
alter vph1_0 dc=0
alter vph2_1 dc=$level
alter vph1_1 dc=0
alter vph2_2 dc=$level
alter vph1_2 dc=0
alter vph2_3 dc=0
alter vph1_3 dc=$level
alter vph2_4 dc=0
alter vph1_4 dc=$level
alter vph2_5 dc=0
alter vph1_5 dc=$level
alter vph2_6 dc=0
alter vph1_6 dc=$level
alter vph2_7 dc=0
alter vph1_7 dc=$level
alter vprobe ac=1
alter iprobe ac=0
ac dec 40 1meg 20g
let vinj = v($probe)
let iinj = i(vprobe)
alter vprobe ac=0
alter iprobe ac=1
ac dec 40 1meg 20g
let vinj = v($probe)
let iinj = i(vprobe)
let loopgain = -1/(1-1/(2*(ac3.iinj*vinj-ac3.vinj*iinj)+ac3.vinj+iinj))
let gain_db = db(loopgain)
let phase_deg = 180/pi*cph(loopgain)
meas ac ugf_three when gain_db=0 fall=1
meas ac phase_three find phase_deg at=ugf_three
let pm_three = 180 + phase_three

* reset, three branches on
alter vrst dc=$level
alter vprobe ac=1
alter iprobe ac=0
ac dec 40 1meg 20g
let vinj = v($probe)
let iinj = i(vprobe)
alter vprobe ac=0
alter iprobe ac=1
ac dec 40 1meg 20g
let vinj = v($probe)
let iinj = i(vprobe)
let loopgain = -1/(1-1/(2*(ac5.iinj*vinj-ac5.vinj*iinj)+ac5.vinj+iinj))
let gain_db = db(loopgain)
let phase_deg = 180/pi*cph(loopgain)
meas ac ugf_reset when gain_db=0 fall=1
meas ac phase_reset find phase_deg at=ugf_reset
let pm_reset = 180 + phase_reset

let ugf_mhz = ac2.ugf_four/1e6
let ugf_three_mhz = ac4.ugf_three/1e6
let ugf_reset_mhz = ac6.ugf_reset/1e6
let pm_deg = ac4.pm_three
let pm_four_deg = ac2.pm_four
let pm_reset_deg = ac6.pm_reset
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"
echo "pm_four_deg = $&pm_four_deg"
echo "ugf_three_mhz = $&ugf_three_mhz"
echo "pm_reset_deg = $&pm_reset_deg"
echo "ugf_reset_mhz = $&ugf_reset_mhz"
.endc

