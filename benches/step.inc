* supply, levels and phase pairs
vsupply vdd 0 {vdd}
.include stimulus.inc

* both integrators in reset for two cycles, while the bias starts from zero
vreset reset_source 0 pwl(0 {vdd} 38.7n {vdd} 38.8n 0)
rreset reset_source reset 50
vhold hold_source 0 {vdd}
rhold hold_source hold 50

* path 0 dumps the measured state packet at 50 ns (ph2_0) after its comparator strobes at 49.5 ns, and
* comparator 1 strobes at 52 ns, 2.0 ns after the ph2_0 edge. only the input that path 0 samples
* differs between runs: a pulse between the samples of paths 7 and 0 sets it. the other paths sample
* a lifting level, which the weak reset switch lets build up on cf before reset ends, and then a base
* level that leaves their packets near empty with every decision at 0 (vrefn).
.param overdrive=0.01
vstate state_source 0 pwl(0 {lift} 47.6n {lift} 47.7n {sample} 50.2n {sample} 50.3n {base})

* comparator 0 decides 0 in every cycle before the measured one, then on the overdrive
vdecide decide_source 0 pwl(0 0.55 42n 0.55 42.1n {0.6 + overdrive})
rdecide decide_source decide 50

* integrators and dacs, with the state input of each integrator taken through a zero-volt source of the bench
xloop vin x1 x2_int1 vcm vcmi vrefp vrefn rst1 rst2 y0 yb0 y1 yb1 y2 yb2 y3 yb3 y4 yb4 y5 yb5 y6 yb6 y7 yb7 ph1_0 ph1_1 ph1_2 ph1_3 ph1_4 ph1_5 ph1_6 ph1_7 ph2_0 ph2_1 ph2_2 ph2_3 ph2_4 ph2_5 ph2_6 ph2_7 x1_int1 x1_int1 x2 x2 vdd 0 suipa_loop

* quantizer
* comparator 0 decides on the bench's overdrive, and a copy strobed with it keeps eight inputs on x2
xcomp0 decide vcm ph1_0 y0 yb0 vdd 0 suipa_comparator
xcomp0_load x2 vcm ph1_0 y0_load yb0_load vdd 0 suipa_comparator
xcomp1 x2 vcm ph1_1 y1 yb1 vdd 0 suipa_comparator
xcomp2 x2 vcm ph1_2 y2 yb2 vdd 0 suipa_comparator
xcomp3 x2 vcm ph1_3 y3 yb3 vdd 0 suipa_comparator
xcomp4 x2 vcm ph1_4 y4 yb4 vdd 0 suipa_comparator
xcomp5 x2 vcm ph1_5 y5 yb5 vdd 0 suipa_comparator
xcomp6 x2 vcm ph1_6 y6 yb6 vdd 0 suipa_comparator
xcomp7 x2 vcm ph1_7 y7 yb7 vdd 0 suipa_comparator
cy0 y0 0 5f
cy1 y1 0 5f
cy2 y2 0 5f
cy3 y3 0 5f
cy4 y4 0 5f
cy5 y5 0 5f
cy6 y6 0 5f
cy7 y7 0 5f
