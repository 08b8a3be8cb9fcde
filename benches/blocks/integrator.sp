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
.endc
.end
