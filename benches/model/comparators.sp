eight comparator offsets of one mismatch sample by binary search of the strobed decision

.param difference0=0 difference1=0 difference2=0 difference3=0 difference4=0 difference5=0 difference6=0 difference7=0
vsupply vdd 0 {vdd}
.include ../stimulus.inc

* every comparator strobes on the first fall of ph1_0 and has its own input pair and dacs
vinput_p0 inp_source0 0 {0.6 + difference0 / 2}
vinput_m0 inm_source0 0 {0.6 - difference0 / 2}
rinput_p0 inp_source0 inp0 50
rinput_m0 inm_source0 inm0 50
xcomparator0 inp0 inm0 ph1_0 q0 qb0 vdd 0 suipa_comparator
xdac1_0 q0 qb0 vrefp vrefn dac1_0 vdd 0 suipa_dac
xdac2_0 q0 qb0 vrefp vrefn dac2_0 vdd 0 suipa_dac
xload1_0 dac1_0 0 cap_cmim w=11.5u l=11.5u
xload2_0 dac2_0 0 cap_cmim w=5.4u l=5.4u

vinput_p1 inp_source1 0 {0.6 + difference1 / 2}
vinput_m1 inm_source1 0 {0.6 - difference1 / 2}
rinput_p1 inp_source1 inp1 50
rinput_m1 inm_source1 inm1 50
xcomparator1 inp1 inm1 ph1_0 q1 qb1 vdd 0 suipa_comparator
xdac1_1 q1 qb1 vrefp vrefn dac1_1 vdd 0 suipa_dac
xdac2_1 q1 qb1 vrefp vrefn dac2_1 vdd 0 suipa_dac
xload1_1 dac1_1 0 cap_cmim w=11.5u l=11.5u
xload2_1 dac2_1 0 cap_cmim w=5.4u l=5.4u

vinput_p2 inp_source2 0 {0.6 + difference2 / 2}
vinput_m2 inm_source2 0 {0.6 - difference2 / 2}
rinput_p2 inp_source2 inp2 50
rinput_m2 inm_source2 inm2 50
xcomparator2 inp2 inm2 ph1_0 q2 qb2 vdd 0 suipa_comparator
xdac1_2 q2 qb2 vrefp vrefn dac1_2 vdd 0 suipa_dac
xdac2_2 q2 qb2 vrefp vrefn dac2_2 vdd 0 suipa_dac
xload1_2 dac1_2 0 cap_cmim w=11.5u l=11.5u
xload2_2 dac2_2 0 cap_cmim w=5.4u l=5.4u

vinput_p3 inp_source3 0 {0.6 + difference3 / 2}
vinput_m3 inm_source3 0 {0.6 - difference3 / 2}
rinput_p3 inp_source3 inp3 50
rinput_m3 inm_source3 inm3 50
xcomparator3 inp3 inm3 ph1_0 q3 qb3 vdd 0 suipa_comparator
xdac1_3 q3 qb3 vrefp vrefn dac1_3 vdd 0 suipa_dac
xdac2_3 q3 qb3 vrefp vrefn dac2_3 vdd 0 suipa_dac
xload1_3 dac1_3 0 cap_cmim w=11.5u l=11.5u
xload2_3 dac2_3 0 cap_cmim w=5.4u l=5.4u

vinput_p4 inp_source4 0 {0.6 + difference4 / 2}
vinput_m4 inm_source4 0 {0.6 - difference4 / 2}
rinput_p4 inp_source4 inp4 50
rinput_m4 inm_source4 inm4 50
xcomparator4 inp4 inm4 ph1_0 q4 qb4 vdd 0 suipa_comparator
xdac1_4 q4 qb4 vrefp vrefn dac1_4 vdd 0 suipa_dac
xdac2_4 q4 qb4 vrefp vrefn dac2_4 vdd 0 suipa_dac
xload1_4 dac1_4 0 cap_cmim w=11.5u l=11.5u
xload2_4 dac2_4 0 cap_cmim w=5.4u l=5.4u

