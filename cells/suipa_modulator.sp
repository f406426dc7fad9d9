.include suipa_loop.sp

.subckt suipa_modulator vin vcm vcmi vrefp vrefn rst ph1_0 ph1_1 ph1_2 ph1_3 ph1_4 ph1_5 ph1_6 ph1_7 ph2_0 ph2_1 ph2_2 ph2_3 ph2_4 ph2_5 ph2_6 ph2_7 y0 y1 y2 y3 y4 y5 y6 y7 vdd vss

* integrators and dacs, feedback joined at the outputs
xloop vin x1 x2 vcm vcmi vrefp vrefn rst rst y0 yb0 y1 yb1 y2 yb2 y3 yb3 y4 yb4 y5 yb5 y6 yb6 y7 yb7 ph1_0 ph1_1 ph1_2 ph1_3 ph1_4 ph1_5 ph1_6 ph1_7 ph2_0 ph2_1 ph2_2 ph2_3 ph2_4 ph2_5 ph2_6 ph2_7 x1 x1 x2 x2 vdd vss suipa_loop

* quantizer, comparator k strobed by ph1_k
xcomp0 x2 vcm ph1_0 y0 yb0 vdd vss suipa_comparator
xcomp1 x2 vcm ph1_1 y1 yb1 vdd vss suipa_comparator
xcomp2 x2 vcm ph1_2 y2 yb2 vdd vss suipa_comparator
xcomp3 x2 vcm ph1_3 y3 yb3 vdd vss suipa_comparator
xcomp4 x2 vcm ph1_4 y4 yb4 vdd vss suipa_comparator
xcomp5 x2 vcm ph1_5 y5 yb5 vdd vss suipa_comparator
xcomp6 x2 vcm ph1_6 y6 yb6 vdd vss suipa_comparator
xcomp7 x2 vcm ph1_7 y7 yb7 vdd vss suipa_comparator

.ends suipa_modulator
