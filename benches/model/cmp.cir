* CMP1 DELAY AGAINST SLOPE
* The drawn core with capa active and tracking, capa driven from a source: a slow DC sweep gives
* cmp1's offset, then ramps through the threshold at five slopes give its delay. The source on capa,
* vnode, is written with the ramps by the model bench.
vsupply vdd 0 {supply}
xbias vdd 0 pbias cedro_bias
vth vth 0 {threshold}
vsum sum 0 {0.4*supply}
xcore vdd 0 pbias vth sum 0 vdd vdd 0 vdd 0 0 0 cmp ramp cedro_core
xwindow vdd 0 ramp vlow window pbias cedro_window
vlow vlow 0 {0.2*supply}
ccmp_load cmp 0 8f

.control
set num_threads=1
let low = {threshold} - 0.02
let high = {threshold} + 0.02
dc vnode $&low $&high 50u
wrdata cmp_dc.data v(cmp)
tran 20p {stop} 0 0.2n
set wr_singlescale
set wr_vecnames
wrdata cmp_tran.data v(xcore.capa) v(cmp)
.endc
