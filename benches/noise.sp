CEDRO phase noise estimate from .noise of cmp1, the timing resistor and the threshold network
.options sparse
.include circuits/cedro_cmp.sp
.include circuits/cedro_ramp.sp

* CMP1 AT ITS TRIP POINT
* A 1 GOhm and 1 F low-pass from the output to inn holds the comparator
* balanced at DC and leaves it open loop above a few nHz.
vsupply vdd 0 {vdd}
xbias vdd 0 pbias cedro_bias
vcm inp 0 dc {0.38*vdd} ac 1
xcmp vdd 0 inp inn out pbias cedro_cmp
rfeedback out inn 1g
cfeedback inn 0 1

* TIMING NODE
vramp ramp_supply 0 dc {vdd} ac 1
xramp ramp_supply 0 0 vdd capa capb cedro_ramp

* THRESHOLD NODE
vint vint 0 dc {0.35*vdd} ac 1
xthreshold vdd 0 vint 0 vth cedro_threshold

.control
set num_threads=1
op
let supply_level = v(vdd)
set supply = "$&supply_level"

ac lin 1 100k 100k
let gain = mag(v(out))
set cmp_gain = "$&gain"

noise v(out) vcm dec 20 1k 10g
let total = onoise_total
set cmp_out = "$&total"

noise v(capa) vramp dec 20 1k 10g
let total = onoise_total
set ramp_total = "$&total"

noise v(vth) vint dec 20 1k 10g
let total = onoise_total
set threshold_total = "$&total"

* PHASE NOISE
* Each crossing sees the three voltage noises at the ramp's slope near
* vref, (vdd - vref)/tau with tau = 1/(2 f0 ln(1/0.6)), and a period
* holds two independent crossings.
let frequency = 8e6
let tau = 1/(2*frequency*ln(1/0.6))
let slope = 0.6*$supply/tau
let cmp_noise = $cmp_out/$cmp_gain
let sigma_v = sqrt(cmp_noise^2 + $ramp_total^2 + $threshold_total^2)
let sigma_t = sqrt(2)*sigma_v/slope
let pn = 10*log10(frequency^3*sigma_t^2/1e12)
let cmp_uv = 1e6*cmp_noise
let ramp_uv = 1e6*$ramp_total
let threshold_uv = 1e6*$threshold_total
let jitter_ps = 1e12*sigma_t
echo "cmp_noise_uv = $&cmp_uv"
echo "ramp_noise_uv = $&ramp_uv"
echo "threshold_noise_uv = $&threshold_uv"
echo "period_jitter_ps = $&jitter_ps"
echo "pn_1mhz_dbc = $&pn"
.endc
.end
