* SUPPLY AND TEST PINS
vsupply vdd 0 pwl(0 0 1u {vdd})
* The hold at 5.2 us leaves room for 24 running periods at slow_cold (154 ns),
* and the end at 7.8 us for 3 settling and 8 measured held ones (170 ns) with
* 0.6 us to spare, and 0.4 us at the slowest crossing (184 ns held).
vhold hold_source 0 pwl(0 0 5.2u 0 5.2002u {vdd})
rhold hold_source hold 1k
x1 vdd 0 clk hold 0 cedro

* CLOCK LOAD
xload clk 0 0 vdd vdd clk_load sky130_fd_sc_hd__inv_1
cload clk 0 50f

* RESISTOR COPY
* A copy of the ramp block with its timing node held at 0.4 vdd gives the
* charging resistance of this corner for the period equation.
vcopy copy_supply 0 {vdd}
vforce copy_node 0 {0.4*vdd}
xcopy copy_supply 0 0 0 copy_node copy_other cedro_ramp

.control
set num_threads=1
option klu

* NODE CAPACITANCE
.include benches/node_capacitance.inc

save v(vdd) v(clk) v(hold) v(x1.xcore.capa) v(x1.xcore.capb) v(x1.vth) v(x1.vint) v(x1.rsta) v(x1.rstb) v(x1.vref) v(x1.xa) v(x1.xb) i(vsupply) i(vforce) v(xnode_core.capa) v(node_cmp)
* Looser truncation control or a longer step let ngspice step across latch
* transitions and lose toggles.
option trtol=1
tran 50p 7.8u 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata osc.data v(vdd) v(clk) v(hold) v(x1.xcore.capa) v(x1.xcore.capb) v(x1.vth) v(x1.vint) v(x1.rsta) v(x1.rstb) v(x1.vref) v(x1.xa) v(x1.xb) i(vsupply) i(vforce)

* CMP1 DELAY
let trip_level = 0.4*$supply
let half_level = 0.5*$supply
meas tran node_trip when v(xnode_core.capa)=$&trip_level rise=1
meas tran node_out when v(node_cmp)=$&half_level rise=1
let node_delay = node_out - node_trip
echo "$&node_delay" > delay.data
.endc
