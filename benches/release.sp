CEDRO hold released a few nanoseconds after a toggle
.include circuits/cedro_integrator.sp
.include circuits/cedro_core.sp
.include circuits/cedro.sp
.include circuits/cedro_ramp.sp
.param lag=5n

* SUPPLY
vsupply vdd 0 pwl(0 0 1u {vdd})

* HOLD RELEASE
* hold is high from power-up. A kit flip-flop takes the request at the first rising clk edge
* after 3 us, and hold falls about lag later through an RC delay and a kit inverter.
vreset reset_n 0 pwl(0 0 2u 0 2.01u {vdd})
vrequest request 0 pwl(0 0 3u 0 3.01u {vdd})
xflop clk request reset_n 0 0 vdd vdd granted sky130_fd_sc_hd__dfrtp_1
rdelay granted granted_late {lag/(0.69*200f)}
cdelay granted_late 0 200f
xinvert granted_late 0 0 vdd vdd hold_source sky130_fd_sc_hd__inv_1
rhold hold_source hold 1k
x1 vdd 0 clk hold 0 cedro

* CLOCK LOAD
xload clk 0 0 vdd vdd clk_load sky130_fd_sc_hd__inv_1
cload clk 0 50f

* RESISTOR COPY
vcopy copy_supply 0 {vdd}
vforce copy_node 0 {0.4*vdd}
xcopy copy_supply 0 0 0 copy_node copy_other cedro_ramp

.control
set num_threads=1
option klu
save v(vdd) v(clk) v(hold) v(x1.xcore.capa) v(x1.xcore.capb) v(x1.rsta) v(x1.rstb) i(vforce)
* Looser truncation control or a longer step let ngspice step across latch
* transitions and lose toggles.
option trtol=1
tran 50p 7.2u 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata release.data v(vdd) v(clk) v(hold) v(x1.xcore.capa) v(x1.xcore.capb) v(x1.rsta) v(x1.rstb) i(vforce)
.endc
.end
