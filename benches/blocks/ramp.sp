cedro_ramp half period with its real loads

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vss vss 0 0
ibias pbias 0 5u
xmb pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmr vdd vddr 0
vsum sum 0 {0.4*vdd}
r1 vdd vth 60k
r2 vth 0 40k
cth vth 0 1p
r3 vdd vlow 80k
r4 vlow 0 20k
cvl vlow 0 1p

* PHASES
* rsta releases at 10 ns and closes again at 100 ns, after every corner's crossing; capb stays in reset
* tra opens at 70 ns, near the crossing, to show the step at the sampling instant
vrsta rsta 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 100n 0 100.1n {vdd})
vrstb rstb 0 {vdd}
vsela sela 0 {vdd}
vselb selb 0 0
vtra tra 0 pwl(0 {vdd} 70n {vdd} 70.1n 0)
vtrb trb 0 {vdd}
vxa xa 0 0
vxb xb 0 0

* CORE
xr vddr vss rsta rstb capa capb cedro_ramp
xm vdd vss capa capb sela selb mux cedro_mux
xs vdd vss capa capb sum tra trb xa xb cedro_sampler
xc vdd vss mux vth out pbias cedro_cmp
xw vdd vss mux vlow win pbias cedro_window
cl1 out 0 10f
cl2 win 0 10f

.control
set num_threads=1
tran 10p 110n
meas tran vd find v(vdd) at=5n
meas tran vstart find v(capa) at=9n
meas tran ir avg i(vmr) from=5n to=9n
meas tran vt find v(vth) at=9n
meas tran tx when v(capa)=v(vth) rise=1
meas tran tw when v(win)='vd/2' rise=1
meas tran to when v(out)='vd/2' rise=1
meas tran v1 find v(capa) at=101.1n
meas tran v2 find v(capa) at=102n
meas tran vs60 find v(xs.topa) at=60n
meas tran va60 find v(capa) at=60n
meas tran vaf find v(capa) at=69.9n
meas tran vsf find v(xs.topa) at=69.9n
meas tran vs2 find v(xs.topa) at=72n
let start_mv = vstart*1e3
let r_kohm = 2*(vd - vstart)/abs(ir)*1e-3
let half_ns = (tx - 10.1n)*1e9
let ct_pf = (tx - 10.1n)/(r_kohm*1e3*ln((vd - vstart)/(vd - vt)))*1e12
let freq_mhz = 1/(2*(tx - 10.1n))*1e-6
let reset1_mv = v1*1e3
let reset2_mv = v2*1e3
let ron_ratio_pct = vstart/vd*100
let ron_ohm = vstart*r_kohm*1e3/(vd - vstart)
let slope = (vd - va60)/(r_kohm*1e3*ct_pf*1e-12)
let track_lag_ps = (va60 - vs60)/slope*1e12
let step_mv = (vs2 - vsf)*1e3
let delay_ns = (to - tx)*1e9
let window_ns = (tw - 10.1n)*1e9
echo "half_ns = $&half_ns"
echo "freq_mhz = $&freq_mhz"
echo "start_mv = $&start_mv"
echo "ron_ratio_pct = $&ron_ratio_pct"
echo "r_kohm = $&r_kohm"
echo "ct_pf = $&ct_pf"
echo "ron_ohm = $&ron_ohm"
echo "track_lag_ps = $&track_lag_ps"
echo "step_mv = $&step_mv"
echo "delay_ns = $&delay_ns"
echo "window_ns = $&window_ns"
echo "reset1_mv = $&reset1_mv"
echo "reset2_mv = $&reset2_mv"
.endc
.end
