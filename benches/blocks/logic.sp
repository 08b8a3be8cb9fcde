cedro_logic phase sequence, watchdog and hold

* SUPPLIES
vsupply vdd 0 pwl(0 0 100n {vdd})
vbias_supply vdd_bias 0 pwl(0 0 100n {vdd})
vload_supply vdd_load 0 pwl(0 0 100n {vdd})

* BIAS
ibias pbias 0 pwl(0 0 100n 5u)
xbias pbias pbias vdd_bias vdd_bias sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* STIMULUS
* cmp stuck high from 1.4 us to 2.4 us, then trips every 62.5 ns from 2.5 us
vcmp_stuck cmp_sum 0 pwl(0 0 1400n 0 1400.15n {vdd} 2400n {vdd} 2400.15n 0)
vcmp_trips cmp_src cmp_sum pulse(0 {vdd} 2500n 150p 150p 2.85n 62.5n)
rcmp cmp_src cmp 100

* window rises 30 ns after each trip and falls 3 ns after the next one
* the second source cancels the tenth window, so that transfer ends at the toggle
vwindow_train window_sum 0 pulse(0 {vdd} 2530n 150p 150p 35.35n 62.5n)
vwindow_gap window_src window_sum pulse(0 {-vdd} 3092.5n 150p 150p 35.35n 10u)
rwindow window_src window 100

vhold hold_src 0 pwl(0 0 3500n 0 3500.15n {vdd})
rhold hold_src hold 100

* DEVICE UNDER TEST
xlogic vdd 0 cmp window hold pbias rsta rstb sela selb tra trb xa xb chop clk cedro_logic

* LOADS
* reset switch gates
xrsta_load 0 rsta 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrstb_load 0 rstb 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* switch inverters and gate wiring
csela sela 0 4f
cselb selb 0 4f
ctra tra 0 4f
ctrb trb 0 4f
cxa xa 0 4f
cxb xb 0 4f
cchop chop 0 4f
* clock output
xclk_n clk_load clk 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclk_p clk_load clk vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cclk clk 0 50f

.tran 0.2n 4000n
.save v(vdd) v(cmp) v(window) v(hold) v(rsta) v(rstb) v(sela) v(selb) v(tra) v(trb) v(xa) v(xb)
+ v(chop) v(clk) i(vsupply)

.control
set num_threads=1
run
meas tran vdd_level find v(vdd) at=1u
let half = vdd_level / 2

* POWER-UP STATE
meas tran clk_start find v(clk) at=150n
let powerup_q = clk_start gt half
print powerup_q

* WATCHDOG WITH CMP LOW
meas tran wd_first when v(clk)=half cross=1 from=150n
meas tran wd_second when v(clk)=half cross=2 from=150n
let watchdog_ns = (wd_second - wd_first) * 1e9
print watchdog_ns

* WATCHDOG WITH CMP HIGH
meas tran stuck_toggle when v(clk)=half cross=1 from=1400n
meas tran stuck_next when v(clk)=half cross=1 from=1410n
let watchdog_high_ns = (stuck_next - stuck_toggle) * 1e9
let stuck_high_ok = stuck_next lt 2400n
print watchdog_high_ns stuck_high_ok

* SAMPLING EDGE AT Q FALLING
meas tran rstb_fall when v(rstb)=half fall=1 from=2800n
let from_a = rstb_fall - 2n
meas tran tra_fall when v(tra)=half fall=1 from=$&from_a
meas tran rsta_rise when v(rsta)=half rise=1 from=$&from_a
meas tran sela_fall when v(sela)=half fall=1 from=$&from_a
meas tran selb_rise when v(selb)=half rise=1 from=$&from_a
meas tran chop_fall when v(chop)=half fall=1 from=$&from_a
meas tran xa_rise when v(xa)=half rise=1 from=$&from_a
let skew_a_ps = (tra_fall - rstb_fall) * 1e12
let rst_gap_a_ps = (rsta_rise - rstb_fall) * 1e12
let mux_gap_a_ns = (sela_fall - rsta_rise) * 1e9
let sel_gap_a_ps = (selb_rise - sela_fall) * 1e12
let chop_after_sel_a_ps = (chop_fall - sela_fall) * 1e12
let xa_after_chop_ps = (xa_rise - chop_fall) * 1e12
let from_trip = rstb_fall - 10n
meas tran trip_a when v(cmp)=half rise=1 from=$&from_trip
let trip_to_sample_a_ns = (tra_fall - trip_a) * 1e9
print skew_a_ps rst_gap_a_ps mux_gap_a_ns sel_gap_a_ps chop_after_sel_a_ps xa_after_chop_ps trip_to_sample_a_ns

