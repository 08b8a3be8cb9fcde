.subckt cedro_integrator vdd vss vref sum vint hold chop pbias

xota vdd vss vref sum vint chop pbias cedro_ota

* INTEGRATING CAPACITOR
* bottom plate on vint, the driven side, so its parasitic stays off sum
xci sum vint sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 400 fF, twice Cs

* HOLD SWITCH
xhi holdb hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhp holdb hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=1.84 ps=1.84
* longer than minimum to keep the off-state leakage into sum small at 85 C
xhn sum hold vint vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhpp sum holdb vint vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends cedro_integrator
