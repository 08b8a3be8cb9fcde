* TIMING NODE COPY
* A copy of the core and cmp2 on a steady supply, held with capa active (rsta low, sela and tra
* high, both transfers off). vnode sets capa. Before the transient, small-signal runs at five
* levels from 0 to 0.4 vdd give the node's capacitance apart from any ramp being judged, and in
* the transient vnode ramps once through vth at the nominal slope, 0.6 vdd over 120 kOhm and
* 1.02 pF, which gives cmp1's delay at this corner.
* The small-signal runs hold vth at 0.5 vdd, because cmp1 balanced at the last level would add
* its gain to the input capacitance. In the loop it has tripped near 0.38 vdd by then.
vnode_supply node_supply 0 {vdd}
xnode_bias node_supply 0 node_pbias cedro_bias
xnode_core node_supply 0 node_pbias node_vth node_sum 0 node_supply node_supply 0 node_supply node_supply 0 0
+ node_cmp node_ramp cedro_core
xnode_window node_supply 0 node_ramp node_vlow node_window node_pbias cedro_window
vnode_vth node_vth 0 dc {0.5*vdd} pwl(0 {0.4*vdd} 1 {0.4*vdd})
vnode_sum node_sum 0 {0.4*vdd}
vnode_vlow node_vlow 0 {0.2*vdd}
vnode xnode_core.capa 0 dc {0.4*vdd} ac 1 pwl(0 {0.3*vdd} 300n {0.3*vdd} 340.8n {0.5*vdd})
cnode_load node_cmp 0 8f
cnode_window node_window 0 3f
* the top cell's estimated wire load on ramp, which the active timing node carries through the multiplexer
cnode_ramp node_ramp 0 4f
