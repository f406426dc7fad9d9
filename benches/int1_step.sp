suipa int1 single-packet step, x1 read half a slice after the dump

.include ../cells/suipa_int1.sp
.include ../cells/suipa_int2.sp

* sign of the measured packet, 0 or 1, flipped between the two runs
.param flip=0

* supply and levels
vsup vdd 0 {vdd}
vvcm vcms 0 0.6
rvcm vcms vcm 50
vvcmi vcmis 0 0.3
rvcmi vcmis vcmi 50
vrefp refps 0 1.0
rrefp refps vrefp 20
vrefn refns 0 0.2
rrefn refns vrefn 20
vin vins 0 0.6
rin vins vin 100

* reset released before the first dump; the second integrator stays in reset
vrst rsts 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
rrst rsts rst 50
vhold holds 0 {vdd}
rhold holds hold 50

* phase pairs, 100 ps edges through 50 ohm
* every ph1 is high from the start, so each plate is defined at the operating point,
* and no edge comes after the strobe at 31.25 ns, so the final value is read on a quiet circuit
vph1_0 ph1s_0 0 pwl(0 {vdd} 8.75n {vdd} 8.85n 0 20n 0 20.1n {vdd} 28.75n {vdd} 28.85n 0)
rph1_0 ph1s_0 ph1_0 50
vph1_1 ph1s_1 0 pwl(0 {vdd} 11.25n {vdd} 11.35n 0 22.5n 0 22.6n {vdd} 31.25n {vdd} 31.35n 0)
rph1_1 ph1s_1 ph1_1 50
vph1_2 ph1s_2 0 pwl(0 {vdd} 13.75n {vdd} 13.85n 0 25n 0 25.1n {vdd})
rph1_2 ph1s_2 ph1_2 50
vph1_3 ph1s_3 0 pwl(0 {vdd} 16.25n {vdd} 16.35n 0 27.5n 0 27.6n {vdd})
rph1_3 ph1s_3 ph1_3 50
vph1_4 ph1s_4 0 pwl(0 {vdd} 18.75n {vdd} 18.85n 0 30n 0 30.1n {vdd})
rph1_4 ph1s_4 ph1_4 50
vph1_5 ph1s_5 0 pwl(0 {vdd} 21.25n {vdd} 21.35n 0)
rph1_5 ph1s_5 ph1_5 50
vph1_6 ph1s_6 0 pwl(0 {vdd} 23.75n {vdd} 23.85n 0)
rph1_6 ph1s_6 ph1_6 50
vph1_7 ph1s_7 0 pwl(0 {vdd} 26.25n {vdd} 26.35n 0)
rph1_7 ph1s_7 ph1_7 50
vph2_0 ph2s_0 0 pwl(0 0 10n 0 10.1n {vdd} 18.75n {vdd} 18.85n 0 30n 0 30.1n {vdd})
rph2_0 ph2s_0 ph2_0 50
vph2_1 ph2s_1 0 pwl(0 0 12.5n 0 12.6n {vdd} 21.25n {vdd} 21.35n 0)
rph2_1 ph2s_1 ph2_1 50
vph2_2 ph2s_2 0 pwl(0 0 15n 0 15.1n {vdd} 23.75n {vdd} 23.85n 0)
rph2_2 ph2s_2 ph2_2 50
vph2_3 ph2s_3 0 pwl(0 0 17.5n 0 17.6n {vdd} 26.25n {vdd} 26.35n 0)
rph2_3 ph2s_3 ph2_3 50
vph2_4 ph2s_4 0 pwl(0 0 20n 0 20.1n {vdd} 28.75n {vdd} 28.85n 0)
rph2_4 ph2s_4 ph2_4 50
vph2_5 ph2s_5 0 pwl(0 0 22.5n 0 22.6n {vdd} 31.25n {vdd} 31.35n 0)
rph2_5 ph2s_5 ph2_5 50
vph2_6 ph2s_6 0 pwl(0 0 25n 0 25.1n {vdd})
rph2_6 ph2s_6 ph2_6 50
vph2_7 ph2s_7 0 pwl(0 0 27.5n 0 27.6n {vdd})
rph2_7 ph2s_7 ph2_7 50

