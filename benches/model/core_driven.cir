* DRAWN CORE WITH ITS PHASES FROM SOURCES
* Each phase comes through a copy of the logic's output inverter for it, from edges placed
* as the logic bench gave them, and sum is held by a source at vref. The charge into that
* source is integrated on 1 pF. vth comes through a copy of the threshold divider from a
* source in place of vint, which moves between two levels with the ramps, so that cmp1 trips
* where it would in the loop and its kick reaches the timing node as there.
vsupply vdd 0 {supply}
xbias vdd 0 pbias cedro_bias
xcore vdd 0 pbias vth sum rsta rstb sela selb tra trb xa xb cmp ramp cedro_core
ccmp cmp 0 8f
xwindow_load vdd 0 ramp vlow window pbias cedro_window
vlow vlow 0 {0.2*supply}
cwindow window 0 3f
xthreshold vdd 0 drive 0 vth cedro_threshold

* SUM AND ITS CHARGE
vsum sum_source 0 {vsum}
vmeter sum_source sum 0
fmeter 0 charge vmeter 1
ccharge charge 0 1p
rcharge charge 0 1e12

* PHASE DRIVERS
* rst and tr as the logic's w=1.5 buffers, sel and x as its w=0.84 ones
xrsta_n rsta rsta_in 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xrsta_p rsta rsta_in vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrstb_n rstb rstb_in 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xrstb_p rstb rstb_in vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xtra_n tra tra_in 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xtra_p tra tra_in vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xtrb_n trb trb_in 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xtrb_p trb trb_in vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsela_n sela sela_in 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsela_p sela sela_in vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xselb_n selb selb_in 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xselb_p selb selb_in vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xxa_n xa xa_in 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xxa_p xa xa_in vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xxb_n xb xb_in 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xxb_p xb xb_in vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* WIRE LOADS
* as in the top cell
cwsum sum 0 8f
cwramp ramp 0 4f
cwvth vth 0 6f
cwrsta rsta 0 4f
cwrstb rstb 0 4f
cwtra tra 0 4f
cwtrb trb 0 4f
cwxa xa 0 4f
cwxb xb 0 4f
cwsela sela 0 3f
cwselb selb 0 3f
cwcmp cmp 0 3f

.control
set num_threads=1
option klu
option trtol=1
save v(xcore.capa) v(xcore.capb) v(xcore.xsampler_topa) v(xcore.xsampler_topb) v(rsta) v(rstb) v(tra) v(trb) v(xa) v(xb) v(cmp) v(charge)
tran 20p {stop} 0 0.2n
set wr_singlescale
set wr_vecnames
wrdata core_driven.data v(xcore.capa) v(xcore.capb) v(xcore.xsampler_topa) v(xcore.xsampler_topb) v(rsta) v(rstb) v(tra) v(trb) v(xa) v(xb) v(cmp) v(charge)
.endc
