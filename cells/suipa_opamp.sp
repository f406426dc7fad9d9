.subckt suipa_opamp inp inm out vbp vbn vdd vss
* junction areas are left to the kit model (as=0)

* tail and input pair
xmt tail vbp vdd vdd sg13_lv_pmos w=89.6u l=0.75u ng=56 $ 56 bias fingers, 350 ua at tt; l 0.75 with the bias and xm7 keeps the stage ratio over vdd
xm1 top inm tail tail sg13_lv_pmos w=80u l=0.35u ng=16 $ gm/id 14 at 175 ua; w l 28 um2 for random offset
xm2 first inp tail tail sg13_lv_pmos w=80u l=0.35u ng=16 $ as xm1, bulk on tail for headroom at ss_cold

* mirror load
* each side is four l 0.25 devices in series, so it matches like an l 1 device while its vgs
* follows the l 0.25 driver over the corners; the driver then needs no trim at any corner
xm3s0 top top m3_1 vss sg13_lv_nmos w=40u l=0.25u ng=10 $ w l 40 um2 a side for random offset
xm3s1 m3_1 top m3_2 vss sg13_lv_nmos w=40u l=0.25u ng=10 $ as xm3s0
xm3s2 m3_2 top m3_3 vss sg13_lv_nmos w=40u l=0.25u ng=10 $ as xm3s0
xm3s3 m3_3 top vss vss sg13_lv_nmos w=40u l=0.25u ng=10 $ as xm3s0
xm4s0 first top m4_1 vss sg13_lv_nmos w=40u l=0.25u ng=10 $ as xm3s0
xm4s1 m4_1 top m4_2 vss sg13_lv_nmos w=40u l=0.25u ng=10 $ as xm3s0
xm4s2 m4_2 top m4_3 vss sg13_lv_nmos w=40u l=0.25u ng=10 $ as xm3s0
xm4s3 m4_3 top vss vss sg13_lv_nmos w=40u l=0.25u ng=10 $ as xm3s0

* second stage
xm6 drive first vss vss sg13_lv_nmos w=72u l=0.25u ng=36 $ 1.1 ma; density sets vgs equal to the mirror's, offset within 0.5 mv at every corner (opamp_ac)
xm5 out vbn drive vss sg13_lv_nmos w=96u l=0.25u ng=24 $ cascode for gain, l 0.25 for 52 db at ff 1.08 v
xm7 out vbp vdd vdd sg13_lv_pmos w=281.6u l=0.75u ng=176 $ 176 bias fingers, 1.1 ma at tt, tracks the tail

* miller compensation
xrz first zero vss rppd w=2u l=7u b=0 $ 0.95 kohm, zero in the left half plane near the loop crossover
xcc zero out cap_cmim w=16u l=16u $ 0.38 pf, int1 margin 60 deg at tt and ff_hot

* est. wire
xw1 out vss cparasitic c=5f
xw2 first vss cparasitic c=2f
xw3 tail vss cparasitic c=2f

.ends suipa_opamp
