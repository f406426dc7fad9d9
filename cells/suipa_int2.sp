.include suipa_branch2.sp

.subckt suipa_int2 x1 vcm vrefp vrefn vcmi rst dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 ph1_0 ph1_1 ph1_2 ph1_3 ph1_4 ph1_5 ph1_6 ph1_7 ph2_0 ph2_1 ph2_2 ph2_3 ph2_4 ph2_5 ph2_6 ph2_7 x2 fb2 vbp vbn vdd vss
* junction areas are left to the kit model (as = 0)

* amplifier
xamp vcmi vg x2 vbp vbn vdd vss suipa_opamp

* feedback
xc1 vg fb2 cap_cmim w=17.27u l=17.27u $ 450 fF, top plate on the virtual ground
xm1 vg rst fb2 vss sg13_lv_nmos w=1u l=0.13u ng=1 $ 3.2k ohm at 0.3 V, ss_cold (ron table); reset needs no speed

* branches
xb0 x1 dac0 vcm vrefp vrefn vcmi vg ph1_0 ph2_0 vdd vss suipa_branch2
xb1 x1 dac1 vcm vrefp vrefn vcmi vg ph1_1 ph2_1 vdd vss suipa_branch2
xb2 x1 dac2 vcm vrefp vrefn vcmi vg ph1_2 ph2_2 vdd vss suipa_branch2
xb3 x1 dac3 vcm vrefp vrefn vcmi vg ph1_3 ph2_3 vdd vss suipa_branch2
xb4 x1 dac4 vcm vrefp vrefn vcmi vg ph1_4 ph2_4 vdd vss suipa_branch2
xb5 x1 dac5 vcm vrefp vrefn vcmi vg ph1_5 ph2_5 vdd vss suipa_branch2
xb6 x1 dac6 vcm vrefp vrefn vcmi vg ph1_6 ph2_6 vdd vss suipa_branch2
xb7 x1 dac7 vcm vrefp vrefn vcmi vg ph1_7 ph2_7 vdd vss suipa_branch2

* est. wire
xw1 vg vss cparasitic c=10f
xw2 fb2 vss cparasitic c=10f
.ends suipa_int2
