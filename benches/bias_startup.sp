bias start-up from a supply ramp and from the zero-current state
.param ramp_us=1 held=0
.csparam ramp_us={ramp_us}

* supply ramp, flat at vdd when held, and its dc value for the reference operating point
vsup vdd 0 dc {vdd} pwl(0 {held*vdd} {ramp_us*1u} {vdd})
vmeter vdd vddb 0
xbias vbp vbn vddb 0 suipa_bias

* two op-amps as load
vcmi cmis 0 0.3
rcmi cmis cmi 50
xamp1 cmi cmi out1 vbp vbn vdd 0 suipa_opamp
xamp2 cmi cmi out2 vbp vbn vdd 0 suipa_opamp
xload1 out1 0 cap_cmim w=16.3u l=16.3u
xload2 out2 0 cap_cmim w=16.3u l=16.3u

.nodeset v(vbp)={vdd-0.62} v(xbias.core)=0.5

* zero-current state of the core and the start-up node
* A ramp from 0 V lets the core start by itself through its own capacitances, which hides a dead
* start-up branch. The held case therefore solves its initial point with the supply up and these
* nodes forced, and releases them at the start of the transient.
.ic v(vbp)={held*vdd} v(xbias.core)=0 v(xbias.source)=0 v(vbn)=0 v(xbias.low)=0 v(xbias.kick)=0

.control
save vmeter#branch
op
let bias_ref = vmeter#branch
let bias_ref_ua = bias_ref * 1e6
echo "bias_ref_ua = $&bias_ref_ua"
set bias_ref = "$&bias_ref"
let ramp_length = ramp_us * 1e-6
set ramp_length = "$&ramp_length"

set started = 1
set start_worst = 0
set startup_worst = 0
foreach held 0 1
  alterparam held = $held
  reset
  save vmeter#branch @n.xbias.xms1.nsg13_lv_pmos[ids] @n.xbias.xms3.nsg13_lv_nmos[ids]
  if $held eq 0
    set bias_name = ramp_bias_ua
    set start_name = ramp_start_us
    let ramp_end = $ramp_length
  else
    set bias_name = held_bias_ua
    set start_name = held_start_us
    let ramp_end = 0
  end
  let stop = ramp_end + 10e-6
  let window = stop - 1e-6
  set ramp_end = "$&ramp_end"
  set stop = "$&stop"
  set window = "$&window"
  if $held eq 0
    tran 2n $stop 0 20n uic
  else
    tran 2n $stop 0 20n
  end

  * final current and start-up branch current
  let current = vmeter#branch
  let final = -1
  meas tran final avg current from=$window to=$stop
  meas tran pull_up avg @n.xbias.xms1.nsg13_lv_pmos[ids] from=$window to=$stop
  meas tran kick avg @n.xbias.xms3.nsg13_lv_nmos[ids] from=$window to=$stop
  let settled = abs(pull_up) + abs(kick)
  let bias_ua = final * 1e6
  echo "$bias_name = $&bias_ua"

  * last time outside 5 % of the final current
  let outside = abs(current / final - 1) gt 0.05
  let after = time gt $ramp_end
  let last = vecmax(time * outside * after)
  let start = last - $ramp_end
  if start lt 0
    let start = 0
  end

  * judged against the reference, since a core that never starts is steady too
  if final gt 0 and abs(final / $bias_ref - 1) lt 0.1
    let start_case_us = start * 1e6
    echo "$start_name = $&start_case_us"
    let start_worst = max($start_worst, start_case_us)
    set start_worst = "$&start_worst"
    let startup_case = 100 * settled / final
    let startup_worst = max($startup_worst, startup_case)
    set startup_worst = "$&startup_worst"
  else
    echo "no start with $start_name: final current is not the reference operating point"
    set started = 0
  end
end

if $started eq 1
  echo "start_us = $start_worst"
  echo "startup_pct = $startup_worst"
end
.endc
.end
