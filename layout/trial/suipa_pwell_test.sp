.subckt suipa_pwell_test out gate in body vdd vss
xm3 out gate in body sg13_lv_nmos w=2.5u l=0.13u ng=1 $ the switch of suipa_bootswitch alone in its isolated p-well
.ends suipa_pwell_test
