.subckt cedro_bias vdd vss pbias

* BETA MULTIPLIER CORE
* lvt mirror on top leaves room for the nfet diode at 1.62 V and 0 C
xmp1 mirror pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* cascode on pbias holds the mirror's drain near vdd - 0.6 V, so the current does not follow the supply
xmp1c nbias pbias mirror vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp2 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ long, so pbias moves under 4% from 1.62 to 1.98 V
* four units give the multiplier its ratio K = 4
xmn2a pgate nbias source vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmn2b pgate nbias source vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmn2c pgate nbias source vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmn2d pgate nbias source vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrs source vss vss sky130_fd_pr__res_high_po w=1 l=33.5 $ sets 5 uA at tt

* PBIAS OUTPUT BRANCH
xmn3 pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmp3 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* START-UP
* The weak pull-up keeps kick high until the core conducts, so the zero-current state cannot hold.
xms1 kick vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ well under 1 uA
xms2 pgate kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms4 pbias kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms3 kick nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends cedro_bias
