* The cells of bench osc
* cedro_core
.subckt cedro_core vdd vss pbias vth sum rsta rstb sela selb tra trb xa xb cmp ramp
xramp vdd vss rsta rstb capa capb cedro_ramp
xcmp vdd vss ramp vth cmp pbias cedro_cmp
.ends
.subckt cedro_ramp vdd vss rsta rstb capa capb
xca1 capa vss sky130_fd_pr__cap_mim_m3_1 w=8.81 l=8.81
xra vdd capa vss sky130_fd_pr__res_high_po_0p69 l=30.7
xsa capa rsta vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.18 as=0.18 pd=1.84 ps=1.84
.ends
.subckt cedro_cmp vdd vss inp inn out pbias
xout out inn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends
