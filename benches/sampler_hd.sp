sampler_hd: vin network of one first-integrator branch sampling a 1 MHz, -6 dBFS sine
.include ../cells/suipa_branch1.sp

vsupply vdd 0 {vdd}

* levels and phase pairs; the branch takes path 0's and sits at vrefn
.include stimulus.inc
vg_source vg_s 0 0.3
rg vg_s vg 50

* input, one period over 50 samples
vin_source vin_s 0 sin(0.6 0.2 1meg)
rin vin_s vin 100

xbranch vin vrefn vcm vcm vcmi vg ph1_0 ph2_0 vdd 0 suipa_branch1

* time constant of the same switch at three input levels
vstep_low low 0 pwl(0 0.24 5n 0.24 5.001n 0.25)
vstep_mid mid 0 pwl(0 0.6 5n 0.6 5.001n 0.61)
vstep_high high 0 pwl(0 0.96 5n 0.96 5.001n 0.97)
xs_low low out_low ph1_0 vdd 0 suipa_bootswitch
xs_mid mid out_mid ph1_0 vdd 0 suipa_bootswitch
xs_high high out_high ph1_0 vdd 0 suipa_bootswitch
xc_low out_low 0 cap_cmim w=11.49u l=11.49u
xc_mid out_mid 0 cap_cmim w=11.49u l=11.49u
xc_high out_high 0 cap_cmim w=11.49u l=11.49u
xw_low out_low 0 cparasitic c=6f
xw_mid out_mid 0 cparasitic c=6f
xw_high out_high 0 cparasitic c=6f

.save i(vg_source) v(out_low) v(out_mid) v(out_high)

* each packet is the integral of a current made of sharp switch spikes. At reltol 1e-4 the integration
* error alone reads as -67 dBc hd3 at ff_hot; the harmonics still fall by a few dB from 1e-6 to 1e-7,
* so the figures are upper bounds
.options reltol=1e-7

.control
tran 10p 1.03u

* charge that each sample delivers to the virtual ground in ph2, in volts on CI1
let samples = vector(50)
let k = 0
while k < 50
  let start = (k + 1) * 20n + 9.9n
  let stop = start + 10n
  meas tran packet integ i(vg_source) from=$&start to=$&stop
  let samples[k] = packet / 200f
  let k = k + 1
end

* harmonics of one coherent period
let n = vector(50)
let angle = 2 * pi * n / 50
let a1 = 2 * mean(samples * cos(angle))
let b1 = 2 * mean(samples * sin(angle))
let fundamental = sqrt(a1^2 + b1^2)
let power = 0
let h = 2
while h <= 5
  let ah = 2 * mean(samples * cos(h * angle))
  let bh = 2 * mean(samples * sin(h * angle))
  let amplitude = sqrt(ah^2 + bh^2)
  if h = 2
    let hd2 = 20 * log10(amplitude / fundamental)
  end
  if h = 3
    let hd3 = 20 * log10(amplitude / fundamental)
  end
  let power = power + amplitude^2
  let h = h + 1
end
let thd = 10 * log10(power / fundamental^2)
echo "sampled_amplitude_v = $&fundamental"
echo "hd2_dbc = $&hd2"
echo "hd3_dbc = $&hd3"
echo "sampler_thd_dbc = $&thd"

* 63 % of a 10 mV step
meas tran cross_low when v(out_low)=0.2463 cross=1 td=4.9n
meas tran cross_mid when v(out_mid)=0.6063 cross=1 td=4.9n
meas tran cross_high when v(out_high)=0.9663 cross=1 td=4.9n
let tau_low = (cross_low - 5n) / 1n
let tau_mid = (cross_mid - 5n) / 1n
let tau_high = (cross_high - 5n) / 1n
let tau_max = max(max(tau_low, tau_mid), tau_high)
let tau_spread = 1000 * (tau_max - min(min(tau_low, tau_mid), tau_high))
echo "vin_tau_ns = $&tau_max"
echo "vin_tau_spread_ps = $&tau_spread"
.endc
.end
