comparator input offset by binary search

.param difference=0
vsupply vdd 0 {vdd}

* one strobe a run
vphase phase_source 0 pulse({vdd} 0 8.7n 100p 100p 11.15n 20n)
rphase phase_source ph 50

vinput_p inp_source 0 {0.6 + difference / 2}
vinput_m inm_source 0 {0.6 - difference / 2}
rinput_p inp_source inp 50
rinput_m inm_source inm 50

xcomparator inp inm ph q qb vdd 0 suipa_comparator

vreference_p vrefp_source 0 1.0
vreference_n vrefn_source 0 0.2
rreference_p vrefp_source vrefp 20
rreference_n vrefn_source vrefn 20
xdac q qb vrefp vrefn dac vdd 0 suipa_dac
xload dac 0 cap_cmim w=12.5u l=12.5u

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
  tran 10p 11n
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
