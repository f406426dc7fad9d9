.include suipa_branch1.sp

.subckt suipa_int1 vin x2 vcm vcmi rst dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 ph1_0 ph1_1 ph1_2 ph1_3 ph1_4 ph1_5 ph1_6 ph1_7 ph2_0 ph2_1 ph2_2 ph2_3 ph2_4 ph2_5 ph2_6 ph2_7 x1 fb1 vbp vbn vdd vss
* junction areas are left to the kit model (as = 0)

* amplifier
xamp vcmi vg x1 vbp vbn vdd vss suipa_opamp

* feedback
xc1 vg fb1 cap_cmim w=32.61u l=32.61u $ 1.6 pF, top plate on the virtual ground
xm1 vg rst fb1 vss sg13_lv_nmos w=1u l=0.13u ng=1 $ 3.2k ohm at 0.3 V, ss_cold (ron table); reset needs no speed

* branches
xb0 vin dac0 x2 vcm vcmi vg ph1_0 ph2_0 vdd vss suipa_branch1
xb1 vin dac1 x2 vcm vcmi vg ph1_1 ph2_1 vdd vss suipa_branch1
xb2 vin dac2 x2 vcm vcmi vg ph1_2 ph2_2 vdd vss suipa_branch1
xb3 vin dac3 x2 vcm vcmi vg ph1_3 ph2_3 vdd vss suipa_branch1
xb4 vin dac4 x2 vcm vcmi vg ph1_4 ph2_4 vdd vss suipa_branch1
xb5 vin dac5 x2 vcm vcmi vg ph1_5 ph2_5 vdd vss suipa_branch1
xb6 vin dac6 x2 vcm vcmi vg ph1_6 ph2_6 vdd vss suipa_branch1
xb7 vin dac7 x2 vcm vcmi vg ph1_7 ph2_7 vdd vss suipa_branch1

* est. wire
xw1 vg vss cparasitic c=10f
xw2 fb1 vss cparasitic c=10f
.ends suipa_int1
