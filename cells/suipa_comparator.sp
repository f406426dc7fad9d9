* junction areas of every device come from the kit model (as=0)
.subckt suipa_comparator inp inm ph q qb vdd vss

* strobe buffer
* fast rise of strobe starts the decision; l 0.13 for speed, fo4 table 66 ps at ss_cold
xstrobe_p strobe ph vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
* only resets the latch, 8.75 ns available
xstrobe_n strobe ph vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* strongarm
* gm/id 3 at vgs vdd, about 1 ma peak at ss_cold, l 0.13 for a fast strobe
xtail tail strobe vss vss sg13_lv_nmos w=4u l=0.13u ng=2
* gm/id 8.7 at 0.6 v ss_cold (vth 0.38 v), w l 9.8 um2 for 1.8 mV pair offset
xinput_p sense_p inp tail vss sg13_lv_nmos w=28u l=0.35u ng=4
xinput_m sense_m inm tail vss sg13_lv_nmos w=28u l=0.35u ng=4
* vtn + vtp is close to vdd at ss_cold, so the latch sits near threshold at its metastable
* point. l 0.5 (vth 0.36 v against 0.50 v at l 0.13) gives tau 80 ps instead of 132 ps,
* and w l 3 um2 keeps this pair's share of the offset near 1 mV
xcross_np set_n reset_n sense_p vss sg13_lv_nmos w=6u l=0.5u ng=2
xcross_nm reset_n set_n sense_m vss sg13_lv_nmos w=6u l=0.5u ng=2
* gm/id 20 at the metastable point, l 0.13 for ft, w 4 holds the common-mode dip above 0.4 vdd
xcross_pp set_n reset_n vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xcross_pm reset_n set_n vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
* precharge, small since the reset lasts 8.75 ns
xprecharge_1 set_n strobe vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xprecharge_2 reset_n strobe vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xprecharge_3 sense_p strobe vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xprecharge_4 sense_m strobe vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* output buffers
* both sides see the same load whatever the latch holds, which removes a 6 mV hysteresis.
* the threshold is skewed low (weak pmos) so the loser's common-mode dip cannot set both latch inputs
xset_p set set_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xset_n set set_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xreset_p reset reset_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xreset_n reset reset_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* drives the latch, fanout near 3
xset_bp set_b set vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xset_bn set_b set vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xreset_bp reset_b reset vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xreset_bn reset_b reset vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* nand sr latch
* minimum length near fo4, stack doubled
xset_pa q set_b vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xset_pb q qb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xset_na q qb set_mid vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xset_nb set_mid set_b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xreset_pa qb reset_b vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xreset_pb qb q vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xreset_na qb q reset_mid vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xreset_nb reset_mid reset_b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1

* est. wire
xw_set set_n vss cparasitic c=1f
xw_reset reset_n vss cparasitic c=1f
xw_q q vss cparasitic c=2f
xw_qb qb vss cparasitic c=2f
.ends suipa_comparator
