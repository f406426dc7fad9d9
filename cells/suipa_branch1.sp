.subckt suipa_branch1 vin dac x2 vcm vcmi vg ph1 ph2 vdd vss
* junction areas are left to the kit model (as = 0)

* ph1 drivers
xm1 a1 ph1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ buffer input, fo4 table at l 0.13
xm2 a1 ph1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ twice the nmos for even edges
xm3 right1 a1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ about 7 fF of switch gates, fo4 table
xm4 right1 a1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ twice the nmos for even edges
xm5 left1b right1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ about 6 fF of dummy and pmos gates, fo4 table
xm6 left1b right1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ twice the nmos for even edges
xm7 left1 left1b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ about 2 fF of nmos gates, fo4 table
xm8 left1 left1b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ twice the nmos for even edges

* ph2 drivers
xm9 a2 ph2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ buffer input, fo4 table at l 0.13
xm10 a2 ph2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ twice the nmos for even edges
xm11 right2 a2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ about 5 fF of switch gates, fo4 table
xm12 right2 a2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ twice the nmos for even edges
xm13 left2b right2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ about 7 fF of dummy and pmos gates, fo4 table
xm14 left2b right2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ twice the nmos for even edges
xm15 left2 left2b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ about 4 fF of nmos gates, fo4 table
xm16 left2 left2b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ twice the nmos for even edges

* input capacitor
* the bootstrapped switch takes right1 and opens one stage after the right plate
xs1 vin left right1 vdd vss suipa_bootswitch
xm17 left left2 dac vss sg13_lv_nmos w=3u l=0.13u ng=1 $ ron w 1.77k ohm um at 0.2 V, ss_cold (ron table)
xm18 left left2b dac vdd sg13_lv_pmos w=5u l=0.13u ng=1 $ ron w 2.87k ohm um at 1.0 V, ss_cold (ron table)
xc1 right left cap_cmim w=11.49u l=11.49u $ 200 fF, a1 = b1 = 0.125 on 1.6 pF

* resonator capacitor
xc2 right gleft cap_cmim w=1.95u l=1.95u $ 6 fF, g1 = 0.00375 on 1.6 pF
xm19 gleft left1 vcm vss sg13_lv_nmos w=1.5u l=0.35u ng=1 $ ron w 27k ohm um at 0.6 V, ss_cold, l 0.35 best (ron table)
xm20 gleft left1b vcm vdd sg13_lv_pmos w=1.5u l=0.35u ng=1 $ pairs the nmos (ron table)
xm21 gleft left2 x2 vss sg13_lv_nmos w=1.5u l=0.35u ng=1 $ ron w 27k ohm um at 0.6 V, ss_cold, l 0.35 best (ron table)
xm22 gleft left2b x2 vdd sg13_lv_pmos w=1.5u l=0.35u ng=1 $ pairs the nmos (ron table)

* right plate
* each dummy turns on one stage after its switch opens and sits on the plate, which floats then
xm23 right right1 vcmi vss sg13_lv_nmos w=5u l=0.18u ng=1 $ ron w 2.54k ohm um at 0.3 V, ss_cold, l 0.18 best (ron table)
xm24 right left1b right vss sg13_lv_nmos w=2.5u l=0.18u ng=1 $ dummy, half of xm23
xm25 right right2 vg vss sg13_lv_nmos w=5u l=0.18u ng=1 $ ron w 2.54k ohm um at 0.3 V, ss_cold, l 0.18 best (ron table)
xm26 right left2b right vss sg13_lv_nmos w=2.5u l=0.18u ng=1 $ dummy, half of xm25

* est. wire and bottom plates
xw1 left vss cparasitic c=6f
xw2 right vss cparasitic c=3f
xw3 gleft vss cparasitic c=1f
.ends suipa_branch1
