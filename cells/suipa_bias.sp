.subckt suipa_bias vbp vbn vdd vss
* junction areas are left to the kit model (as=0)

* pmos mirror
xmp1 vbp vbp vdd vdd sg13_lv_pmos w=6.4u l=0.35u ng=8 $ gm/id 8, 50 ua; finger and l shared with the op-amp sources
xmp2 core vbp vdd vdd sg13_lv_pmos w=6.4u l=0.35u ng=8 $ as xmp1

* beta multiplier core
xmn2 core core vss vss sg13_lv_nmos w=4u l=1u ng=2 $ gm/id 7, l 1 for low supply sensitivity
xmn1 vbp core source vss sg13_lv_nmos w=16u l=1u ng=8 $ four times xmn2
xr1 source vss vss rppd w=1u l=10u b=0 $ 2.6 kohm sets gm near 0.35 ms

* cascode gate
xmp3 vbn vbp vdd vdd sg13_lv_pmos w=3.2u l=0.35u ng=4 $ 4 fingers, 25 ua
xmn3 vbn vbn low vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ replica of the op-amp cascode at higher density
xmn4 low vbn vss vss sg13_lv_nmos w=0.3u l=0.25u ng=1 $ replica of the op-amp driver, sets its drain margin

* start-up
xms1 kick vss vdd vdd sg13_lv_pmos w=0.15u l=20u ng=1 $ weak pull-up, below 0.4 ua at ff_hot
xms2 kick core vss vss sg13_lv_nmos w=1u l=1u ng=1 $ turns the kick off once the core runs
xms3 vbp kick vss vss sg13_lv_nmos w=1u l=0.5u ng=1 $ pulls vbp down from the zero state

.ends suipa_bias
