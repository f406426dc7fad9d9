.subckt suipa_branch2 x1 dac vcm vrefp vrefn vcmi vg ph1 ph2 vdd vss
* junction areas are left to the kit model (as = 0)

* ph1 drivers
xm1 a1 ph1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ buffer input, fo4 table at l 0.13
xm2 a1 ph1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ twice the nmos for even edges
xm3 right1 a1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ about 5 fF of switch gates, fo4 table
xm4 right1 a1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ twice the nmos for even edges
xm5 left1b right1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ about 2 fF of dummy and pmos gates, fo4 table
xm6 left1b right1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ twice the nmos for even edges
xm7 left1 left1b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ about 1 fF of nmos gates, fo4 table
xm8 left1 left1b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ twice the nmos for even edges

* ph2 drivers
xm9 a2 ph2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ buffer input, fo4 table at l 0.13
xm10 a2 ph2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ twice the nmos for even edges
xm11 right2 a2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ about 5 fF of switch gates, fo4 table
xm12 right2 a2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ twice the nmos for even edges
xm13 left2b right2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ about 2 fF of dummy and pmos gates, fo4 table
xm14 left2b right2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ twice the nmos for even edges
xm15 left2 left2b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ about 1 fF of nmos gates, fo4 table
xm16 left2 left2b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ twice the nmos for even edges

* state capacitor
xs1 x1 left right1 vdd vss suipa_bootswitch
xs2 vcm left right2 vdd vss suipa_bootswitch
xc1 right left cap_cmim w=8.11u l=8.11u $ 100 fF, c1 = 0.223 on 450 fF

* reference capacitor halves
xc2 right upper cap_cmim w=3.82u l=3.82u $ 22.5 fF, half of a2 = 0.1 on 450 fF
xc3 right lower cap_cmim w=3.82u l=3.82u $ 22.5 fF, the other half
xm17 upper left1b vrefp vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 $ ron w 2.87k ohm um at 1.0 V, ss_cold (ron table)
xm18 lower left1 vrefn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ ron w 1.77k ohm um at 0.2 V, ss_cold (ron table)
xm19 upper left2 dac vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ 3.5k ohm on 25 fF, 0.09 ns (ron table)
xm20 upper left2b dac vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 $ 3.6k ohm on 25 fF, 0.09 ns (ron table)
xm21 lower left2 dac vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as xm19
xm22 lower left2b dac vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 $ as xm20

* right plate
* each dummy turns on one stage after its switch opens and sits on the plate, which floats then
xm23 right right1 vcmi vss sg13_lv_nmos w=3u l=0.18u ng=1 $ ron w 2.54k ohm um at 0.3 V, ss_cold, 0.85k ohm on 170 fF (ron table)
xm24 right left1b right vss sg13_lv_nmos w=1.5u l=0.18u ng=1 $ dummy, half of xm23
xm25 right right2 vg vss sg13_lv_nmos w=3u l=0.18u ng=1 $ ron w 2.54k ohm um at 0.3 V, ss_cold, 0.85k ohm on 170 fF (ron table)
xm26 right left2b right vss sg13_lv_nmos w=1.5u l=0.18u ng=1 $ dummy, half of xm25

* est. wire and bottom plates
xw1 left vss cparasitic c=4f
xw2 right vss cparasitic c=3f
xw3 upper vss cparasitic c=1f
xw4 lower vss cparasitic c=1f
.ends suipa_branch2
