suipa int2 packet steps, x2 read at the next comparator strobe

.include ../cells/suipa_loop.sp
.include step.inc

* x1 carries the state input, at the ends of its range in the measured packet;
* the first integrator stays in reset and loads x2 through cg1 as in the modulator
.param sample=0.81 base=0.42 lift=0.56
rx1 state_source x1 50
vin vin_source 0 0.6
rin vin_source vin 100
vx2 x2_int1 x2 0
vreset1 rst1 hold 0
vreset2 rst2 reset 0

.control
save v(x2)

* power-on from zero with uic; reset holds every state until 38.8 ns, while the bias starts
* run 1: path 0 samples 0.81 V after a decision of 0, then decides 1 at 10 mV
tran 10p 57.1n 0 50p uic
meas tran x2_start find v(x2) at=50.05n
meas tran x2_strobe find v(x2) at=52.05n
meas tran x2_final find v(x2) at=57n

* run 2: the same toggle after a sample of 0.39 V
alterparam sample=0.39
reset
tran 10p 57.1n 0 50p uic
meas tran x2_start find v(x2) at=50.05n
meas tran x2_strobe find v(x2) at=52.05n
meas tran x2_final find v(x2) at=57n

* run 3: 0.81 V with no toggle
alterparam sample=0.81
alterparam overdrive=-0.01
reset
tran 10p 57.1n 0 50p uic
meas tran x2_start find v(x2) at=50.05n
meas tran x2_strobe find v(x2) at=52.05n
meas tran x2_final find v(x2) at=57n

* run 4: the toggle at 1 mV
alterparam overdrive=0.001
reset
tran 10p 57.1n 0 50p uic
meas tran x2_start find v(x2) at=50.05n
meas tran x2_strobe find v(x2) at=52.05n
meas tran x2_final find v(x2) at=57n
* unsettled fraction at the strobe of each packet, from differences of runs, so every other packet cancels
let state_step = (tran1.x2_final - tran2.x2_final) - (tran1.x2_start - tran2.x2_start)
let state_residue = ((tran1.x2_final - tran2.x2_final) - (tran1.x2_strobe - tran2.x2_strobe)) / state_step
let toggle_step = (tran1.x2_final - tran3.x2_final) - (tran1.x2_start - tran3.x2_start)
let toggle_residue = ((tran1.x2_final - tran3.x2_final) - (tran1.x2_strobe - tran3.x2_strobe)) / toggle_step
let toggle_step_1mv = (tran4.x2_final - tran3.x2_final) - (tran4.x2_start - tran3.x2_start)
let toggle_residue_1mv = ((tran4.x2_final - tran3.x2_final) - (tran4.x2_strobe - tran3.x2_strobe)) / toggle_step_1mv
* an overshoot is as unsettled as an undershoot
let residue = max(abs(state_residue), abs(toggle_residue))
let state_step_mv = 1000 * state_step
let toggle_step_mv = 1000 * toggle_step
let level_mv = 1000 * tran1.x2_start

echo "residue = $&residue"
echo "state_residue = $&state_residue"
echo "toggle_residue = $&toggle_residue"
echo "toggle_residue_1mv = $&toggle_residue_1mv"
echo "state_step_mv = $&state_step_mv"
echo "toggle_step_mv = $&toggle_step_mv"
echo "level_mv = $&level_mv"
.endc

.end
