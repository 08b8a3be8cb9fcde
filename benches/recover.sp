CEDRO recovery from a forced start
.include circuits/cedro_integrator.sp
.include circuits/cedro_core.sp
.include circuits/cedro.sp
.include circuits/cedro_ramp.sp
.param rail=0 dead=0

* The supply is up at the first step and vint starts at 0 or at vdd, with
* Ci charged so that sum sits at vref. With dead=1 capa and cmp1's output
* also start at vdd with the latch in state A and the watchdog timer empty,
* the dead state of an edge-triggered toggle. The loop must leave each of
* them by itself.
vsupply vdd 0 {vdd}
x1 vdd 0 clk 0 0 cedro
.ic v(x1.vint)={rail*vdd} v(x1.sum)={0.4*vdd}
.ic v(x1.xcore.capa)={dead*vdd} v(x1.ramp)={dead*vdd} v(x1.cmp)={dead*vdd}
.ic v(x1.xlogic.state)={vdd} v(x1.xlogic.state_master)={dead*vdd} v(x1.xlogic.timer)=0

* Every start solves an operating point with these nodes held, so that the
* bias, vth, cmp1's own nodes and the rest of the logic agree with them.
* From uic those nodes start at 0: cmp1 fell and rose again within the first
* 35 ns of the dead start, which toggled the latch without the watchdog, and
* the start with vint at vdd stopped on a time step too small at 6 ps.

* RESISTOR COPY
vcopy copy_supply 0 {vdd}
vforce copy_node 0 {0.4*vdd}
xcopy copy_supply 0 0 0 copy_node copy_other cedro_ramp

* CLOCK LOAD
xload clk 0 0 vdd vdd clk_load sky130_fd_sc_hd__inv_1
cload clk 0 50f

.control
set num_threads=1
option klu
save v(vdd) v(clk) v(x1.xcore.capa) v(x1.xcore.capb) v(x1.rsta) v(x1.rstb) v(x1.vint) i(vforce)
* Looser truncation control or a longer step let ngspice step across latch
* transitions and lose toggles.
option trtol=1
tran 50p 6.5u 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata recover.data v(vdd) v(clk) v(x1.xcore.capa) v(x1.xcore.capb) v(x1.rsta) v(x1.rstb) v(x1.vint) i(vforce)
.endc
.end