vinput_p5 inp_source5 0 {0.6 + difference5 / 2}
vinput_m5 inm_source5 0 {0.6 - difference5 / 2}
rinput_p5 inp_source5 inp5 50
rinput_m5 inm_source5 inm5 50
xcomparator5 inp5 inm5 ph1_0 q5 qb5 vdd 0 suipa_comparator
xdac1_5 q5 qb5 vrefp vrefn dac1_5 vdd 0 suipa_dac
xdac2_5 q5 qb5 vrefp vrefn dac2_5 vdd 0 suipa_dac
xload1_5 dac1_5 0 cap_cmim w=11.5u l=11.5u
xload2_5 dac2_5 0 cap_cmim w=5.4u l=5.4u

vinput_p6 inp_source6 0 {0.6 + difference6 / 2}
vinput_m6 inm_source6 0 {0.6 - difference6 / 2}
rinput_p6 inp_source6 inp6 50
rinput_m6 inm_source6 inm6 50
xcomparator6 inp6 inm6 ph1_0 q6 qb6 vdd 0 suipa_comparator
xdac1_6 q6 qb6 vrefp vrefn dac1_6 vdd 0 suipa_dac
xdac2_6 q6 qb6 vrefp vrefn dac2_6 vdd 0 suipa_dac
xload1_6 dac1_6 0 cap_cmim w=11.5u l=11.5u
xload2_6 dac2_6 0 cap_cmim w=5.4u l=5.4u

vinput_p7 inp_source7 0 {0.6 + difference7 / 2}
vinput_m7 inm_source7 0 {0.6 - difference7 / 2}
rinput_p7 inp_source7 inp7 50
rinput_m7 inm_source7 inm7 50
xcomparator7 inp7 inm7 ph1_0 q7 qb7 vdd 0 suipa_comparator
xdac1_7 q7 qb7 vrefp vrefn dac1_7 vdd 0 suipa_dac
xdac2_7 q7 qb7 vrefp vrefn dac2_7 vdd 0 suipa_dac
xload1_7 dac1_7 0 cap_cmim w=11.5u l=11.5u
xload2_7 dac2_7 0 cap_cmim w=5.4u l=5.4u

* latch start
* the operating point is taken with ph1_0 low, where a strobed latch has a metastable solution, so
* every latch starts from a decision of 1
.nodeset v(xcomparator0.set_n)=0 v(xcomparator0.reset_n)={vdd} v(q0)={vdd} v(qb0)=0
.nodeset v(xcomparator1.set_n)=0 v(xcomparator1.reset_n)={vdd} v(q1)={vdd} v(qb1)=0
.nodeset v(xcomparator2.set_n)=0 v(xcomparator2.reset_n)={vdd} v(q2)={vdd} v(qb2)=0
.nodeset v(xcomparator3.set_n)=0 v(xcomparator3.reset_n)={vdd} v(q3)={vdd} v(qb3)=0
.nodeset v(xcomparator4.set_n)=0 v(xcomparator4.reset_n)={vdd} v(q4)={vdd} v(qb4)=0
.nodeset v(xcomparator5.set_n)=0 v(xcomparator5.reset_n)={vdd} v(q5)={vdd} v(qb5)=0
.nodeset v(xcomparator6.set_n)=0 v(xcomparator6.reset_n)={vdd} v(q6)={vdd} v(qb6)=0
.nodeset v(xcomparator7.set_n)=0 v(xcomparator7.reset_n)={vdd} v(q7)={vdd} v(qb7)=0

.control
save v(vdd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)

* ten steps over +-20 mV, to 40 uV
let low = vector(8) * 0 - 0.02
let high = vector(8) * 0 + 0.02
let step = 0
while step < 10
  foreach k 0 1 2 3 4 5 6 7
    let middle = (low[$k] + high[$k]) / 2
    alterparam difference$k = $&middle
  end
  reset
  tran 50p 11.5n
  let last = length(v(vdd)) - 1
  let half = v(vdd)[last] / 2
  foreach k 0 1 2 3 4 5 6 7
    let middle = (low[$k] + high[$k]) / 2
    let level = v(q$k)[last]
    if level > half
      let high[$k] = middle
      echo decision_$k = 1
    else
      let low[$k] = middle
      echo decision_$k = 0
    end
  end
  destroy
  let step = step + 1
end
.endc
.end
