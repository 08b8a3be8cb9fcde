.subckt cedro_ramp vdd vss rsta rstb capa capb

* TIMING CAPACITORS
* c0 is the top plate (capm) and c1 the bottom plate (met3), kept on vss
* 2 fF/um2 on (19.11+0.15)^2 gives 742 fF, trimmed so that the loaded node with Cs comes to 1.02 pF
xca capa vss sky130_fd_pr__cap_mim_m3_1 w=19.11 l=19.11
xcb capb vss sky130_fd_pr__cap_mim_m3_1 w=19.11 l=19.11

* CHARGING RESISTORS
* 325 ohm/sq over 368.35 squares plus the two heads gives 120 kOhm, with about 20 fF of poly at each end
xra vdd capa vss sky130_fd_pr__res_high_po w=1 l=368
xrb vdd capb vss sky130_fd_pr__res_high_po w=1 l=368

* RESET SWITCHES
* on resistance must stay under 0.1% of the resistor at slow_cold, since vdd*Ron/R is left as the ramp start
xna capa rsta vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnb capb rstb vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends cedro_ramp
