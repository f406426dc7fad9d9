.subckt suipa_bootswitch in out ph vdd vss
* junction areas are left to the kit model (as = 0)

* clock inversion
xm1 phb ph vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ fo4 table, l 0.13, light load
xm2 phb ph vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ twice the nmos for even edges (fo4 table)

* switch pair
xm3 out gate in body sg13_lv_nmos w=2.5u l=0.13u ng=1 $ ron w 1.06k ohm um worst (ron table), 425 ohm for 0.15 ns on 225 fF
xm4 out phb in vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 $ matches the nmos, keeps ron flat near 1 V (ron table)

* body of the switch follows the input while on
* xm3, xm5 sit in an isolated p-well so that no junction or oxide sees more than vdd while the gate is boosted
xm5 body gate in body sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum, drives only the well
xm6 body phb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum, drives only the well

* boost capacitor
xc1 top bottom cap_cmim w=7.25u l=7.25u $ 80 fF, 92 % of vdd across about 7 fF of gate load
xm7 bottom phb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ resets 80 fF well inside the 8.75 ns phase (gm/id table, strong inversion)
xm8 top gate vdd top sg13_lv_pmos w=0.6u l=0.13u ng=1 $ recharges 80 fF within the off phase (gm/id table, strong inversion)
xm9 bottom gate in bottom sg13_lv_nmos w=0.6u l=0.13u ng=1 $ lifts the bottom plate within a few ten ps; isolated p-well

* gate lift
xm10 gate control top top sg13_lv_pmos w=1u l=0.13u ng=1 $ charges the 7 fF gate load in about 50 ps (fo4 table)
xm11 control ph vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum, holds xm10 off
xm12 control ph bottom vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum, starts xm10
xm13 control gate bottom bottom sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum, takes control fully to the bottom plate; isolated p-well

* gate pull-down with cascode
xm14 gate vdd middle middle sg13_lv_nmos w=0.5u l=0.13u ng=1 $ cascode, isolated p-well; gate load off within one fo4 delay
xm15 middle phb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ same as the cascode
xm16 middle phb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum, lifts middle so that xm14 holds at most vin across

* est. wire and isolated wells
xw1 gate vss cparasitic c=1f
xw2 top vss cparasitic c=1f
xw3 body vss cparasitic c=1f
xw4 bottom vss cparasitic c=2f
xw5 middle vss cparasitic c=0.5f
.ends suipa_bootswitch
