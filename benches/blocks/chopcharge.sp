Charge that the OTA's chopper puts on sum and vref at each chop edge
* Sum is loaded as between transfers in the oscillator, where no Cs is on it. The loop holds sum
* at its virtual ground, so every charge that reaches sum ends on Ci. A known 2 fC calibrates the
* step of v(sum) - v(vint) at each supply. A positive charge pushes vint down, as a v_final above
* vref would. The loop cancels the net charge of a period with two transfers, so the mean v_final
* moves by -q_net / (2 Cs) with Cs = 198 fF. The net charge pumped into vref moves it by
* q f R, taken at 8 MHz and the 108 kOhm tap resistance of tt.

.include circuits/cedro_integrator.sp

vsupply vdd 0 {vdd}
xbias vdd 0 pbias cedro_bias
xvref vdd 0 vref vlow cedro_vref
xthreshold vdd 0 vint 0 vth cedro_threshold
xintegrator vdd 0 vref_ota sum vint hold chop pbias cedro_integrator

* VREF CHARGE METER
* The simulator integrates the current on 1 pF, which is more exact than integ on the output.
* 1 GOhm keeps the meter near 0 V against gate leakage.
vamref vref vref_ota 0
fqref 0 qref vamref 1
cqref qref 0 1p
rqref qref 0 1e9

* WIRE LOADS
cwsum sum 0 8f
cwvint vint 0 6f

* HOLD
vhold hold 0 pwl(0 {vdd} 0.3u {vdd} 0.302u 0)

* CHOP EDGES
* the logic's last two inverters, so the edges are real ones
vchopin chopin 0 pwl(0 0 0.8u 0 0.8002u {vdd} 1.0u {vdd} 1.0002u 0 1.2u 0 1.2002u {vdd} 1.4u {vdd} 1.4002u 0)
xinv1n chop_n chopin 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv1p chop_n chopin vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv2n chop chop_n 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv2p chop chop_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
cwchop chop 0 3f

* CALIBRATION
ical 0 sum pwl(0 0 0.6u 0 0.6001u 2u 0.6010u 2u 0.6011u 0)

.tran 0.02n 1.6u
.control
set num_threads=1
foreach tag 162 180 198
  if $tag = 162
    alterparam vdd = 1.62
  end
  if $tag = 180
    alterparam vdd = 1.8
  end
  if $tag = 198
    alterparam vdd = 1.98
  end
  reset
  run
  let d = v(sum) - v(vint)
  * step from 2 ns before to 150 ns after each edge, less the drift of the 100 ns before it
  meas tran ca0 find d at=0.498u
  meas tran ca1 find d at=0.598u
  meas tran ca2 find d at=0.750u
  let cal = ca2 - ca1 - 1.52*(ca1 - ca0)
  meas tran r0 find d at=0.698u
  meas tran r1 find d at=0.798u
  meas tran r2 find d at=0.950u
  meas tran f0 find d at=0.898u
  meas tran f1 find d at=0.998u
  meas tran f2 find d at=1.150u
  meas tran s0 find d at=1.098u
  meas tran s1 find d at=1.198u
  meas tran s2 find d at=1.350u
  meas tran g0 find d at=1.298u
  meas tran g1 find d at=1.398u
  meas tran g2 find d at=1.550u
  let step_r = ((r2 - r1 - 1.52*(r1 - r0)) + (s2 - s1 - 1.52*(s1 - s0)))/2
  let step_f = ((f2 - f1 - 1.52*(f1 - f0)) + (g2 - g1 - 1.52*(g1 - g0)))/2
  let q_rise_fc = 2*step_r/cal
  let q_fall_fc = 2*step_f/cal
  let q_net_fc = q_rise_fc + q_fall_fc
  let vfinal_shift_mv = -q_net_fc/(2*0.198)
  meas tran m0 find v(qref) at=0.798u
  meas tran m1 find v(qref) at=0.950u
  meas tran m2 find v(qref) at=0.998u
  meas tran m3 find v(qref) at=1.150u
  meas tran m4 find v(qref) at=1.198u
  meas tran m5 find v(qref) at=1.350u
  meas tran m6 find v(qref) at=1.398u
  meas tran m7 find v(qref) at=1.550u
  let q_vref_rise_fc = -1000*((m1 - m0) + (m5 - m4))/2
  let q_vref_fall_fc = -1000*((m3 - m2) + (m7 - m6))/2
  let q_vref_net_fc = q_vref_rise_fc + q_vref_fall_fc
  let vref_shift_mv = q_vref_net_fc*1e-15*8e6*108e3*1e3
  let ci_ff = 2/cal
  meas tran vint_v find v(vint) at=0.798u
  meas tran sum_v find v(sum) at=0.798u
  meas tran vref_v find v(vref) at=0.798u
  let sum_vref_mv = 1000*(sum_v - vref_v)
  let q_rise_fc_$tag = q_rise_fc
  let q_fall_fc_$tag = q_fall_fc
  let q_net_fc_$tag = q_net_fc
  let vfinal_shift_mv_$tag = vfinal_shift_mv
  let ci_ff_$tag = ci_ff
  let vint_v_$tag = vint_v
  let q_vref_rise_fc_$tag = q_vref_rise_fc
  let q_vref_fall_fc_$tag = q_vref_fall_fc
  let q_vref_net_fc_$tag = q_vref_net_fc
  let vref_shift_mv_$tag = vref_shift_mv
  let sum_vref_mv_$tag = sum_vref_mv
  print q_rise_fc_$tag q_fall_fc_$tag q_net_fc_$tag vfinal_shift_mv_$tag ci_ff_$tag vint_v_$tag sum_vref_mv_$tag
  print q_vref_rise_fc_$tag q_vref_fall_fc_$tag q_vref_net_fc_$tag vref_shift_mv_$tag
  * each run makes a new plot, so the figures are carried as variables
  set qr_$tag = "$&q_rise_fc"
  set qf_$tag = "$&q_fall_fc"
  set qn_$tag = "$&q_net_fc"
  set vf_$tag = "$&vfinal_shift_mv"
  set vr_$tag = "$&vref_shift_mv"
end

* CHANGE FROM 1.62 TO 1.98 V
let q_rise_move_fc = $qr_198 - $qr_162
let q_fall_move_fc = $qf_198 - $qf_162
let q_net_move_fc = $qn_198 - $qn_162
let vfinal_move_mv = $vf_198 - $vf_162
let vref_move_mv = $vr_198 - $vr_162
print q_rise_move_fc q_fall_move_fc q_net_move_fc vfinal_move_mv vref_move_mv
.endc
.end
