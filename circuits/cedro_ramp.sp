.subckt cedro_ramp vdd vss rsta rstb capa capb

* TIMING CAPACITORS
* c0 is the top plate (capm) and c1 the bottom plate (met3), kept on vss
* Four units a side, drawn in a common-centroid array. The units are sized on the extracted core,
* where wiring and plate edges add about 85 fF to each timing node: four 8.93 um units bring it to
* 8.00 MHz at tt. The schematic alone runs fast by that capacitance.
xca1 capa vss sky130_fd_pr__cap_mim_m3_1 w=8.93 l=8.93
xca2 capa vss sky130_fd_pr__cap_mim_m3_1 w=8.93 l=8.93
xca3 capa vss sky130_fd_pr__cap_mim_m3_1 w=8.93 l=8.93
xca4 capa vss sky130_fd_pr__cap_mim_m3_1 w=8.93 l=8.93
xcb1 capb vss sky130_fd_pr__cap_mim_m3_1 w=8.93 l=8.93
xcb2 capb vss sky130_fd_pr__cap_mim_m3_1 w=8.93 l=8.93
xcb3 capb vss sky130_fd_pr__cap_mim_m3_1 w=8.93 l=8.93
xcb4 capb vss sky130_fd_pr__cap_mim_m3_1 w=8.93 l=8.93

* CHARGING RESISTORS
* Eight segments a side of the kit's 0.69 um bar, which is the width its generator draws and
* extracts under its own model, interleaved with the other side's. Eight 30.7 um segments with
* their heads give 120 kOhm at tt, within 0.1% of the former single w=1 l=368 bar, on less than
* half its poly area.
xra1 vdd ra1 vss sky130_fd_pr__res_high_po_0p69 l=30.7
xra2 ra1 ra2 vss sky130_fd_pr__res_high_po_0p69 l=30.7
xra3 ra2 ra3 vss sky130_fd_pr__res_high_po_0p69 l=30.7
xra4 ra3 ra4 vss sky130_fd_pr__res_high_po_0p69 l=30.7
xra5 ra4 ra5 vss sky130_fd_pr__res_high_po_0p69 l=30.7
xra6 ra5 ra6 vss sky130_fd_pr__res_high_po_0p69 l=30.7
xra7 ra6 ra7 vss sky130_fd_pr__res_high_po_0p69 l=30.7
xra8 ra7 capa vss sky130_fd_pr__res_high_po_0p69 l=30.7
xrb1 vdd rb1 vss sky130_fd_pr__res_high_po_0p69 l=30.7
xrb2 rb1 rb2 vss sky130_fd_pr__res_high_po_0p69 l=30.7
xrb3 rb2 rb3 vss sky130_fd_pr__res_high_po_0p69 l=30.7
xrb4 rb3 rb4 vss sky130_fd_pr__res_high_po_0p69 l=30.7
xrb5 rb4 rb5 vss sky130_fd_pr__res_high_po_0p69 l=30.7
xrb6 rb5 rb6 vss sky130_fd_pr__res_high_po_0p69 l=30.7
xrb7 rb6 rb7 vss sky130_fd_pr__res_high_po_0p69 l=30.7
xrb8 rb7 capb vss sky130_fd_pr__res_high_po_0p69 l=30.7

* RESET SWITCHES
* Narrow, because the channel charge left on the timing node as the switch opens sets where each
* ramp starts, and the loop never sees it. At w=10 it pulled the node 6 to 11 mV below ground. The
* on resistance left as the start, vdd*Ron/R, scales with the supply. Drawn as four fingers.
xna capa rsta vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xnb capb rstb vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58

.ends cedro_ramp
