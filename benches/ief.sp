CEDRO error feedback, 5 mV threshold step, running and held
.include circuits/cedro_integrator.sp
.include circuits/cedro_core.sp
.include circuits/cedro.sp

* SUPPLY AND TEST PINS
* The step enters vtst behind 10 kOhm. It rises at 4.5 us with the loop
* running, and falls at 13.9 us while the integrator is held from 10.8 us.
* The times fit the slow_cold periods of 156 ns running and 171 ns held:
* 20 periods before the step, 38 after it and 16 on each held level, with
* at least one period to spare.
vsupply vdd 0 pwl(0 0 1u {vdd})
vstep step 0 pwl(0 0 4.5u 0 4.5002u 5m 13.9u 5m 13.9002u 0)
rstep step vtst 10k
vhold hold_source 0 pwl(0 0 10.8u 0 10.8002u {vdd})
rhold hold_source hold 1k
x1 vdd 0 clk hold vtst cedro

* CLOCK LOAD
xload clk 0 0 vdd vdd clk_load sky130_fd_sc_hd__inv_1
cload clk 0 50f

.control
set num_threads=1
option klu
save v(vdd) v(clk) v(step) v(hold)
* Looser truncation control or a longer step let ngspice step across latch
* transitions and lose toggles.
option trtol=1
tran 50p 17u 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata ief.data v(vdd) v(clk) v(step) v(hold)
.endc
.end
