.subckt cedro_window vdd vss inp inn out pbias

* TAIL 5 uA
xmt1 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* INPUT PAIR
* The pair and its mirror sit near 0.2 vdd, where short standard nfet loads left the pair in
* triode and its offset near 70 mV rms. Long lvt loads keep the pair in saturation, and the
* larger areas bring the offset down to about 10 mV rms.
xmp1 diode inp tail tail sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp2 first inn tail tail sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn1 diode diode vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2 first diode vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SECOND STAGE 5 uA
* an inverter straight on the first stage would conduct while the ramp is above vlow, because that node only rises to about vlow plus one source-gate voltage
xmn3 second first vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xml1 second pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* OUTPUT INVERTER
xmn4 out second vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp4 out second vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

.ends cedro_window
