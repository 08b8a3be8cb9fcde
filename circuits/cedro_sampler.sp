.subckt cedro_sampler vdd vss capa capb sum tra trb xa xb

* PHASE INVERTERS
xi1 tran tra vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xj1 tran tra vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xi2 trbn trb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xj2 trbn trb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xi5 trad tran vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xj5 trad tran vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xi6 trbd trbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xj6 trbd trbn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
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
* An lvt device keeps more overdrive at 1.62 V. At w=5 the growth of its lag at low supply (67 to 90 ps at tt) is best offset by its turn-off error across the corners. Wider switches lose at fast_hot, where the channel charge dominates.
xnta capa tra topa vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xntb capb trb topb vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* INJECTION CANCELLATION
* MIM capacitors rather than dummy switches return the channel charge, because their charge
* scales exactly with vdd while a dummy's falls short by its threshold. The net 1.7 fF is below
* the smallest MIM, so the one on tran is offset by one on a delayed copy of it.
* The tran capacitor is larger than the 1.33 um that the schematic needs. It also returns the
* charge of the drawn switch's drain-source capacitance (1.48 fF in the extraction, which the kit
* model lacks), through which capa's reset pulls the held sample down by 0.4 vdd times it. At
* 1.36 um rather than 1.41 um it leaves part of that charge, which centres the period on its
* equation across the corners against the OTA's systematic offset.
xcpa topa tran sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36
xcpb topb trbn sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36
xcna topa trad sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xcnb topb trbd sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* TRANSFER SWITCHES
xnxa topa xa sum vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpxa topa xan sum vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnxb topb xb sum vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpxb topb xbn sum vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends cedro_sampler
