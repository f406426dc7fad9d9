bias start-up from a supply ramp
.param ramp_us=1
.csparam ramp_us={ramp_us}

* supply ramp, and its dc value for the reference operating point
vsup vdd 0 dc {vdd} pwl(0 0 {ramp_us*1u} {vdd})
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

.control
save vmeter#branch @n.xbias.xms1.nsg13_lv_pmos[ids] @n.xbias.xms3.nsg13_lv_nmos[ids]
op
let bias_ref = vmeter#branch
let bias_ref_ua = bias_ref * 1e6
echo "bias_ref_ua = $&bias_ref_ua"

let ramp_end = ramp_us * 1e-6
let stop = ramp_end + 10e-6
let window = stop - 1e-6
set ramp_end = "$&ramp_end"
set stop = "$&stop"
set window = "$&window"
set bias_ref = "$&bias_ref"
tran 2n $stop 0 20n uic
let current = vmeter#branch
let final = -1
meas tran final avg current from=$window to=$stop
let settled = -1
let branch = @n.xbias.xms1.nsg13_lv_pmos[ids] + @n.xbias.xms3.nsg13_lv_nmos[ids]
meas tran settled avg branch from=$window to=$stop
let bias_ua = final * 1e6
echo "bias_ua = $&bias_ua"

* last time outside 5 % of the final current
let outside = abs(current / final - 1) gt 0.05
let after = time gt $ramp_end
let last = vecmax(time * outside * after)
let start = last - $ramp_end
if start lt 0
  let start = 0
end
if final gt 0
  if abs(final / $bias_ref - 1) lt 0.1
    let start_us = start * 1e6
    echo "start_us = $&start_us"
  else
    echo "no start: final current is not the reference operating point"
  end
  if settled ge 0
    let startup_ua = settled * 1e6
    let startup_pct = 100 * settled / final
    echo "startup_ua = $&startup_ua"
    echo "startup_pct = $&startup_pct"
  end
end
.endc
.end
