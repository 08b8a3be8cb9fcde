* PHASE LOGIC WITH CMP AND WINDOW FROM SOURCES
* The logic drives a copy of the drawn core, a held integrator on chop and the top cell's
* wire loads, so its edges see their real load. cmp and window come from sources through
* copies of cmp1's and cmp2's output inverters. The core's vth sits at vdd, so its cmp1 never
* trips, and sum is held by a source.
vsupply vdd 0 {supply}
xbias vdd 0 pbias cedro_bias
vsum sum 0 {0.4*supply}
xcore vdd 0 pbias vdd sum rsta rstb sela selb tra trb xa xb cmp_core ramp cedro_core
ccmp_core cmp_core 0 8f
xwindow_load vdd 0 ramp vlow window_core pbias cedro_window
vlow vlow 0 {0.2*supply}
vref vref 0 {0.4*supply}
xintegrator vdd 0 vref sum_held vint_held vdd chop pbias cedro_integrator

* CMP AND WINDOW
* The bench writes cmp_in and window_in, the inverted edges.
xcmp_n cmp cmp_in 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcmp_p cmp cmp_in vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xwindow_n window window_in 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xwindow_p window window_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

xlogic vdd 0 cmp window 0 pbias rsta rstb sela selb tra trb xa xb chop clk cedro_logic

* CLOCK LOAD
xload clk 0 0 vdd vdd clk_load sky130_fd_sc_hd__inv_1
cload clk 0 50f

* WIRE LOADS
* as in the top cell
cwramp ramp 0 4f
cwrsta rsta 0 4f
cwrstb rstb 0 4f
cwtra tra 0 4f
cwtrb trb 0 4f
cwxa xa 0 4f
cwxb xb 0 4f
cwsela sela 0 3f
cwselb selb 0 3f
cwcmp cmp 0 3f
cwwindow window 0 3f
cwchop chop 0 3f

.control
set num_threads=1
option klu
option trtol=1
save v(cmp) v(window) v(rsta) v(rstb) v(sela) v(selb) v(tra) v(trb) v(xa) v(xb) v(chop) v(xcore.capa) v(xcore.capb)
tran 20p {stop} 0 0.2n
set wr_singlescale
set wr_vecnames
wrdata logic.data v(cmp) v(window) v(rsta) v(rstb) v(sela) v(selb) v(tra) v(trb) v(xa) v(xb) v(chop) v(xcore.capa) v(xcore.capb)
.endc
