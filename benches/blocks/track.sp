cedro_sampler track switch at the sampling edge across the supply

.param tedge=200n

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vss vss 0 0
ibias pbias 0 5u
xmb pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vsum sum 0 {0.4*vdd}
r1 vdd vth 60k
r2 vth 0 40k
cth vth 0 1p
r3 vdd vlow 80k
r4 vlow 0 20k
cvl vlow 0 1p

* PHASES
* capa ramps from 10 ns, capb stays in reset and Cs_b tracks it
vrsta rsta 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
vrstb rstb 0 {vdd}
vsela sela 0 {vdd}
vselb selb 0 0
vtrb trb 0 {vdd}
vxa xa 0 0
vxb xb 0 0

* TRACK EDGE
* tra comes from a copy of the phase logic's output stage, so the edge has the real slew
vtra_n tra_n 0 pwl(0 0 {tedge} 0 {tedge+150p} {vdd})
xtra_buf_n tra tra_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xtra_buf_p tra tra_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xtra_delay_n tra_mid tra vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtra_delay_p tra_mid tra vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
ctra tra 0 4f

* CORE
xr vdd vss rsta rstb capa capb cedro_ramp
xm vdd vss capa capb sela selb mux cedro_mux
xs vdd vss capa capb sum tra trb xa xb cedro_sampler
xc vdd vss mux vth out pbias cedro_cmp
xw vdd vss mux vlow win pbias cedro_window
cwa capa 0 6f
cwb capb 0 6f
cwr mux 0 4f
cl1 out 0 10f
cl2 win 0 10f

.control
set num_threads=1
* One picosecond of lag is only 9 uV on capa, so the tolerances are tight.
option reltol=1e-5 vntol=1e-8 abstol=1e-14
save v(capa) v(xs.topa) v(tra)
let delay_ps = vector(3)
let lag_ps = vector(3)
let ramp_ns = vector(3)
let held_error_mv = vector(3)
let index = 0

foreach supply 1.62 1.8 1.98
  * RAMP TO 0.4 VDD
  alterparam vdd = $supply
  alterparam tedge = 200n
  reset
  tran 20p 100n 0 20p
  meas tran cross when v(capa)=0.4*$supply rise=1
  let ramp = (cross - 10.05n) * 1e9
  set ramp_value = "$&ramp"

  * SAMPLING EDGE AT THE CROSSING
  * The run is repeated with the edge at the crossing, so that every supply samples at 0.4 vdd.
  alterparam tedge = $&cross
  reset
  let stop = cross + 3n
  tran 2p $&stop 0 2p
  meas tran edge when v(tra)=0.5*$supply fall=1
  let before = edge - 300p
  let before_1ns = edge - 1.3n
  let after = edge + 2n
  meas tran capa_before find v(capa) at=$&before
  meas tran capa_before_1ns find v(capa) at=$&before_1ns
  meas tran topa_before find v(xs.topa) at=$&before
  meas tran capa_edge find v(capa) at=$&edge
  meas tran held find v(xs.topa) at=$&after
  let slope = (capa_before - capa_before_1ns) / 1n
  let lag = (capa_before - topa_before) / slope * 1e12
  let delay = (capa_edge - held) / slope * 1e12
  let step = (held - capa_edge) * 1e3
  set lag_value = "$&lag"
  set delay_value = "$&delay"
  set step_value = "$&step"
  setplot const
  let ramp_ns[index] = $ramp_value
  let lag_ps[index] = $lag_value
  let delay_ps[index] = $delay_value
  let held_error_mv[index] = $step_value
  let index = index + 1
  destroy all
end

* FIGURES
let edge_ps = delay_ps - lag_ps
let period = ramp_ns * 1e3 + delay_ps
let shift_pct = (period[1] / period - 1) * 100
let ramp_shift_pct = (ramp_ns[1] / ramp_ns - 1) * 100
let sampler_shift_pct = shift_pct - ramp_shift_pct
let lag_ps_162 = lag_ps[0]
let lag_ps_180 = lag_ps[1]
let lag_ps_198 = lag_ps[2]
let edge_ps_162 = edge_ps[0]
let edge_ps_180 = edge_ps[1]
let edge_ps_198 = edge_ps[2]
let held_error_mv_162 = held_error_mv[0]
let held_error_mv_180 = held_error_mv[1]
let held_error_mv_198 = held_error_mv[2]
let sampler_shift_pct_162 = sampler_shift_pct[0]
let sampler_shift_pct_198 = sampler_shift_pct[2]
let ramp_shift_pct_162 = ramp_shift_pct[0]
let ramp_shift_pct_198 = ramp_shift_pct[2]
print lag_ps_162 lag_ps_180 lag_ps_198
print edge_ps_162 edge_ps_180 edge_ps_198
print held_error_mv_162 held_error_mv_180 held_error_mv_198
let shift_pct_162 = shift_pct[0]
let shift_pct_198 = shift_pct[2]
print sampler_shift_pct_162 sampler_shift_pct_198
print ramp_shift_pct_162 ramp_shift_pct_198
print shift_pct_162 shift_pct_198
.endc
.end
