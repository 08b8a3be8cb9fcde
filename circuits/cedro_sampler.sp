.subckt cedro_sampler vdd vss capa capb sum tra trb xa xb

* PHASE INVERTERS
xi1 tran tra vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xj1 tran tra vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xi2 trbn trb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xj2 trbn trb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xi3 xan xa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xj3 xan xa vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xi4 xbn xb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xj4 xbn xb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* SAMPLING CAPACITORS
* c0 top plate, c1 bottom plate on vss, 2 fF/um2 on (9.8+0.15)^2 gives 198 fF
* The charge that reaches sum outside the transfers sets the held sample's offset from vref, and
* part of it does not scale with vdd. Doubling Cs from 99 fF halved the change of that offset from
* 1.62 V to 1.98 V, from 0.63 mV to 0.30 mV at tt.
xcsa topa vss sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
xcsb topb vss sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8

* TRACK SWITCHES
* The track switch is an nfet alone. Near 0.4 vdd a pfet adds little conductance, and its channel charge moved the sample by 0.2% of vdd across the supply at ff and 85 C.
xnta capa tra topa vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntb capb trb topb vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* INJECTION DUMMIES
* half-width shorted nfets, driven by the complement, take back the channel charge that the track nfet leaves on Cs
xdta topa tran topa vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdtb topb trbn topb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* TRANSFER SWITCHES
xnxa topa xa sum vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpxa topa xan sum vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnxb topb xb sum vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpxb topb xbn sum vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends cedro_sampler
