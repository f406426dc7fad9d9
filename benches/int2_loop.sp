suipa int2 loop gain

.include ../cells/suipa_int1.sp
.include ../cells/suipa_int2.sp

* supply and levels
vsup vdd 0 {vdd}
vvcm vcms 0 0.6
rvcm vcms vcm 50
vvcmi vcmis 0 0.3
rvcmi vcmis vcmi 50
vrefp refps 0 1.0
rrefp refps vrefp 20
vrefn refns 0 0.2
rrefn refns vrefn 20
vin vins 0 0.6
rin vins vin 100
vrst rsts 0 0
rrst rsts rst 50

* static phases, set below
vph1_0 ph1s_0 0 0
rph1_0 ph1s_0 ph1_0 50
vph1_1 ph1s_1 0 0
rph1_1 ph1s_1 ph1_1 50
vph1_2 ph1s_2 0 0
rph1_2 ph1s_2 ph1_2 50
vph1_3 ph1s_3 0 0
rph1_3 ph1s_3 ph1_3 50
vph1_4 ph1s_4 0 0
rph1_4 ph1s_4 ph1_4 50
vph1_5 ph1s_5 0 0
rph1_5 ph1s_5 ph1_5 50
vph1_6 ph1s_6 0 0
rph1_6 ph1s_6 ph1_6 50
vph1_7 ph1s_7 0 0
rph1_7 ph1s_7 ph1_7 50
vph2_0 ph2s_0 0 0
rph2_0 ph2s_0 ph2_0 50
vph2_1 ph2s_1 0 0
rph2_1 ph2s_1 ph2_1 50
vph2_2 ph2s_2 0 0
rph2_2 ph2s_2 ph2_2 50
vph2_3 ph2s_3 0 0
rph2_3 ph2s_3 ph2_3 50
vph2_4 ph2s_4 0 0
rph2_4 ph2s_4 ph2_4 50
vph2_5 ph2s_5 0 0
rph2_5 ph2s_5 ph2_5 50
vph2_6 ph2s_6 0 0
rph2_6 ph2s_6 ph2_6 50
vph2_7 ph2s_7 0 0
rph2_7 ph2s_7 ph2_7 50

* modulator with this loop opened
xbias vbp vbn vdd 0 suipa_bias
xint1 vin x2 vcm vcmi rst dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 ph1_0 ph1_1 ph1_2 ph1_3 ph1_4 ph1_5 ph1_6 ph1_7 ph2_0 ph2_1 ph2_2 ph2_3 ph2_4 ph2_5 ph2_6 ph2_7 x1 x1 vbp vbn vdd 0 suipa_int1
xint2 x1 vcm vrefp vrefn vcmi rst dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 ph1_0 ph1_1 ph1_2 ph1_3 ph1_4 ph1_5 ph1_6 ph1_7 ph2_0 ph2_1 ph2_2 ph2_3 ph2_4 ph2_5 ph2_6 ph2_7 x2 fb2 vbp vbn vdd 0 suipa_int2
xcomp0 x2 vcm ph1_0 y0 yb0 vdd 0 suipa_comparator
xcomp1 x2 vcm ph1_1 y1 yb1 vdd 0 suipa_comparator
xcomp2 x2 vcm ph1_2 y2 yb2 vdd 0 suipa_comparator
xcomp3 x2 vcm ph1_3 y3 yb3 vdd 0 suipa_comparator
xcomp4 x2 vcm ph1_4 y4 yb4 vdd 0 suipa_comparator
xcomp5 x2 vcm ph1_5 y5 yb5 vdd 0 suipa_comparator
xcomp6 x2 vcm ph1_6 y6 yb6 vdd 0 suipa_comparator
xcomp7 x2 vcm ph1_7 y7 yb7 vdd 0 suipa_comparator
xdac0 y0 yb0 vrefp vrefn dac0 vdd 0 suipa_dac
xdac1 y1 yb1 vrefp vrefn dac1 vdd 0 suipa_dac
xdac2 y2 yb2 vrefp vrefn dac2 vdd 0 suipa_dac
xdac3 y3 yb3 vrefp vrefn dac3 vdd 0 suipa_dac
xdac4 y4 yb4 vrefp vrefn dac4 vdd 0 suipa_dac
xdac5 y5 yb5 vrefp vrefn dac5 vdd 0 suipa_dac
xdac6 y6 yb6 vrefp vrefn dac6 vdd 0 suipa_dac
xdac7 y7 yb7 vrefp vrefn dac7 vdd 0 suipa_dac
cy0 y0 0 5f
cy1 y1 0 5f
cy2 y2 0 5f
cy3 y3 0 5f
cy4 y4 0 5f
cy5 y5 0 5f
cy6 y6 0 5f
cy7 y7 0 5f

