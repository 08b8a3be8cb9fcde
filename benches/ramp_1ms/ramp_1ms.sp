CEDRO start-up from a 1 ms supply ramp
.include circuits/cedro_integrator.sp
.include circuits/cedro_core.sp
.include circuits/cedro.sp
.include circuits/cedro_ramp.sp

* SUPPLY
* The bias, the references and the watchdog see the supply for hundreds of microseconds below
* 1.62 V. The run ends 5.6 us after the ramp, so the last periods are taken at the final supply
* that the copies below are held at.
vsupply vdd 0 pwl(0 0 1m {vdd})
x1 vdd 0 clk 0 0 cedro

* CLOCK LOAD
xload clk 0 0 vdd vdd clk_load sky130_fd_sc_hd__inv_1
cload clk 0 50f

* RESISTOR COPY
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
* transitions and lose toggles. Points are kept only from 0.8 ms, before the supply reaches
* 1.62 V at every corner, because the whole ramp would write about two million rows.
option trtol=1
tran 50p 1.0056m 0.8m 0.5n
set wr_singlescale
set wr_vecnames
wrdata startup.data v(vdd) v(clk) v(x1.xcore.capa) v(x1.xcore.capb) v(x1.rsta) v(x1.rstb) i(vforce)
.endc
.end
