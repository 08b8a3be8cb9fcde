.subckt cedro_core vdd vss pbias vth sum rsta rstb sela selb tra trb xa xb cmp ramp

* TIMING CAPACITORS AND RESETS
xramp vdd vss rsta rstb capa capb cedro_ramp

* MULTIPLEXER AND CMP1
xmux vdd vss capa capb sela selb ramp cedro_mux
xcmp vdd vss ramp vth cmp pbias cedro_cmp

* SAMPLING NETWORK
xsampler vdd vss capa capb sum tra trb xa xb cedro_sampler

* WIRE LOADS
* Estimated until the core is drawn: each timing node runs from its resistor
* and capacitor to the multiplexer and the sampler, about 60 um of metal.
cwa capa vss 6f
cwb capb vss 6f
cwr ramp vss 4f
.ends
