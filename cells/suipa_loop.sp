.include suipa_int1.sp
.include suipa_int2.sp

.subckt suipa_loop vin x1_in x2_in vcm vcmi vrefp vrefn rst1 rst2 y0 yb0 y1 yb1 y2 yb2 y3 yb3 y4 yb4 y5 yb5 y6 yb6 y7 yb7 ph1_0 ph1_1 ph1_2 ph1_3 ph1_4 ph1_5 ph1_6 ph1_7 ph2_0 ph2_1 ph2_2 ph2_3 ph2_4 ph2_5 ph2_6 ph2_7 x1 fb1 x2 fb2 vdd vss

* shared bias
xbias vbp vbn vdd vss suipa_bias

* integrators
xint1 vin x2_in vcm vcmi rst1 dac1_0 dac1_1 dac1_2 dac1_3 dac1_4 dac1_5 dac1_6 dac1_7 ph1_0 ph1_1 ph1_2 ph1_3 ph1_4 ph1_5 ph1_6 ph1_7 ph2_0 ph2_1 ph2_2 ph2_3 ph2_4 ph2_5 ph2_6 ph2_7 x1 fb1 vbp vbn vdd vss suipa_int1
xint2 x1_in vcm vrefp vrefn vcmi rst2 dac2_0 dac2_1 dac2_2 dac2_3 dac2_4 dac2_5 dac2_6 dac2_7 ph1_0 ph1_1 ph1_2 ph1_3 ph1_4 ph1_5 ph1_6 ph1_7 ph2_0 ph2_1 ph2_2 ph2_3 ph2_4 ph2_5 ph2_6 ph2_7 x2 fb2 vbp vbn vdd vss suipa_int2

* reference dacs
* one switch pair for each integrator, so that the 200 fF of ci1 never loads the ci3 plates
xdac1_0 y0 yb0 vrefp vrefn dac1_0 vdd vss suipa_dac
xdac2_0 y0 yb0 vrefp vrefn dac2_0 vdd vss suipa_dac
xdac1_1 y1 yb1 vrefp vrefn dac1_1 vdd vss suipa_dac
xdac2_1 y1 yb1 vrefp vrefn dac2_1 vdd vss suipa_dac
xdac1_2 y2 yb2 vrefp vrefn dac1_2 vdd vss suipa_dac
xdac2_2 y2 yb2 vrefp vrefn dac2_2 vdd vss suipa_dac
xdac1_3 y3 yb3 vrefp vrefn dac1_3 vdd vss suipa_dac
xdac2_3 y3 yb3 vrefp vrefn dac2_3 vdd vss suipa_dac
xdac1_4 y4 yb4 vrefp vrefn dac1_4 vdd vss suipa_dac
xdac2_4 y4 yb4 vrefp vrefn dac2_4 vdd vss suipa_dac
xdac1_5 y5 yb5 vrefp vrefn dac1_5 vdd vss suipa_dac
xdac2_5 y5 yb5 vrefp vrefn dac2_5 vdd vss suipa_dac
xdac1_6 y6 yb6 vrefp vrefn dac1_6 vdd vss suipa_dac
xdac2_6 y6 yb6 vrefp vrefn dac2_6 vdd vss suipa_dac
xdac1_7 y7 yb7 vrefp vrefn dac1_7 vdd vss suipa_dac
xdac2_7 y7 yb7 vrefp vrefn dac2_7 vdd vss suipa_dac

* level decoupling
* vcm needs some capacitance of its own, or a comparator kick stops the transient, but a large one
* holds the ci2 packets and kicks into the next decision and moves the settled int1 packet with the
* decision time. vcmi has none, because its right-plate current follows vin and a capacitor would
* keep that charge on the op-amp input into the dump
xdecouple_vcm vcm vss cap_cmim w=12.9u l=12.9u $ 0.25 pF, 12 ps on 50 ohm
xdecouple_vrefp vrefp vss cap_cmim w=36.5u l=36.5u $ 2.0 pF
xdecouple_vrefn vrefn vss cap_cmim w=36.5u l=36.5u $ 2.0 pF

* est. wire between the blocks
xwx1 x1 vss cparasitic c=20f
xwx2 x2 vss cparasitic c=30f
xwdac1_0 dac1_0 vss cparasitic c=5f
xwdac1_1 dac1_1 vss cparasitic c=5f
xwdac1_2 dac1_2 vss cparasitic c=5f
xwdac1_3 dac1_3 vss cparasitic c=5f
xwdac1_4 dac1_4 vss cparasitic c=5f
xwdac1_5 dac1_5 vss cparasitic c=5f
xwdac1_6 dac1_6 vss cparasitic c=5f
xwdac1_7 dac1_7 vss cparasitic c=5f
xwdac2_0 dac2_0 vss cparasitic c=3f
xwdac2_1 dac2_1 vss cparasitic c=3f
xwdac2_2 dac2_2 vss cparasitic c=3f
xwdac2_3 dac2_3 vss cparasitic c=3f
xwdac2_4 dac2_4 vss cparasitic c=3f
xwdac2_5 dac2_5 vss cparasitic c=3f
xwdac2_6 dac2_6 vss cparasitic c=3f
xwdac2_7 dac2_7 vss cparasitic c=3f

.ends suipa_loop
