* junction areas of every device come from the kit model (as=0)
.subckt suipa_dac q qb vrefp vrefn dac vdd vss

* gate drivers
* the pmos gate follows qb and the nmos gate follows q, so the latch order gives break-before-make
xbuffer_p qb_buffered qb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xbuffer_n qb_buffered qb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* strong pull-up turns the reference pmos off first
xgate_pp gate_p qb_buffered vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xgate_pn gate_p qb_buffered vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* strong pull-down turns the reference nmos off first
xgate_np gate_n q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xgate_nn gate_n q vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* reference switches
* vsg 1.0 v at ss_cold, about 3 kohm um in triode, w 8 for ron near 400 ohm
xswitch_p dac gate_p vrefp vdd sg13_lv_pmos w=8u l=0.13u ng=4
* vgs 0.88 v at ss_cold, about 1.8 kohm um in triode, w 4 for ron near 450 ohm
xswitch_n dac gate_n vrefn vss sg13_lv_nmos w=4u l=0.13u ng=2

* est. wire
xw_dac dac vss cparasitic c=3f
.ends suipa_dac
