comparator decision time at 1 mV overdrive

vsupply vdd 0 {vdd}

* strobe, ph1 of one path
vphase phase_source 0 pulse({vdd} 0 8.7n 100p 100p 11.15n 20n)
rphase phase_source ph 50

* ph1 load of the two branches of the path, their local inverters
xbranch1_n ph1_branch1 ph 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xbranch1_p ph1_branch1 ph vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xbranch2_n ph1_branch2 ph 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xbranch2_p ph1_branch2 ph vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* input, one decision of each sign after the opposite one
vinput_p inp_source 0 pwl(0 0.5995 22n 0.5995 22.1n 0.6005 42n 0.6005 42.1n 0.5995)
vinput_m inm_source 0 pwl(0 0.6005 22n 0.6005 22.1n 0.5995 42n 0.5995 42.1n 0.6005)
rinput_p inp_source inp 50
rinput_m inm_source inm 50

xcomparator inp inm ph q qb vdd 0 suipa_comparator

* path dac with its references
vreference_p vrefp_source 0 1.0
vreference_n vrefn_source 0 0.2
rreference_p vrefp_source vrefp 20
rreference_n vrefn_source vrefn 20
xdac q qb vrefp vrefn dac vdd 0 suipa_dac

* dac load
* ci1 (200 fF) and ci3 (45 fF) stay connected through 600 ohm, the on-resistance allowed to a ph2
* switch, so the dac sees its ph2 load at every decision
vcommon vcmi_source 0 0.3
rcommon vcmi_source vcmi 50
rswitch_1 dac plate_1 600
xcapacitor_1 plate_1 vcmi cap_cmim w=11.5u l=11.5u
rswitch_3 dac plate_3 600
xcapacitor_3 plate_3 vcmi cap_cmim w=5.4u l=5.4u

.control
save v(vdd) v(phase_source) v(q) v(dac) i(vsupply) i(vinput_p)
tran 5p 60n
let half = v(vdd)[0] / 2

* decision, from the phase source edge (the timing reference of the path) to q at half supply
meas tran delay_pos trig v(phase_source) val=$&half fall=2 targ v(q) val=$&half rise=1 td=25n
meas tran delay_neg trig v(phase_source) val=$&half fall=3 targ v(q) val=$&half fall=1 td=45n
let delay_pos_ns = delay_pos * 1e9
let delay_neg_ns = delay_neg * 1e9
let delay_ns = max(delay_pos_ns, delay_neg_ns)

* dac within 8 mV of its level, from the same edge
meas tran dac_pos trig v(phase_source) val=$&half fall=2 targ v(dac) val=0.992 rise=1 td=25n
meas tran dac_neg trig v(phase_source) val=$&half fall=3 targ v(dac) val=0.208 fall=1 td=45n
let dac_ns = max(dac_pos, dac_neg) * 1e9

* charge drawn from inp during the decision
meas tran kick_charge integ i(vinput_p) from=28.7n to=30.5n
let kickback_fc = -kick_charge * 1e15

* supply current over two whole periods
meas tran supply_average avg i(vsupply) from=20n to=60n
let supply_ua = -supply_average * 1e6

echo delay_pos_ns = $&delay_pos_ns
echo delay_neg_ns = $&delay_neg_ns
echo delay_ns = $&delay_ns
echo dac_ns = $&dac_ns
echo kickback_fc = $&kickback_fc
echo supply_ua = $&supply_ua
.endc
.end
