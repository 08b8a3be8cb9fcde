CEDRO oscillator at one fixed supply, for the split of the supply shift into its terms
.include circuits/cedro_integrator.sp
.include circuits/cedro_core.sp
.include circuits/cedro.sp

* FIXED SUPPLY
* The same instances as the supply bench and in the same order, so that a seed draws the same
* mismatch in both. The plateau holds 20 settling periods and 16 measured ones at slow_cold.
vsupply vdd 0 pwl(0 0 1u {vdd} 6.8u {vdd})
x1 vdd 0 clk 0 0 cedro

* CLOCK LOAD
xload clk 0 0 vdd vdd clk_load sky130_fd_sc_hd__inv_1
cload clk 0 50f

.control
set num_threads=1
option klu
option trtol=1
* The core is simulated from its extraction, whose devices are numbered by Magic. One finger of
* each reset and track switch is probed, and the post step checks these numbers against the
* run's cells.spice, so a redrawn core that renumbers them fails with the new numbers.
save v(vdd) v(clk) v(x1.xcore.capa) v(x1.xcore.capb) v(x1.xcore.xsampler_topa) v(x1.xcore.xsampler_topb)
+ v(x1.sum) v(x1.vref) v(x1.vint) v(x1.vth) v(x1.rsta) v(x1.rstb) v(x1.tra) v(x1.trb)
+ v(x1.xa) v(x1.xb) v(x1.chop)
+ @m.x1.xcore.x43.msky130_fd_pr__nfet_01v8[vth] @m.x1.xcore.x9.msky130_fd_pr__nfet_01v8[vth]
+ @m.x1.xcore.x6.msky130_fd_pr__nfet_01v8_lvt[vth] @m.x1.xcore.x53.msky130_fd_pr__nfet_01v8_lvt[vth]
tran 50p 6.8u 2.5u 0.5n
set wr_singlescale
set wr_vecnames
wrdata supply_terms.data v(vdd) v(clk) v(x1.xcore.capa) v(x1.xcore.capb) v(x1.xcore.xsampler_topa)
+ v(x1.xcore.xsampler_topb) v(x1.sum) v(x1.vref) v(x1.vint) v(x1.vth) v(x1.rsta) v(x1.rstb)
+ v(x1.tra) v(x1.trb) v(x1.xa) v(x1.xb) v(x1.chop)
+ @m.x1.xcore.x43.msky130_fd_pr__nfet_01v8[vth] @m.x1.xcore.x9.msky130_fd_pr__nfet_01v8[vth]
+ @m.x1.xcore.x6.msky130_fd_pr__nfet_01v8_lvt[vth] @m.x1.xcore.x53.msky130_fd_pr__nfet_01v8_lvt[vth]
.endc
.end
