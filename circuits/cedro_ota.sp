.subckt cedro_ota vdd vss inp inn out chop pbias

* LOCAL BIAS
* The tail and the output load run from a wide lvt diode, so their saturation voltage stays near 0.1 V at 1.62 V and 0 C.
* At w=16 the load's vdsat reached 0.21 V at ff and 85 C. With vint at 1.3 V and vdd at 1.62 V it then sat 0.32 V
* from vdd, its conductance rose eightfold, and the loop gain fell to 57.4 dB. At w=48 its vdsat there is 0.14 V.
xmb1 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb2 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb3 ptail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb4 ptail ptail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ three times w, a third of the density

* CHOP CLOCK
xmci chopb chop vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmcp chopb chop vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=1.84 ps=1.84

* INPUT CHOPPER
* chop low: inn drives side a, whose drain is the mirror diode
xsi1n inn chopb gatea vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsi1p inn chop gatea vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsi2n inp chopb gateb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsi2p inp chop gateb vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsi3n inn chop gateb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsi3p inn chopb gateb vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsi4n inp chop gatea vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsi4p inp chopb gatea vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* FIRST STAGE
xmt1 tail ptail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ one diode current each
xmt2 tail ptail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58
* wells on the tail to avoid body effect in the 0.27 V headroom
* The input gates swap between sum and vref at every chop and carry their charge with them.
* At w=16 l=2 this moved the held sample by 1.9 mV between 1.62 V and 1.98 V, at w=8 l=1 by 0.6 mV.
* w=6.93 l=1.155 keeps the 8 um2 gate of w=8 l=1. The pair's conductance, which sets the first stage's gain,
* falls by a fifth for 9% of its gm.
xm1a draina gatea tail tail sky130_fd_pr__pfet_01v8_lvt w=6.93 l=1.155 ad=2.01 as=2.01 pd=14.44 ps=14.44
xm1b drainb gateb tail tail sky130_fd_pr__pfet_01v8_lvt w=6.93 l=1.155 ad=2.01 as=2.01 pd=14.44 ps=14.44
* The mirror runs at the gain devices' density (W/L 8 for one diode current against 24 for three),
* so its diode sits 7 to 20 mV under stage1, and the offset that chopping leaves is +0.2 to +0.4 mV
* and moves 0.05 mV or less with the supply. At w=8 l=4 the diode sat 67 to 100 mV above stage1,
* and at fs, 85 C and 1.62 V, where the first stage's gain fell to 27 dB, the offset reached -3.3 mV
* and moved 0.8 mV from 1.8 V. l=3 rather than the gain devices' l=2 keeps 1.1 dB more loop gain;
* l=4 costs 4 degrees more phase margin and slows the settling after each chop edge.
xm2a draina mirror vss vss sky130_fd_pr__nfet_01v8 w=24 l=3 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ W/L 8, the gain devices' density
xm2b drainb mirror vss vss sky130_fd_pr__nfet_01v8 w=24 l=3 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ W/L 8, the gain devices' density

* MIRROR CHOPPER
* chop low: side a is the diode and side b drives the second stage
xsm1n draina chopb mirror vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsm1p draina chop mirror vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsm2n drainb chop mirror vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsm2p drainb chopb mirror vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsm3n drainb chopb stage1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsm3p drainb chop stage1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsm4n draina chop stage1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsm4p draina chopb stage1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SECOND STAGE
* With vint at 0.3 V the gain devices sit 0.3 V above vss. At w=8 l=4 their vdsat reached 0.19 V at
* fast_hot and the loop gain fell to 61.1 dB. At w=16 l=2 they run in weak inversion with two thirds
* more gm for the same gate area, and the mirror above now runs at their density. Longer gain devices
* load stage1 and cost phase margin (47 degrees at fast_hot with w=24 l=3).
* The offset that chopping leaves, and its change with vdd, reach the oscillator's supply shift, so
* any change here reruns the supply bench at tt, fast_hot and the crossings.
xm3a out stage1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm3b out stage1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm3c out stage1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm4a out ptail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=4 ad=27.84 as=27.84 pd=192.58 ps=192.58 $ one diode current each
xm4b out ptail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=4 ad=27.84 as=27.84 pd=192.58 ps=192.58
xm4c out ptail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=4 ad=27.84 as=27.84 pd=192.58 ps=192.58

* COMPENSATION
xrz stage1 zero vss sky130_fd_pr__res_high_po w=0.69 l=43 $ near 20 kOhm, puts the zero in the left half plane
xcc zero out sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1 $ 0.3 pF
.ends cedro_ota