* decisions
* the first eight packets lift x1 from the reset level near 0.3 V to mid-scale (y = 0 adds 50 mV)
* path 0 then dumps the measured packet at 30 ns, +50 mV in one run and -50 mV in the other
vlow lows 0 0
vhigh highs 0 {vdd}
* path 0 decides at 29.95 ns
vq0 q0s 0 pwl(0 0 29.9n 0 30n {flip*vdd})
vqb0 qb0s 0 pwl(0 {vdd} 29.9n {vdd} 30n {vdd - flip*vdd})
rq0 q0s q0 50
rqb0 qb0s qb0 50
rq1 lows q1 50
rqb1 highs qb1 50
rq2 lows q2 50
rqb2 highs qb2 50
rq3 lows q3 50
rqb3 highs qb3 50
rq4 lows q4 50
rqb4 highs qb4 50
rq5 lows q5 50
rqb5 highs qb5 50
rq6 lows q6 50
rqb6 highs qb6 50
rq7 highs q7 50
rqb7 lows qb7 50

* first integrator under test with x2 held at vcm, so every CG1 packet is empty;
* the second integrator, in reset, loads x1 and the dac nodes as in the modulator
xbias vbp vbn vdd 0 suipa_bias
xint1 vin vcm vcm vcmi rst dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 ph1_0 ph1_1 ph1_2 ph1_3 ph1_4 ph1_5 ph1_6 ph1_7 ph2_0 ph2_1 ph2_2 ph2_3 ph2_4 ph2_5 ph2_6 ph2_7 x1 x1 vbp vbn vdd 0 suipa_int1
xint2 x1 vcm vrefp vrefn vcmi hold dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 ph1_0 ph1_1 ph1_2 ph1_3 ph1_4 ph1_5 ph1_6 ph1_7 ph2_0 ph2_1 ph2_2 ph2_3 ph2_4 ph2_5 ph2_6 ph2_7 x2 x2 vbp vbn vdd 0 suipa_int2
xdac0 q0 qb0 vrefp vrefn dac0 vdd 0 suipa_dac
xdac1 q1 qb1 vrefp vrefn dac1 vdd 0 suipa_dac
xdac2 q2 qb2 vrefp vrefn dac2 vdd 0 suipa_dac
xdac3 q3 qb3 vrefp vrefn dac3 vdd 0 suipa_dac
xdac4 q4 qb4 vrefp vrefn dac4 vdd 0 suipa_dac
xdac5 q5 qb5 vrefp vrefn dac5 vdd 0 suipa_dac
xdac6 q6 qb6 vrefp vrefn dac6 vdd 0 suipa_dac
xdac7 q7 qb7 vrefp vrefn dac7 vdd 0 suipa_dac

* est. wire between the blocks, as in the modulator
xwx1 x1 0 cparasitic c=20f
xwdac0 dac0 0 cparasitic c=5f
xwdac1 dac1 0 cparasitic c=5f
xwdac2 dac2 0 cparasitic c=5f
xwdac3 dac3 0 cparasitic c=5f
xwdac4 dac4 0 cparasitic c=5f
xwdac5 dac5 0 cparasitic c=5f
xwdac6 dac6 0 cparasitic c=5f
xwdac7 dac7 0 cparasitic c=5f

.save v(x1)

.control
* the ph2_0 source edge crosses 50 % at 30.05 ns
* the difference of the two runs holds the measured packet alone, since every other packet is the same in both
tran 10p 38.6n
meas tran up_start find v(x1) at=30.05n
meas tran up_strobe find v(x1) at=31.3n
meas tran up_later find v(x1) at=32.55n
meas tran up_final find v(x1) at=38.5n
alterparam flip=1
reset
tran 10p 38.6n
meas tran down_start find v(x1) at=30.05n
meas tran down_strobe find v(x1) at=31.3n
meas tran down_later find v(x1) at=32.55n
meas tran down_final find v(x1) at=38.5n

let start = tran1.up_start - tran2.down_start
let strobe = tran1.up_strobe - tran2.down_strobe
let later = tran1.up_later - tran2.down_later
let final = tran1.up_final - tran2.down_final
let step_mv = 1000 * (final - start)
let residue = (final - strobe) / (final - start)
let residue_slice = (final - later) / (final - start)
let level_mv = 1000 * (tran1.up_final + tran2.down_final) / 2
echo "step_mv = $&step_mv"
echo "residue = $&residue"
echo "residue_slice = $&residue_slice"
echo "level_mv = $&level_mv"
.endc

.end
