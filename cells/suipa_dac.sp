* junction areas of every device come from the kit model (as=0)
.subckt suipa_dac q qb ph2 vrefp vrefn dac vdd vss

* enable delay
* the dac moves at a fixed time after ph2, past the comparator's slowest allowed decision, so the charge
* that a departing path keeps does not depend on the overdrive. l 0.63 gives 0.70 ns at ss_cold (1.2 ns
* after the strobe), 0.58 ns at tt and 0.57 ns at ff_hot from the ph2 source edge. with ph2 at vdd the
* dac follows q at once.
xdelay1_p delay1 ph2 vdd vdd sg13_lv_pmos w=0.3u l=0.63u ng=1
xdelay1_n delay1 ph2 vss vss sg13_lv_nmos w=0.15u l=0.63u ng=1
xdelay2_p delay2 delay1 vdd vdd sg13_lv_pmos w=0.3u l=0.63u ng=1
xdelay2_n delay2 delay1 vss vss sg13_lv_nmos w=0.15u l=0.63u ng=1
xdelay3_p delay3 delay2 vdd vdd sg13_lv_pmos w=0.3u l=0.63u ng=1
xdelay3_n delay3 delay2 vss vss sg13_lv_nmos w=0.15u l=0.63u ng=1
xdelay4_p enable delay3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xdelay4_n enable delay3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* gated nand sr latch
* holds the previous decision while enable is low; the set side and the reset side keep the order of
* the comparator's own latch, which gives the break-before-make below
xset_gate_pa set_b q vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xset_gate_pb set_b enable vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xset_gate_na set_b q set_gate_mid vss sg13_lv_nmos w=1u l=0.13u ng=1
xset_gate_nb set_gate_mid enable vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xreset_gate_pa reset_b qb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xreset_gate_pb reset_b enable vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xreset_gate_na reset_b qb reset_gate_mid vss sg13_lv_nmos w=1u l=0.13u ng=1
xreset_gate_nb reset_gate_mid enable vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xset_pa held set_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xset_pb held held_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xset_na held held_b set_mid vss sg13_lv_nmos w=1u l=0.13u ng=1
xset_nb set_mid set_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xreset_pa held_b reset_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xreset_pb held_b held vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xreset_na held_b held reset_mid vss sg13_lv_nmos w=1u l=0.13u ng=1
xreset_nb reset_mid reset_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* gate drivers
* the pmos gate follows held_b and the nmos gate follows held, so the latch order gives break-before-make.
* twice the first sizes, for the twice wider switches
xbuffer_p held_b_buffered held_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xbuffer_n held_b_buffered held_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
* strong pull-up turns the reference pmos off first
xgate_pp gate_p held_b_buffered vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xgate_pn gate_p held_b_buffered vss vss sg13_lv_nmos w=2u l=0.13u ng=1
* strong pull-down turns the reference nmos off first
xgate_np gate_n held vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xgate_nn gate_n held vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* reference switches
* vsg 1.0 v at ss_cold, about 3 kohm um in triode; w 16 for ron near 200 ohm, since w 8 (400 ohm)
* left the int1 toggle at ss_cold 1.8 ns after ph2 to come within 8 mV on 200 fF behind 600 ohm
xswitch_p dac gate_p vrefp vdd sg13_lv_pmos w=16u l=0.13u ng=8
* vgs 0.88 v at ss_cold, about 1.8 kohm um in triode; w 8 for ron near 230 ohm, as the pmos
xswitch_n dac gate_n vrefn vss sg13_lv_nmos w=8u l=0.13u ng=4

* est. wire
xw_dac dac vss cparasitic c=3f
.ends suipa_dac
