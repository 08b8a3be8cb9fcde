CEDRO start-up from a 10 us supply ramp, straight or with low plateaus
.include circuits/cedro_integrator.sp
.include circuits/cedro_core.sp
.include circuits/cedro.sp
.include circuits/cedro_ramp.sp

.param plateau=0

* SUPPLY
* The run ends 5.6 us after the supply reaches 1.62 V, which is at 10 us at slow_cold. With
* plateau=1 the supply first waits 2 us at each of 1.0, 1.2 and 1.4 V, long enough for several
* watchdog timeouts, and then ramps to its final value at 10 us. With plateau=0 every point lies
* on one straight 10 us ramp.
.param v1={plateau ? 1.0 : vdd*0.5/10} v2={plateau ? 1.0 : vdd*2.5/10}
.param v3={plateau ? 1.2 : vdd*2.7/10} v4={plateau ? 1.2 : vdd*4.7/10}
.param v5={plateau ? 1.4 : vdd*4.9/10} v6={plateau ? 1.4 : vdd*6.9/10}
vsupply vdd 0 pwl(0 0 0.5u {v1} 2.5u {v2} 2.7u {v3} 4.7u {v4} 4.9u {v5} 6.9u {v6} 10u {vdd})
x1 vdd 0 clk 0 0 cedro

* CLOCK LOAD
xload clk 0 0 vdd vdd clk_load sky130_fd_sc_hd__inv_1
cload clk 0 50f

* RESISTOR COPY
* The settled period is also held to the period equation, so a lock at a wrong frequency fails.
vcopy copy_supply 0 {vdd}
vforce copy_node 0 {0.4*vdd}
xcopy copy_supply 0 0 0 copy_node copy_other cedro_ramp
.include benches/timing_copy.inc

.control
set num_threads=1
option klu

* NODE CAPACITANCE
.include benches/node_capacitance.inc

save v(vdd) v(clk) v(x1.xcore.capa) v(x1.xcore.capb) v(x1.rsta) v(x1.rstb) i(vforce)
* Looser truncation control or a longer step let ngspice step across latch
* transitions and lose toggles.
option trtol=1
tran 50p 15.6u 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata startup.data v(vdd) v(clk) v(x1.xcore.capa) v(x1.xcore.capb) v(x1.rsta) v(x1.rstb) i(vforce)
.endc
.end
