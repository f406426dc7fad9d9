suipa int1 switch-charge share of the dc error

.include ../cells/suipa_int1.sp
.include ../cells/suipa_int2.sp

* supply, levels and phase pairs
vsup vdd 0 {vdd}
.include stimulus.inc

* vin sits at vcm except for one lift cycle
* the eight samples taken from 42 ns to 59.5 ns carry 0.3 V, which lifts x1 from the reset level to mid-scale
vin vins 0 pwl(0 0.6 40.5n 0.6 40.6n 0.9 60.5n 0.9 60.6n 0.6)
rin vins vin 100

* reset for two cycles; the second integrator stays in reset
vrst rsts 0 pwl(0 {vdd} 38.7n {vdd} 38.8n 0)
rrst rsts rst 50
vhold holds 0 {vdd}
rhold holds hold 50

* dac nodes held at vcm through about the on-resistance of a dac switch
vdac dacs 0 0.6
rdac1_0 dacs dac1_0 450
rdac1_1 dacs dac1_1 450
rdac1_2 dacs dac1_2 450
rdac1_3 dacs dac1_3 450
rdac1_4 dacs dac1_4 450
rdac1_5 dacs dac1_5 450
rdac1_6 dacs dac1_6 450
rdac1_7 dacs dac1_7 450
rdac2_0 dacs dac2_0 450
rdac2_1 dacs dac2_1 450
rdac2_2 dacs dac2_2 450
rdac2_3 dacs dac2_3 450
rdac2_4 dacs dac2_4 450
rdac2_5 dacs dac2_5 450
rdac2_6 dacs dac2_6 450
rdac2_7 dacs dac2_7 450

* first integrator with x2 held at vcm, so every CG1 packet is empty;
* the second integrator, in reset, loads x1 as in the modulator
xbias vbp vbn vdd 0 suipa_bias
xint1 vin vcm vcm vcmi rst dac1_0 dac1_1 dac1_2 dac1_3 dac1_4 dac1_5 dac1_6 dac1_7 ph1_0 ph1_1 ph1_2 ph1_3 ph1_4 ph1_5 ph1_6 ph1_7 ph2_0 ph2_1 ph2_2 ph2_3 ph2_4 ph2_5 ph2_6 ph2_7 x1 x1 vbp vbn vdd 0 suipa_int1
xint2 x1 vcm vrefp vrefn vcmi hold dac2_0 dac2_1 dac2_2 dac2_3 dac2_4 dac2_5 dac2_6 dac2_7 ph1_0 ph1_1 ph1_2 ph1_3 ph1_4 ph1_5 ph1_6 ph1_7 ph2_0 ph2_1 ph2_2 ph2_3 ph2_4 ph2_5 ph2_6 ph2_7 x2 x2 vbp vbn vdd 0 suipa_int2

* est. wire between the blocks, as in the modulator
xwx1 x1 0 cparasitic c=20f
xwdac1_0 dac1_0 0 cparasitic c=5f
xwdac1_1 dac1_1 0 cparasitic c=5f
xwdac1_2 dac1_2 0 cparasitic c=5f
xwdac1_3 dac1_3 0 cparasitic c=5f
xwdac1_4 dac1_4 0 cparasitic c=5f
xwdac1_5 dac1_5 0 cparasitic c=5f
xwdac1_6 dac1_6 0 cparasitic c=5f
xwdac1_7 dac1_7 0 cparasitic c=5f

.control
save v(x1) v(xint1.vg) v(vcmi) v(vdd)
* power-on from zero with uic, so no operating point is needed and reset starts every state
tran 20p 182.5n 0 100p uic

* x1 a cycle apart, 1.95 ns after a rising phase edge, where the loop has settled
* every packet is empty but for the error, so the drift of x1 over a cycle holds eight of them
meas tran first find v(x1) at=81.95n
meas tran last find v(x1) at=181.95n
* CI1 over CF1 of the drawn capacitors, 11.49 and 32.61 um squares
let ratio = 11.49 * 11.49 / (32.61 * 32.61)
let error_mv = 1000 * (last - first) / 5 / (8 * ratio)

* the op-amp's own offset at the same instants, with the virtual ground settled
let total = 0
let count = 0
let instant = 81.95e-9
while instant < 181e-9
  set at = "$&instant"
  meas tran ground find v(xint1.vg) at=$at
  meas tran level find v(vcmi) at=$at
  let total = total + ground - level
  let count = count + 1
  let instant = instant + 2.5e-9
end
let offset_mv = 1000 * total / count
let charge_mv = error_mv - offset_mv
let level_v = first
echo "error_mv = $&error_mv"
echo "offset_mv = $&offset_mv"
echo "charge_mv = $&charge_mv"
echo "level_v = $&level_v"
.endc

.end
