* levels
vvcm vcm_source 0 0.6
rvcm vcm_source vcm 50
vvcmi vcmi_source 0 0.3
rvcmi vcmi_source vcmi 50
vvrefp vrefp_source 0 1.0
rvrefp vrefp_source vrefp 20
vvrefn vrefn_source 0 0.2
rvrefn vrefn_source vrefn 20

* phase pairs
* ph1_k rises at k slices and lasts 9.5 ns; ph2_k rises 0.5 ns after ph1_k falls, together with ph1_k+4,
* so a cycle has 16 edge instants. origin moves the start of a run to that time of the cycle
.param slice=2.5n gap=0.5n edge=100p origin=0 period={8*slice} width={4*slice-gap}
vph1_0 ph1_source_0 0 pulse(0 {vdd} {0*slice-origin} {edge} {edge} {width-edge} {period})
vph1_1 ph1_source_1 0 pulse(0 {vdd} {1*slice-origin} {edge} {edge} {width-edge} {period})
vph1_2 ph1_source_2 0 pulse(0 {vdd} {2*slice-origin} {edge} {edge} {width-edge} {period})
vph1_3 ph1_source_3 0 pulse(0 {vdd} {3*slice-origin} {edge} {edge} {width-edge} {period})
vph1_4 ph1_source_4 0 pulse(0 {vdd} {4*slice-origin} {edge} {edge} {width-edge} {period})
vph1_5 ph1_source_5 0 pulse(0 {vdd} {5*slice-origin} {edge} {edge} {width-edge} {period})
vph1_6 ph1_source_6 0 pulse(0 {vdd} {6*slice-origin} {edge} {edge} {width-edge} {period})
vph1_7 ph1_source_7 0 pulse(0 {vdd} {7*slice-origin} {edge} {edge} {width-edge} {period})
vph2_0 ph2_source_0 0 pulse(0 {vdd} {4*slice-origin} {edge} {edge} {width-edge} {period})
vph2_1 ph2_source_1 0 pulse(0 {vdd} {5*slice-origin} {edge} {edge} {width-edge} {period})
vph2_2 ph2_source_2 0 pulse(0 {vdd} {6*slice-origin} {edge} {edge} {width-edge} {period})
vph2_3 ph2_source_3 0 pulse(0 {vdd} {7*slice-origin} {edge} {edge} {width-edge} {period})
vph2_4 ph2_source_4 0 pulse(0 {vdd} {0*slice-origin} {edge} {edge} {width-edge} {period})
vph2_5 ph2_source_5 0 pulse(0 {vdd} {1*slice-origin} {edge} {edge} {width-edge} {period})
vph2_6 ph2_source_6 0 pulse(0 {vdd} {2*slice-origin} {edge} {edge} {width-edge} {period})
vph2_7 ph2_source_7 0 pulse(0 {vdd} {3*slice-origin} {edge} {edge} {width-edge} {period})
rph1_0 ph1_source_0 ph1_0 50
rph1_1 ph1_source_1 ph1_1 50
rph1_2 ph1_source_2 ph1_2 50
rph1_3 ph1_source_3 ph1_3 50
rph1_4 ph1_source_4 ph1_4 50
rph1_5 ph1_source_5 ph1_5 50
rph1_6 ph1_source_6 ph1_6 50
rph1_7 ph1_source_7 ph1_7 50
rph2_0 ph2_source_0 ph2_0 50
rph2_1 ph2_source_1 ph2_1 50
rph2_2 ph2_source_2 ph2_2 50
rph2_3 ph2_source_3 ph2_3 50
rph2_4 ph2_source_4 ph2_4 50
rph2_5 ph2_source_5 ph2_5 50
rph2_6 ph2_source_6 ph2_6 50
rph2_7 ph2_source_7 ph2_7 50
