.subckt suipa_opamp inp inm out vbp vbn vdd vss
* junction areas are left to the kit model (as=0)

* tail and input pair
xmt tail vbp vdd vdd sg13_lv_pmos w=32u l=0.35u ng=40 $ 40 bias fingers, 250 ua at tt, so int2 crosses above 205 mhz at ss_cold; l 0.35 matches the bias mirror
xm1 mirror inm tail tail sg13_lv_pmos w=60u l=0.25u ng=12 $ gm/id 14 at 125 ua for gbw (gm/id table); w l 15 um2 for offset
xm2 first inp tail tail sg13_lv_pmos w=60u l=0.25u ng=12 $ as xm1, bulk on tail for headroom at ss_cold

* mirror load
xm3 mirror mirror vss vss sg13_lv_nmos w=15u l=0.75u ng=5 $ gm/id 9 at 125 ua (gm/id table), l 0.75 for offset; density keeps its vgs near xm6's
xm4 first mirror vss vss sg13_lv_nmos w=15u l=0.75u ng=5 $ as xm3

* second stage
xm6 drive first vss vss sg13_lv_nmos w=64u l=0.25u ng=32 $ gm/id 11 at 750 ua, vgs near the mirror's at tt
xm5 out vbn drive vss sg13_lv_nmos w=40u l=0.13u ng=20 $ cascode for gain, gm/id 10, minimum l for speed
xm7 out vbp vdd vdd sg13_lv_pmos w=96u l=0.35u ng=120 $ 120 bias fingers, 750 ua at tt

* miller compensation
xrz first zero vss rppd w=2u l=9u b=0 $ 1.2 kohm, zero in the left half plane near the loop crossover
xcc zero out cap_cmim w=14.1u l=14.1u $ 0.3 pf for 500 mhz gbw at ss_cold

* est. wire
xw1 out vss cparasitic c=5f
xw2 first vss cparasitic c=2f
xw3 tail vss cparasitic c=2f

.ends suipa_opamp
