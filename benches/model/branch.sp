packet switch delay of one branch of each integrator, and the sampled capacitors of this sample
.include ../../cells/suipa_branch1.sp
.include ../../cells/suipa_branch2.sp

vsupply vdd 0 {vdd}
.include ../stimulus.inc

* first integrator, left plate from vin at an end of its range to the other reference
vhigh_source high_s 0 0.96
rhigh high_s high 100
vvg_high vg_high_s 0 0.3
rvg_high vg_high_s vg_high 50
xhigh high vrefn vcm vcm vcmi vg_high ph1_0 ph2_0 vdd 0 suipa_branch1
vlow_source low_s 0 0.24
rlow low_s low 100
vvg_low vg_low_s 0 0.3
rvg_low vg_low_s vg_low 50
xlow low vrefp vcm vcm vcmi vg_low ph1_0 ph2_0 vdd 0 suipa_branch1

* second integrator, ci2 from x1 at an end of its range to vcm and one ci3 half to the other reference
vx1_high_source x1_high_s 0 0.81
rx1_high x1_high_s x1_high 50
vvg2_high vg2_high_s 0 0.3
rvg2_high vg2_high_s vg2_high 50
xstate_high x1_high vrefn vcm vrefp vrefn vcmi vg2_high ph1_0 ph2_0 vdd 0 suipa_branch2
vx1_low_source x1_low_s 0 0.39
rx1_low x1_low_s x1_low 50
vvg2_low vg2_low_s 0 0.3
rvg2_low vg2_low_s vg2_low 50
xstate_low x1_low vrefp vcm vrefp vrefn vcmi vg2_low ph1_0 ph2_0 vdd 0 suipa_branch2

* capacitors of the cells, one instance for each mismatch draw
vci1_0 ci1_0 0 dc 0 ac 1
xci1_0 ci1_0 0 cap_cmim w=11.49u l=11.49u
vci1_1 ci1_1 0 dc 0 ac 1
xci1_1 ci1_1 0 cap_cmim w=11.49u l=11.49u
vci1_2 ci1_2 0 dc 0 ac 1
xci1_2 ci1_2 0 cap_cmim w=11.49u l=11.49u
vci1_3 ci1_3 0 dc 0 ac 1
xci1_3 ci1_3 0 cap_cmim w=11.49u l=11.49u
vci1_4 ci1_4 0 dc 0 ac 1
xci1_4 ci1_4 0 cap_cmim w=11.49u l=11.49u
vci1_5 ci1_5 0 dc 0 ac 1
xci1_5 ci1_5 0 cap_cmim w=11.49u l=11.49u
vci1_6 ci1_6 0 dc 0 ac 1
xci1_6 ci1_6 0 cap_cmim w=11.49u l=11.49u
vci1_7 ci1_7 0 dc 0 ac 1
xci1_7 ci1_7 0 cap_cmim w=11.49u l=11.49u
vcf1 cf1 0 dc 0 ac 1
xcf1 cf1 0 cap_cmim w=32.61u l=32.61u
vcg1 cg1 0 dc 0 ac 1
xcg1 cg1 0 cap_cmim w=1.95u l=1.95u
vci2 ci2 0 dc 0 ac 1
xci2 ci2 0 cap_cmim w=8.11u l=8.11u
vci3 ci3 0 dc 0 ac 1
xci3_upper ci3 0 cap_cmim w=3.82u l=3.82u
xci3_lower ci3 0 cap_cmim w=3.82u l=3.82u
vcf2 cf2 0 dc 0 ac 1
xcf2 cf2 0 cap_cmim w=17.27u l=17.27u

.control
save v(ph2_source_0) v(xhigh.left) v(xlow.left) v(xstate_high.left) v(xstate_high.upper) v(xstate_low.left) v(xstate_low.lower) i(vci1_0) i(vci1_1) i(vci1_2) i(vci1_3) i(vci1_4) i(vci1_5) i(vci1_6) i(vci1_7) i(vcf1) i(vcg1) i(vci2) i(vci3) i(vcf2)

* capacitance from the current at 1 MHz
ac lin 1 1meg 1meg
foreach name ci1_0 ci1_1 ci1_2 ci1_3 ci1_4 ci1_5 ci1_6 ci1_7 cf1 cg1 ci2 ci3 cf2
  let farad = -imag(i(v$name)) / (2 * pi * 1e6)
  let femto = farad * 1e15
  echo capacitance_$name = $&femto
end

* plates over the ph2 edge of the second cycle
tran 20p 32n
wrdata branch_plates.txt v(ph2_source_0) v(xhigh.left) v(xlow.left) v(xstate_high.left) v(xstate_high.upper) v(xstate_low.left) v(xstate_low.lower)
.endc
.end
