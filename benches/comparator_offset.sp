comparator input offset by binary search

.param difference=0
vsupply vdd 0 {vdd}
.include stimulus.inc

* one strobe a run, the first fall of ph1_0
vinput_p inp_source 0 {0.6 + difference / 2}
vinput_m inm_source 0 {0.6 - difference / 2}
rinput_p inp_source inp 50
rinput_m inm_source inm 50

xcomparator inp inm ph1_0 q qb vdd 0 suipa_comparator

* both path dacs as load
xdac1 q qb vrefp vrefn dac1 vdd 0 suipa_dac
xdac2 q qb vrefp vrefn dac2 vdd 0 suipa_dac
xload1 dac1 0 cap_cmim w=11.5u l=11.5u
xload2 dac2 0 cap_cmim w=5.4u l=5.4u

.control
save v(vdd) v(q)

* search over +-20 mV to 10 uV
let low = -0.02
let high = 0.02
let step = 0
while step < 12
  let middle = (low + high) / 2
  alterparam difference = $&middle
  reset
  tran 10p 12n
  let last = length(v(q)) - 1
  if v(q)[last] > v(vdd)[last] / 2
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end

* an offset at the edge of the range is no measurement
let offset_mv = (low + high) / 2 * 1e3
if abs(offset_mv) lt 19.9
  echo offset_mv = $&offset_mv
else
  echo "offset outside the search range"
end
.endc
.end
