CEDRO start-up from a 10 us supply ramp
.include circuits/cedro_integrator.sp
.include circuits/cedro_core.sp
.include circuits/cedro.sp

* The run ends 5.6 us after the supply reaches 1.62 V, which is at 10 us at slow_cold.
vsupply vdd 0 pwl(0 0 10u {vdd})
x1 vdd 0 clk 0 0 cedro

* CLOCK LOAD
xload clk 0 0 vdd vdd clk_load sky130_fd_sc_hd__inv_1
cload clk 0 50f

.control
set num_threads=1
save v(vdd) v(clk)
* Looser truncation control or a longer step let ngspice step across latch
* transitions and lose toggles.
option trtol=1
tran 50p 15.6u 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata startup.data v(vdd) v(clk)
.endc
.end
