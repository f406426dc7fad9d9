comparator decision time at 1 mV overdrive, and with the input stepped at the ph2 edge

vsupply vdd 0 {vdd}
.include stimulus.inc

* ph1 load of the two branches of path 0, their local inverters
xbranch1_n ph1_branch1 ph1_0 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xbranch1_p ph1_branch1 ph1_0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xbranch2_n ph1_branch2 ph1_0 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xbranch2_p ph1_branch2 ph1_0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* input
* path 0 strobes at 9.5 ns of each cycle. The first two decisions are +-1 mV, each after the opposite one.
* The last two start at 1 mV and step 30 mV the other way 0.5 ns after the strobe, as path 0's own
* dump moves x2 while its comparator is still deciding.
.param on=1m step=30m
vinput_p inp_source 0 pwl(0 {0.6 + (-on) / 2} 22n {0.6 + (-on) / 2} 22.1n {0.6 + (on) / 2} 42n {0.6 + (on) / 2} 42.1n {0.6 + (-on) / 2} 62n {0.6 + (-on) / 2} 62.1n {0.6 + (on) / 2} 70n {0.6 + (on) / 2} 70.1n {0.6 + (on-step) / 2} 82n {0.6 + (on-step) / 2} 82.1n {0.6 + (-on) / 2} 90n {0.6 + (-on) / 2} 90.1n {0.6 + (step-on) / 2})
vinput_m inm_source 0 pwl(0 {0.6 - (-on) / 2} 22n {0.6 - (-on) / 2} 22.1n {0.6 - (on) / 2} 42n {0.6 - (on) / 2} 42.1n {0.6 - (-on) / 2} 62n {0.6 - (-on) / 2} 62.1n {0.6 - (on) / 2} 70n {0.6 - (on) / 2} 70.1n {0.6 - (on-step) / 2} 82n {0.6 - (on-step) / 2} 82.1n {0.6 - (-on) / 2} 90n {0.6 - (-on) / 2} 90.1n {0.6 - (step-on) / 2})
rinput_p inp_source inp 50
rinput_m inm_source inm 50

xcomparator inp inm ph1_0 q qb vdd 0 suipa_comparator

* path dacs
xdac1 q qb vrefp vrefn dac1 vdd 0 suipa_dac
xdac2 q qb vrefp vrefn dac2 vdd 0 suipa_dac

* dac loads
* ci1 (200 fF) and the ci3 halves (2 x 22.5 fF) stay connected through 600 ohm, the on-resistance allowed
* to a ph2 switch, so each dac sees its ph2 load at every decision
rswitch_1 dac1 plate_1 600
xcapacitor_1 plate_1 vcmi cap_cmim w=11.5u l=11.5u
rswitch_3 dac2 plate_3 600
xcapacitor_3 plate_3 vcmi cap_cmim w=3.82u l=3.82u
rswitch_4 dac2 plate_4 600
xcapacitor_4 plate_4 vcmi cap_cmim w=3.82u l=3.82u

.control
save v(vdd) v(ph1_source_0) v(q) v(dac1) v(dac2) i(vsupply) i(vinput_p)
tran 5p 100n
let half = v(vdd)[0] / 2

* decision, from the phase source edge (the timing reference of the path) to q at half supply
meas tran delay_pos trig v(ph1_source_0) val=$&half fall=2 targ v(q) val=$&half rise=1 td=25n
meas tran delay_neg trig v(ph1_source_0) val=$&half fall=3 targ v(q) val=$&half fall=1 td=45n
let delay_pos_ns = delay_pos * 1e9
let delay_neg_ns = delay_neg * 1e9
let delay_ns = max(delay_pos_ns, delay_neg_ns)

* dacs within 8 mV of their level, from the same edge
meas tran dac1_pos trig v(ph1_source_0) val=$&half fall=2 targ v(dac1) val=0.992 rise=1 td=25n
meas tran dac1_neg trig v(ph1_source_0) val=$&half fall=3 targ v(dac1) val=0.208 fall=1 td=45n
meas tran dac2_pos trig v(ph1_source_0) val=$&half fall=2 targ v(dac2) val=0.992 rise=1 td=25n
meas tran dac2_neg trig v(ph1_source_0) val=$&half fall=3 targ v(dac2) val=0.208 fall=1 td=45n
let dac1_ns = max(dac1_pos, dac1_neg) * 1e9
let dac2_ns = max(dac2_pos, dac2_neg) * 1e9

* decisions against a late step; a decision that flips or never comes prints no delay
let step_pos = 0
let step_neg = 0
meas tran step_pos trig v(ph1_source_0) val=$&half fall=4 targ v(q) val=$&half rise=1 td=65n
meas tran step_neg trig v(ph1_source_0) val=$&half fall=5 targ v(q) val=$&half fall=1 td=85n
meas tran q_pos find v(q) at=79n
meas tran q_neg find v(q) at=99n
let held = (q_pos gt half) + (q_neg lt half)
echo step_held = $&held
if held eq 2
  let step_delay_ns = max(step_pos, step_neg) * 1e9
  echo step_delay_ns = $&step_delay_ns
end

* charge drawn from inp during the decision
meas tran kick_charge integ i(vinput_p) from=29.5n to=31.3n
let kickback_fc = -kick_charge * 1e15
echo kickback_fc = $&kickback_fc

* supply current over two whole periods
meas tran supply_average avg i(vsupply) from=20n to=60n
let supply_ua = -supply_average * 1e6

echo delay_pos_ns = $&delay_pos_ns
echo delay_neg_ns = $&delay_neg_ns
echo delay_ns = $&delay_ns
echo dac1_ns = $&dac1_ns
echo dac2_ns = $&dac2_ns
echo supply_ua = $&supply_ua
.endc
.end
