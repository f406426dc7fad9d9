.include suipa_int1.sp
.include suipa_int2.sp

.subckt suipa_modulator vin vcm vcmi vrefp vrefn rst ph1_0 ph1_1 ph1_2 ph1_3 ph1_4 ph1_5 ph1_6 ph1_7 ph2_0 ph2_1 ph2_2 ph2_3 ph2_4 ph2_5 ph2_6 ph2_7 y0 y1 y2 y3 y4 y5 y6 y7 vdd vss

* shared bias
xbias vbp vbn vdd vss suipa_bias

* integrators, feedback joined at the outputs
xint1 vin x2 vcm vcmi rst dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 ph1_0 ph1_1 ph1_2 ph1_3 ph1_4 ph1_5 ph1_6 ph1_7 ph2_0 ph2_1 ph2_2 ph2_3 ph2_4 ph2_5 ph2_6 ph2_7 x1 x1 vbp vbn vdd vss suipa_int1
xint2 x1 vcm vrefp vrefn vcmi rst dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 ph1_0 ph1_1 ph1_2 ph1_3 ph1_4 ph1_5 ph1_6 ph1_7 ph2_0 ph2_1 ph2_2 ph2_3 ph2_4 ph2_5 ph2_6 ph2_7 x2 x2 vbp vbn vdd vss suipa_int2

* quantizer, comparator k strobed by ph1_k
xcomp0 x2 vcm ph1_0 y0 yb0 vdd vss suipa_comparator
xcomp1 x2 vcm ph1_1 y1 yb1 vdd vss suipa_comparator
xcomp2 x2 vcm ph1_2 y2 yb2 vdd vss suipa_comparator
xcomp3 x2 vcm ph1_3 y3 yb3 vdd vss suipa_comparator
xcomp4 x2 vcm ph1_4 y4 yb4 vdd vss suipa_comparator
xcomp5 x2 vcm ph1_5 y5 yb5 vdd vss suipa_comparator
xcomp6 x2 vcm ph1_6 y6 yb6 vdd vss suipa_comparator
xcomp7 x2 vcm ph1_7 y7 yb7 vdd vss suipa_comparator

* reference dacs
xdac0 y0 yb0 vrefp vrefn dac0 vdd vss suipa_dac
xdac1 y1 yb1 vrefp vrefn dac1 vdd vss suipa_dac
xdac2 y2 yb2 vrefp vrefn dac2 vdd vss suipa_dac
xdac3 y3 yb3 vrefp vrefn dac3 vdd vss suipa_dac
xdac4 y4 yb4 vrefp vrefn dac4 vdd vss suipa_dac
xdac5 y5 yb5 vrefp vrefn dac5 vdd vss suipa_dac
xdac6 y6 yb6 vrefp vrefn dac6 vdd vss suipa_dac
xdac7 y7 yb7 vrefp vrefn dac7 vdd vss suipa_dac

* est. wire between the blocks
xwx1 x1 vss cparasitic c=20f
xwx2 x2 vss cparasitic c=30f
xwdac0 dac0 vss cparasitic c=5f
xwdac1 dac1 vss cparasitic c=5f
xwdac2 dac2 vss cparasitic c=5f
xwdac3 dac3 vss cparasitic c=5f
xwdac4 dac4 vss cparasitic c=5f
xwdac5 dac5 vss cparasitic c=5f
xwdac6 dac6 vss cparasitic c=5f
xwdac7 dac7 vss cparasitic c=5f

.ends suipa_modulator
