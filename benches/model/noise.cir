* CMP1 AND RAMP NOISE
* cmp1 of the drawn core held balanced at its trip point by a slow loop from its output to vth,
* as in the phase noise bench, and the ramp's own noise at capa.
vsupply vdd 0 {supply}
xbias vdd 0 pbias cedro_bias
vsum sum 0 {0.4*supply}
xcore vdd 0 pbias inn sum 0 vdd vdd 0 vdd 0 0 0 out ramp cedro_core
vcm xcore.capa 0 dc {0.38*supply} ac 1
rfeedback out inn 1g
cfeedback inn 0 1
xwindow vdd 0 ramp vlow window pbias cedro_window
vlow vlow 0 {0.2*supply}
cout_load out 0 8f
vramp ramp_supply 0 dc {supply} ac 1
xramp ramp_supply 0 0 vdd capa capb cedro_ramp

.control
set num_threads=1
op
noise v(out) vcm dec 20 1k 10g
setplot noise1
set wr_singlescale
wrdata cmp_noise.data inoise_spectrum onoise_spectrum
unset wr_singlescale
noise v(capa) vramp dec 20 1k 10g
let total = onoise_total
set ramp_total = "$&total"
echo "$ramp_total" > noise_total.data
.endc
