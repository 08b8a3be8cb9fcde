* The cells of bench osc
* cedro_core, extracted by Magic
.subckt cedro_core vdd vss pbias vth sum rsta rstb sela selb tra trb xa xb cmp ramp
X0 capa vss sky130_fd_pr__cap_mim_m3_1 l=8.93 w=8.93
X1 capa rsta vss vss sky130_fd_pr__nfet_01v8 ad=0.1827 pd=1.84 as=0.1827 ps=1.84
+ w=0.63 l=0.15
X2 net_42_73_104_965 vdd vss sky130_fd_pr__res_high_po_0p69 l=30.7
Cw0 capa capb 3.6387e-16
Cw1 capa net_42_73_104_965 1.248e-17
.ends cedro_core
* cedro_logic
.subckt cedro_logic vdd vss cmp clk
xinv cmp vss vss vdd vdd clk sky130_fd_sc_hd__inv_1
.ends
