.subckt suipa_opamp inp inm out vbp vbn vdd vss

* tail and input pair
xmt tail vbp vdd vdd sg13_lv_pmos w=25.6u l=0.35u ng=32
xm1 mirror inm tail tail sg13_lv_pmos w=60u l=0.25u ng=12
xm2 first inp tail tail sg13_lv_pmos w=60u l=0.25u ng=12

* mirror load
xm3 mirror mirror vss vss sg13_lv_nmos w=12u l=0.75u ng=4
xm4 first mirror vss vss sg13_lv_nmos w=12u l=0.75u ng=4

* second stage
xm6 drive first vss vss sg13_lv_nmos w=64u l=0.25u ng=32
xm5 out vbn drive vss sg13_lv_nmos w=40u l=0.13u ng=20
xm7 out vbp vdd vdd sg13_lv_pmos w=96u l=0.35u ng=120

* miller compensation
xrz first zero vss rppd w=2u l=9u b=0
xcc zero out cap_cmim w=14.1u l=14.1u

.ends suipa_opamp
