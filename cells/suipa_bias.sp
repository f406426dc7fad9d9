.subckt suipa_bias vbp vbn vdd vss

* pmos mirror, same l and finger as the op-amp current sources
xmp1 vbp vbp vdd vdd sg13_lv_pmos w=6.4u l=0.35u ng=8
xmp2 core vbp vdd vdd sg13_lv_pmos w=6.4u l=0.35u ng=8

* beta multiplier core
xmn2 core core vss vss sg13_lv_nmos w=4u l=1u ng=2
xmn1 vbp core source vss sg13_lv_nmos w=16u l=1u ng=8
xr1 source vss vss rppd w=1u l=10u b=0

* cascode gate
xmp3 vbn vbp vdd vdd sg13_lv_pmos w=3.2u l=0.35u ng=4
xmn3 vbn vbn low vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xmn4 low vbn vss vss sg13_lv_nmos w=0.3u l=0.25u ng=1

* start-up
xms1 kick vss vdd vdd sg13_lv_pmos w=0.15u l=20u ng=1
xms2 kick core vss vss sg13_lv_nmos w=1u l=1u ng=1
xms3 vbp kick vss vss sg13_lv_nmos w=1u l=0.5u ng=1

.ends suipa_bias
