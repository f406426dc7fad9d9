int2_step: one packet into the second integrator, read at the comparator strobe
.include ../cells/suipa_int2.sp

vsupply vdd 0 {vdd}

* levels
vcm_source vcm_s 0 0.6
rcm vcm_s vcm 50
vcmi_source vcmi_s 0 0.3
rcmi vcmi_s vcmi 50
vrefp_source vrefp_s 0 1.0
rrefp vrefp_s vrefp 20
vrefn_source vrefn_s 0 0.2
rrefn vrefn_s vrefn 20
rreset low rst 50

* clocks: path 0 samples then dumps at 12 ns, paths 1 to 3 sit on the virtual ground from 5 ns, paths 4 to 7 track
* every phase starts low for 2 ns so that the boost capacitors charge
vlow low 0 0
vph1_first ph1_first_s 0 pulse(0 {vdd} 2n 100p 100p 8.65n 100n)
vph2_first ph2_first_s 0 pulse(0 {vdd} 12n 100p 100p 100n 200n)
vph1_on ph1_on_s 0 pulse(0 {vdd} 2n 100p 100p 1.9n 100n)
vph2_on ph2_on_s 0 pulse(0 {vdd} 5n 100p 100p 100n 200n)
vtrack track_s 0 pulse(0 {vdd} 2n 100p 100p 100n 200n)
rph1_0 ph1_first_s ph1_0 50
rph2_0 ph2_first_s ph2_0 50
rph1_1 ph1_on_s ph1_1 50
rph2_1 ph2_on_s ph2_1 50
rph1_2 ph1_on_s ph1_2 50
rph2_2 ph2_on_s ph2_2 50
rph1_3 ph1_on_s ph1_3 50
rph2_3 ph2_on_s ph2_3 50
rph1_4 track_s ph1_4 50
rph2_4 low ph2_4 50
rph1_5 track_s ph1_5 50
rph2_5 low ph2_5 50
rph1_6 track_s ph1_6 50
rph2_6 low ph2_6 50
rph1_7 track_s ph1_7 50
rph2_7 low ph2_7 50

* packet of path 0 is a2 (1.0 - 0.6) = 40 mV, every other packet is empty
rdac0 vrefp dac0 1
rdac1 vcm dac1 1
rdac2 vcm dac2 1
rdac3 vcm dac3 1
rdac4 vcm dac4 1
rdac5 vcm dac5 1
rdac6 vcm dac6 1
rdac7 vcm dac7 1

xbias vbp vbn vdd 0 suipa_bias
xint vcm vcm vrefp vrefn vcmi rst dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 ph1_0 ph1_1 ph1_2 ph1_3 ph1_4 ph1_5 ph1_6 ph1_7 ph2_0 ph2_1 ph2_2 ph2_3 ph2_4 ph2_5 ph2_6 ph2_7 x2 x2 vbp vbn vdd 0 suipa_int2

* eight comparators load x2
xcomparator0 x2 vcm ph1_0 q0 qb0 vdd 0 suipa_comparator
xcomparator1 x2 vcm ph1_1 q1 qb1 vdd 0 suipa_comparator
xcomparator2 x2 vcm ph1_2 q2 qb2 vdd 0 suipa_comparator
xcomparator3 x2 vcm ph1_3 q3 qb3 vdd 0 suipa_comparator
xcomparator4 x2 vcm ph1_4 q4 qb4 vdd 0 suipa_comparator
xcomparator5 x2 vcm ph1_5 q5 qb5 vdd 0 suipa_comparator
xcomparator6 x2 vcm ph1_6 q6 qb6 vdd 0 suipa_comparator
xcomparator7 x2 vcm ph1_7 q7 qb7 vdd 0 suipa_comparator

* start from mid-scale
* the preset holds the output at 0.6 V until 1.5 ns while the operating point puts the virtual ground at
* vcmi, so CF starts charged without a long walk of packets; the switch is open long before the packet
vpreset preset 0 pulse(1 0 1.5n 100p 100p 1u 2u)
vmid mid 0 0.6
spreset_out x2 mid preset 0 preset_switch
.model preset_switch sw(vt=0.5 vh=0.1 ron=1 roff=1e12)
.ic v(xint.vg)=0.3

.save v(x2)

.control
tran 10p 22n
meas tran start find v(x2) at=12n
meas tran early find v(x2) at=13.25n
meas tran later find v(x2) at=14.5n
meas tran final find v(x2) at=21.5n
let step_residue = (final - early) / (final - start)
let alpha0_fit = (final - later) / (final - early)
let step_mv = 1000 * (final - start)
echo "step_mv = $&step_mv"
echo "step_residue = $&step_residue"
echo "alpha0_fit = $&alpha0_fit"
let residue_error = step_residue - alpha0_fit
echo "residue_error = $&residue_error"
.endc
.end
