.subckt cedro_ota vdd vss inp inn out chop pbias

* LOCAL BIAS
* Near 1.9 uA a branch, so that 31 of the 35 uA reach the signal path.
* The lvt diode runs at a third of the first cut's density, so every lvt mirror from ptail keeps
* its saturation voltage near 0.15 V at ff, 85 C and 1.62 V, where vint = 1.3 V leaves 0.32 V.
xmb1 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb2 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb3 ptail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb4 ptail ptail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58

* CHOP PHASES
* The input switches break before they make. With chopb from one inverter, the switches of both
* phases were on together for about 90 ps at each rising chop, and in that time the chop edge
* pumped 0.2 fC a period from sum into vref, growing with the supply.
* pha is chop low and phb chop high. Each turns on only after the other's inverted copy has
* turned its pmos off, so the gap is three gate delays.
xgi1n chopn chop vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgi1p chopn chop vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xga1n pha chop vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xga2n pha phblate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xga1p pas chop vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xga2p pha phblate pas vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xgb1n phb chopn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgb2n phb phalate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgb1p pbs chopn vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xgb2p phb phalate pbs vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xgan phan pha vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgap phan pha vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgaln phalate phan vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgalp phalate phan vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgbn phbn phb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgbp phbn phb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgbln phblate phbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgblp phblate phbn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* INPUT CHOPPER
* pha: inn drives side a, whose drain is the mirror diode
xsi1n inn pha gatea vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsi1p inn phan gatea vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsi2n inp pha gateb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsi2p inp phan gateb vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsi3n inn phb gateb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsi3p inn phbn gateb vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsi4n inp phb gatea vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsi4p inp phbn gatea vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* FIRST STAGE
* 3 uA a side. The pair is in weak inversion, so its gain does not need the current.
* wells on the tail to avoid body effect in the 0.27 V headroom
xmt1 tail ptail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=19 l=2 ad=5.51 as=5.51 pd=38.58 ps=38.58
xmt2 tail ptail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=19 l=2 ad=5.51 as=5.51 pd=38.58 ps=38.58
xm1a draina gatea tail tail sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ l=2 halves the pair's gds against l=1
xm1b drainb gateb tail tail sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* short mirror, so its pole sits well above the loop's unity gain
xm2a draina mirror vss vss sky130_fd_pr__nfet_01v8 w=12 l=1.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm2b drainb mirror vss vss sky130_fd_pr__nfet_01v8 w=12 l=1.5 ad=3.48 as=3.48 pd=24.58 ps=24.58

* MIRROR CHOPPER
* pha: side a is the diode and side b drives the second stage
xsm1n draina pha mirror vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsm1p draina phan mirror vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsm2n drainb phb mirror vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsm2p drainb phbn mirror vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsm3n drainb pha stage1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsm3p drainb phan stage1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsm4n draina phb stage1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsm4p draina phbn stage1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SECOND STAGE
* The nfets run at the mirror's current density (each is two mirror units), so stage1 sits at the
* diode voltage. Any other density leaves an offset that chopping cannot remove, because it is
* the same in both states. Near 0.1 V of saturation voltage keeps them saturated at vint = 0.3 V.
xm3a out stage1 vss vss sky130_fd_pr__nfet_01v8 w=24 l=1.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
xm3b out stage1 vss vss sky130_fd_pr__nfet_01v8 w=24 l=1.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
xm3c out stage1 vss vss sky130_fd_pr__nfet_01v8 w=24 l=1.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
xm3d out stage1 vss vss sky130_fd_pr__nfet_01v8 w=24 l=1.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
* 25 uA, since R3's 540 kOhm path to vth, not the devices, loads vint most
xm4a out ptail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=74 l=4 ad=21.46 as=21.46 pd=148.58 ps=148.58
xm4b out ptail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=74 l=4 ad=21.46 as=21.46 pd=148.58 ps=148.58
xm4c out ptail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=74 l=4 ad=21.46 as=21.46 pd=148.58 ps=148.58
xm4d out ptail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=74 l=4 ad=21.46 as=21.46 pd=148.58 ps=148.58

* COMPENSATION
xrz stage1 zero vss sky130_fd_pr__res_high_po w=0.69 l=43 $ near 20 kOhm, puts the zero in the left half plane
xcc zero out sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1 $ 0.3 pF
.ends cedro_ota
