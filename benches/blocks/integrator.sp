Integrator charge transfer and hold
.include circuits/cedro_integrator.sp

vsupply vdd 0 {vdd}
xbias vdd 0 pbias cedro_bias
xvref vdd 0 vref vlow cedro_vref
xthreshold vdd 0 vint 0 vth cedro_threshold
xintegrator vdd 0 vref sum vint hold chop pbias cedro_integrator

* STIMULUS
* hold until 1 us, then a +200 mV sample at 1.2 us and a -200 mV sample at 1.4 us through Cs
vhold hold 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
vchop chop 0 pwl(0 0 1.3u 0 1.301u {vdd} 1.5u {vdd} 1.501u 0)
vsample far 0 pwl(0 0 1.2u 0 1.201u 0.2 1.4u 0.2 1.401u 0)
rswitch far plate 5k
xcs plate sum sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8

.tran 0.1n 1.7u
.control
set num_threads=1
run
meas tran vint_held find v(vint) at=0.99u
meas tran vref_held find v(vref) at=0.99u
let hold_error_mv = 1000*(vint_held - vref_held)
meas tran v0 find v(vint) at=1.2u
meas tran v20 find v(vint) at=1.22u
meas tran v40 find v(vint) at=1.24u
meas tran vend find v(vint) at=1.29u
meas tran w0 find v(vint) at=1.4u
meas tran w20 find v(vint) at=1.42u
meas tran w40 find v(vint) at=1.44u
meas tran wend find v(vint) at=1.49u
let step_mv = 1000*(vend - v0)
let settle20_pct = 100*(v20 - v0)/(vend - v0)
let settle40_pct = 100*(v40 - v0)/(vend - v0)
let back_settle20_pct = 100*(w20 - w0)/(wend - w0)
let back_settle40_pct = 100*(w40 - w0)/(wend - w0)
meas tran x0 find v(vint) at=1.299u
meas tran x1 find v(vint) at=1.36u
meas tran y0 find v(vint) at=1.499u
meas tran y1 find v(vint) at=1.56u
let chop_rise_mv = 1000*(x1 - x0)
let chop_fall_mv = 1000*(y1 - y0)
print hold_error_mv step_mv settle20_pct settle40_pct back_settle20_pct back_settle40_pct chop_rise_mv chop_fall_mv

* INPUT ERROR THROUGH A TRANSFER
* sum - vref after each chop edge, with Cs on sum through rswitch as in a transfer. In the oscillator
* a transfer opens about 0.5 ns after the chop edge and ends 30 to 45 ns after it, when the new ramp
* passes 0.2 vdd, and the probe reads sum - vref there. The settled value, 98 ns after the edge,
* is the chop state's offset and the OTA's finite gain at that vint. The residue is what the OTA
* has not settled at 30 and 45 ns. vint sits about 0.1 V below vref at the rising edge and at vref
* at the falling one.
meas tran s_rise_pre find v(sum) at=1.299u
meas tran r_rise_pre find v(vref) at=1.299u
meas tran s_rise30 find v(sum) at=1.33u
meas tran r_rise30 find v(vref) at=1.33u
meas tran s_rise45 find v(sum) at=1.345u
meas tran r_rise45 find v(vref) at=1.345u
meas tran s_rise_end find v(sum) at=1.398u
meas tran r_rise_end find v(vref) at=1.398u
meas tran s_fall_pre find v(sum) at=1.499u
meas tran r_fall_pre find v(vref) at=1.499u
meas tran s_fall30 find v(sum) at=1.53u
meas tran r_fall30 find v(vref) at=1.53u
meas tran s_fall45 find v(sum) at=1.545u
meas tran r_fall45 find v(vref) at=1.545u
meas tran s_fall_end find v(sum) at=1.698u
meas tran r_fall_end find v(vref) at=1.698u
meas tran vint_rise_end find v(vint) at=1.398u
meas tran vint_fall_end find v(vint) at=1.698u
let sum_err_chop0_mv = 1000*(s_rise_pre - r_rise_pre)
let sum_err_chop1_mv = 1000*(s_rise_end - r_rise_end)
let sum_err_chop0_back_mv = 1000*(s_fall_end - r_fall_end)
let rise_residue30_mv = 1000*(s_rise30 - r_rise30) - sum_err_chop1_mv
let rise_residue45_mv = 1000*(s_rise45 - r_rise45) - sum_err_chop1_mv
let fall_residue30_mv = 1000*(s_fall30 - r_fall30) - sum_err_chop0_back_mv
let fall_residue45_mv = 1000*(s_fall45 - r_fall45) - sum_err_chop0_back_mv
let sum_err_mean_mv = (sum_err_chop1_mv + sum_err_chop0_back_mv)/2
let vint_rise = vint_rise_end
let vint_fall = vint_fall_end
print sum_err_chop0_mv sum_err_chop1_mv sum_err_chop0_back_mv sum_err_mean_mv vint_rise vint_fall
print rise_residue30_mv rise_residue45_mv fall_residue30_mv fall_residue45_mv
.endc
.end
