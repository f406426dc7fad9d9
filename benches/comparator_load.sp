comparator load on x2, charge drawn by eight comparators for a small step of x2 at the ph2 edge

vsupply vdd 0 {vdd}
.include stimulus.inc

* x2 sits 10 mV above vcm, so every decision is 1 and a 20 mV step changes none of them.
* the step starts at the ph2_0 edge of the second cycle, as path 0's state packet does.
.param rise=30.1n size=0
vx2 x2 0 pwl(0 0.61 30.1n 0.61 30.2n {0.61 + size})

* quantizer with its dacs, as in the modulator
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

.control
save v(x2) i(vx2)

* the same run without and with the step, so that kickback and supply charge cancel
alterparam size = 0
reset
tran 5p 40n
meas tran still_window integ i(vx2) from=30.1n to=32.1n
meas tran still_hold integ i(vx2) from=30.1n to=39.1n
alterparam size = 0.02
reset
tran 5p 40n
meas tran step_window integ i(vx2) from=30.1n to=32.1n
meas tran step_hold integ i(vx2) from=30.1n to=39.1n

* the source's current flows out of x2, so the charge into the inputs is its negative
let load_ff = -(step_window - tran1.still_window) / 0.02 * 1e15
let load_hold_ff = -(step_hold - tran1.still_hold) / 0.02 * 1e15
echo load_ff = $&load_ff
echo load_hold_ff = $&load_hold_ff
.endc
.end
