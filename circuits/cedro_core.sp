.subckt cedro_core vdd vss pbias vth sum rsta rstb sela selb tra trb xa xb cmp ramp

* TIMING CAPACITORS AND RESETS
xramp vdd vss rsta rstb capa capb cedro_ramp

* MULTIPLEXER AND CMP1
xmux vdd vss capa capb sela selb ramp cedro_mux
xcmp vdd vss ramp vth cmp pbias cedro_cmp

* SAMPLING NETWORK
xsampler vdd vss capa capb sum tra trb xa xb cedro_sampler

.ends
