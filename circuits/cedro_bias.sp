.subckt cedro_bias vdd vss pbias

* BETA MULTIPLIER CORE
* lvt mirror on top leaves room for the nfet diode at 1.62 V and 0 C
xmp1 mirror pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* cascode on pbias holds the mirror's drain near vdd - 0.6 V, so the pfet copy does not follow the supply
xmp1c nbias pbias mirror vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp2 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn1c nbias nbias diode_drain vss sky130_fd_pr__nfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ wide and short, so xmn1 keeps 0.14 to 0.17 V (0.13 V at w=16 l=1, 0.10 V at w=16 l=4)
xmn1 diode_drain nbias vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
* four units give the multiplier its ratio K = 4
xmn2a unit_drain nbias source vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmn2b unit_drain nbias source vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmn2c unit_drain nbias source vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmn2d unit_drain nbias source vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrs source vss vss sky130_fd_pr__res_high_po w=1 l=33.4 $ sets 5.08 uA at tt with the cascodes in

* NFET CASCODES
* Every nfet of the multiplier and the output copy sits under an lvt cascode with its gate on
* nbias, so its drain stays about 0.15 V up whatever vdd does. Without them the units' and xmn3's
* drains followed vdd, and the output current rose 5.5% from 1.62 V to 1.98 V at ff and 0 C.
xmn2ca pgate nbias unit_drain vss sky130_fd_pr__nfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ one per unit, like xmn1c over xmn1, so the units see the drain voltage of xmn1
xmn2cb pgate nbias unit_drain vss sky130_fd_pr__nfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmn2cc pgate nbias unit_drain vss sky130_fd_pr__nfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmn2cd pgate nbias unit_drain vss sky130_fd_pr__nfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58

* PBIAS OUTPUT BRANCH
xmn3c pbias nbias output_drain vss sky130_fd_pr__nfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ as xmn1c, and left 0.13 V when pbias falls to 0.28 V
xmn3 output_drain nbias vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmp3 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* START-UP
* The weak pull-up keeps kick high until the core conducts, so the zero-current state cannot hold.
xms1 kick vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ under 1 uA at every corner
xms2 pgate kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms4 pbias kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms3 kick nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends cedro_bias