* SAMPLING EDGE AT Q RISING
let from_b = rstb_fall + 20n
meas tran rsta_fall when v(rsta)=half fall=1 from=$&from_b
let from_b = rsta_fall - 2n
meas tran trb_fall when v(trb)=half fall=1 from=$&from_b
meas tran rstb_rise when v(rstb)=half rise=1 from=$&from_b
meas tran selb_fall when v(selb)=half fall=1 from=$&from_b
meas tran sela_rise when v(sela)=half rise=1 from=$&from_b
meas tran chop_rise when v(chop)=half rise=1 from=$&from_b
meas tran xb_rise when v(xb)=half rise=1 from=$&from_b
let skew_b_ps = (trb_fall - rsta_fall) * 1e12
let rst_gap_b_ps = (rstb_rise - rsta_fall) * 1e12
let mux_gap_b_ns = (selb_fall - rstb_rise) * 1e9
let sel_gap_b_ps = (sela_rise - selb_fall) * 1e12
let xb_after_chop_ps = (xb_rise - chop_rise) * 1e12
let from_trip = rsta_fall - 10n
meas tran trip_b when v(cmp)=half rise=1 from=$&from_trip
let trip_to_sample_b_ns = (trb_fall - trip_b) * 1e9
print skew_b_ps rst_gap_b_ps mux_gap_b_ns sel_gap_b_ps xb_after_chop_ps trip_to_sample_b_ns
let rst_gap_ps = rst_gap_a_ps
if rst_gap_b_ps lt rst_gap_ps
  let rst_gap_ps = rst_gap_b_ps
end
let mux_gap_ns = mux_gap_a_ns
if mux_gap_b_ns lt mux_gap_ns
  let mux_gap_ns = mux_gap_b_ns
end
print rst_gap_ps mux_gap_ns

* TRANSFER WINDOW
meas tran xa_close when v(xa)=half fall=1 from=$&from_a
let window_a_ns = (xa_close - xa_rise) * 1e9
print window_a_ns

* OVERLAPS
let both_a = (v(tra) + v(xa) - abs(v(tra) - v(xa))) / 2
let both_b = (v(trb) + v(xb) - abs(v(trb) - v(xb))) / 2
let both_sel = (v(sela) + v(selb) - abs(v(sela) - v(selb))) / 2
meas tran peak_a max both_a from=150n
meas tran peak_b max both_b from=150n
meas tran peak_sel max both_sel from=150n
let overlap_a = peak_a gt half
let overlap_b = peak_b gt half
let overlap_sel = peak_sel gt half
print overlap_a overlap_b overlap_sel

* EARLY END OF A WINDOW
meas tran late_toggle when v(clk)=half cross=1 from=3124n
let before = late_toggle - 1n
let after = late_toggle + 4n
meas tran xa_before find v(xa) at=$&before
meas tran xb_before find v(xb) at=$&before
meas tran xa_after find v(xa) at=$&after
meas tran xb_after find v(xb) at=$&after
meas tran tra_after find v(tra) at=$&after
meas tran trb_after find v(trb) at=$&after
let early_window_ok = 0
if xa_before gt half
  let early_window_ok = (xa_after lt 0.1 * vdd_level) * (tra_after gt 0.9 * vdd_level)
end
if xb_before gt half
  let early_window_ok = (xb_after lt 0.1 * vdd_level) * (trb_after gt 0.9 * vdd_level)
end
print early_window_ok

* HOLD
meas tran hold_xa max v(xa) from=3520n to=4000n
meas tran hold_xb max v(xb) from=3520n to=4000n
meas tran hold_tra min v(tra) from=3520n to=4000n
meas tran hold_trb min v(trb) from=3520n to=4000n
meas tran hold_toggles when v(clk)=half cross=6 from=3520n
let hold_ok = (hold_xa lt 0.1 * vdd_level) * (hold_xb lt 0.1 * vdd_level) * (hold_tra gt 0.9 * vdd_level) * (hold_trb gt 0.9 * vdd_level)
print hold_ok

* SUPPLY CURRENT
meas tran idd_avg avg i(vsupply) from=2750n to=3000n
let idd_ua = -idd_avg * 1e6
print idd_ua
.endc
.end