* tian probe, voltage and current injection
vprobe x2 fb2 dc 0 ac 1
iprobe 0 x2 dc 0 ac 0

.control
op
let supply = v(vdd)
set level = $&supply

* four branches on the virtual ground
alter vph2_0 dc=$level
alter vph1_0 dc=0
alter vph2_1 dc=$level
alter vph1_1 dc=0
alter vph2_2 dc=$level
alter vph1_2 dc=0
alter vph2_3 dc=$level
alter vph1_3 dc=0
alter vph2_4 dc=0
alter vph1_4 dc=$level
alter vph2_5 dc=0
alter vph1_5 dc=$level
alter vph2_6 dc=0
alter vph1_6 dc=$level
alter vph2_7 dc=0
alter vph1_7 dc=$level
alter vprobe ac=1
alter iprobe ac=0
ac dec 40 1meg 20g
let vinj = v(x2)
let iinj = i(vprobe)
alter vprobe ac=0
alter iprobe ac=1
ac dec 40 1meg 20g
let vinj = v(x2)
let iinj = i(vprobe)
let loopgain = -1/(1-1/(2*(ac1.iinj*vinj-ac1.vinj*iinj)+ac1.vinj+iinj))
let gain_db = db(loopgain)
let phase_deg = 180/pi*cph(loopgain)
meas ac ugf_four when gain_db=0 fall=1
meas ac phase_four find phase_deg at=ugf_four
let pm_four = 180 + phase_four

* three branches on
alter vph2_0 dc=$level
alter vph1_0 dc=0
alter vph2_1 dc=$level
alter vph1_1 dc=0
alter vph2_2 dc=$level
alter vph1_2 dc=0
alter vph2_3 dc=0
alter vph1_3 dc=$level
alter vph2_4 dc=0
alter vph1_4 dc=$level
alter vph2_5 dc=0
alter vph1_5 dc=$level
alter vph2_6 dc=0
alter vph1_6 dc=$level
alter vph2_7 dc=0
alter vph1_7 dc=$level
alter vprobe ac=1
alter iprobe ac=0
ac dec 40 1meg 20g
let vinj = v(x2)
let iinj = i(vprobe)
alter vprobe ac=0
alter iprobe ac=1
ac dec 40 1meg 20g
let vinj = v(x2)
let iinj = i(vprobe)
let loopgain = -1/(1-1/(2*(ac3.iinj*vinj-ac3.vinj*iinj)+ac3.vinj+iinj))
let gain_db = db(loopgain)
let phase_deg = 180/pi*cph(loopgain)
meas ac ugf_three when gain_db=0 fall=1
meas ac phase_three find phase_deg at=ugf_three
let pm_three = 180 + phase_three

* reset, three branches on
alter vrst dc=$level
alter vprobe ac=1
alter iprobe ac=0
ac dec 40 1meg 20g
let vinj = v(x2)
let iinj = i(vprobe)
alter vprobe ac=0
alter iprobe ac=1
ac dec 40 1meg 20g
let vinj = v(x2)
let iinj = i(vprobe)
let loopgain = -1/(1-1/(2*(ac5.iinj*vinj-ac5.vinj*iinj)+ac5.vinj+iinj))
let gain_db = db(loopgain)
let phase_deg = 180/pi*cph(loopgain)
meas ac ugf_reset when gain_db=0 fall=1
meas ac phase_reset find phase_deg at=ugf_reset
let pm_reset = 180 + phase_reset

let ugf_mhz = ac2.ugf_four/1e6
let ugf_three_mhz = ac4.ugf_three/1e6
let ugf_reset_mhz = ac6.ugf_reset/1e6
let pm_deg = ac4.pm_three
let pm_four_deg = ac2.pm_four
let pm_reset_deg = ac6.pm_reset
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"
echo "pm_four_deg = $&pm_four_deg"
echo "ugf_three_mhz = $&ugf_three_mhz"
echo "pm_reset_deg = $&pm_reset_deg"
echo "ugf_reset_mhz = $&ugf_reset_mhz"
.endc

.end
