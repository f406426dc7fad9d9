suipa int1 packet steps, x1 read at the next comparator strobe

.include ../cells/suipa_loop.sp
.include step.inc

* vin carries the state input, at the ends of its range in the measured packet;
* x2 is held at vcm, so every cg1 packet is empty
.param sample=0.96 base=0.2 lift=0.47
rin state_source vin 100
vx2 x2_int1 vcm 0
vx1 x1_int1 x1 0
vreset1 rst1 reset 0
vreset2 rst2 hold 0

.control
save v(x1)

* power-on from zero with uic; reset holds every state until 38.8 ns, while the bias starts
* run 1: path 0 samples 0.96 V after a decision of 0, then decides 1 at 10 mV
tran 10p 57.1n 0 50p uic
meas tran x1_start find v(x1) at=50.05n
meas tran x1_strobe find v(x1) at=52.05n
meas tran x1_final find v(x1) at=57n

* run 2: the same toggle after a sample of 0.24 V
alterparam sample=0.24
reset
tran 10p 57.1n 0 50p uic
meas tran x1_start find v(x1) at=50.05n
meas tran x1_strobe find v(x1) at=52.05n
meas tran x1_final find v(x1) at=57n

* run 3: 0.96 V with no toggle
alterparam sample=0.96
alterparam overdrive=-0.01
reset
tran 10p 57.1n 0 50p uic
meas tran x1_start find v(x1) at=50.05n
meas tran x1_strobe find v(x1) at=52.05n
meas tran x1_final find v(x1) at=57n

* runs 4 and 5: the toggle at 1 mV and 100 mV
alterparam overdrive=0.001
reset
tran 10p 57.1n 0 50p uic
meas tran x1_start find v(x1) at=50.05n
meas tran x1_strobe find v(x1) at=52.05n
meas tran x1_final find v(x1) at=57n
alterparam overdrive=0.1
reset
tran 10p 57.1n 0 50p uic
meas tran x1_start find v(x1) at=50.05n
meas tran x1_strobe find v(x1) at=52.05n
meas tran x1_final find v(x1) at=57n

* unsettled fraction at the strobe of each packet, from differences of runs, so every other packet cancels
let state_step = (tran1.x1_final - tran2.x1_final) - (tran1.x1_start - tran2.x1_start)
let state_residue = ((tran1.x1_final - tran2.x1_final) - (tran1.x1_strobe - tran2.x1_strobe)) / state_step
let toggle_step = (tran1.x1_final - tran3.x1_final) - (tran1.x1_start - tran3.x1_start)
let toggle_residue = ((tran1.x1_final - tran3.x1_final) - (tran1.x1_strobe - tran3.x1_strobe)) / toggle_step
let toggle_step_1mv = (tran4.x1_final - tran3.x1_final) - (tran4.x1_start - tran3.x1_start)
let toggle_residue_1mv = ((tran4.x1_final - tran3.x1_final) - (tran4.x1_strobe - tran3.x1_strobe)) / toggle_step_1mv
* an overshoot is as unsettled as an undershoot
let residue = max(abs(state_residue), abs(toggle_residue))
let state_step_mv = 1000 * state_step
let toggle_step_mv = 1000 * toggle_step
let level_mv = 1000 * tran1.x1_start

* settled packet against decision time, referred to vin through ci1/cf1
let departure_mv = 1000 * abs(tran4.x1_final - tran5.x1_final) / 0.125

echo "residue = $&residue"
echo "state_residue = $&state_residue"
echo "toggle_residue = $&toggle_residue"
echo "toggle_residue_1mv = $&toggle_residue_1mv"
echo "departure_mv = $&departure_mv"
echo "state_step_mv = $&state_step_mv"
echo "toggle_step_mv = $&toggle_step_mv"
echo "level_mv = $&level_mv"
.endc

.end
