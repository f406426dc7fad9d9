op-amp open-loop gain, supply rejection, offset and current
vsup vdd 0 dc {vdd} ac 0
vmeter vdd vddb 0
xbias vbp vbn vddb 0 suipa_bias

vcmi cmis 0 0.3
rcmi cmis inp 50
xamp inp inm out vbp vbn vdd 0 suipa_opamp

* first-integrator load: cf1 in series with four 200 ff branches, and 0.4 pf of next-stage sampling and wire
xcf out ground cap_cmim w=32.65u l=32.65u
xci1 ground 0 cap_cmim w=11.5u l=11.5u
xci2 ground 0 cap_cmim w=11.5u l=11.5u
xci3 ground 0 cap_cmim w=11.5u l=11.5u
xci4 ground 0 cap_cmim w=11.5u l=11.5u
rground ground inp 1g
xload out 0 cap_cmim w=16.3u l=16.3u

* dc loop holds the output at 0.6 v and opens above a microhertz
vshift out shifted 0.3
rloop shifted inm 1meg
vtest test 0 dc 0 ac 0
ctest test inm 1

.control
save out inm inp vsup#branch vmeter#branch
op
let out_v = v(out)
let offset_mv = (v(inm) - v(inp)) * 1000
echo "out_v = $&out_v"
echo "offset_mv = $&offset_mv"

alter vtest acmag=1
ac dec 20 10 10g
let gain = vdb(out) - vdb(inm)
let low = -1
meas ac low find gain at=100
if low gt 0
  let gain_db = low
  echo "gain_db = $&gain_db"
end
let high = -1
meas ac high find gain at=1e6
set high = "$&high"
alter vtest acmag=0
alter vsup acmag=1
ac dec 20 10 10g
let supply = vdb(out)
let coupled = 1000
meas ac coupled find supply at=1e6
if $high gt 0
  if coupled lt 1000
    let psrr_db = $high - coupled
    echo "psrr_db = $&psrr_db"
  end
end

tran 0.1n 60n
let total = -vsup#branch
let supply = -1
meas tran supply avg total from=20n to=60n
let reference = -1
meas tran reference avg vmeter#branch from=20n to=60n
if supply gt 0
  let idd_ma = (supply - reference) * 1000
  let bias_ua = reference * 1e6
  echo "idd_ma = $&idd_ma"
  echo "bias_ua = $&bias_ua"
end
.endc
.end
