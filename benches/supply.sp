CEDRO oscillator at 1.8 V, 1.62 V and 1.98 V
.include circuits/cedro_integrator.sp
.include circuits/cedro_core.sp
.include circuits/cedro.sp

* SUPPLY STEPS
* The supply ramps slowly between plateaus, so the loop tracks it and each
* plateau starts from a settled state. At the 157 ns period of slow_cold each
* plateau holds its settling periods and 8 measured ones, with at least one to spare.
vsupply vdd 0 pwl(0 0 1u 1.8 4.5u 1.8 4.8u 1.62 7.7u 1.62 8u 1.98 10.9u 1.98)
x1 vdd 0 clk 0 0 cedro

* CLOCK LOAD
xload clk 0 0 vdd vdd clk_load sky130_fd_sc_hd__inv_1
cload clk 0 50f

.control
set num_threads=1
option klu
save v(vdd) v(clk)
* Looser truncation control or a longer step let ngspice step across latch
* transitions and lose toggles.
option trtol=1
tran 50p 10.9u 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata supply.data v(vdd) v(clk)
.endc
.end
