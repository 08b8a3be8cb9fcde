* GATES
* Every gate takes its widths as parameters, with diffusion areas drawn for a single finger.

.subckt cedro_inv a y vdd vss wn=0.42 wp=0.84 l=0.15
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends cedro_inv

.subckt cedro_nor2 a b y vdd vss wn=0.42 wp=1.68
xna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xpa s a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpb y b s vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends cedro_nor2

.subckt cedro_nor4 a b c d y vdd vss wn=0.42 wp=3.36
xna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnc y c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnd y d vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xpd s1 d vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpc s2 c s1 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpb s3 b s2 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpa y a s3 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends cedro_nor4

* y = not((a or b) and c), with a next to the output in both networks
.subckt cedro_oai21 a b c y vdd vss wn=1 wp=2
xna s a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnb s b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnc y c s vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xpb t b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpa y a t vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w={wp/2} l=0.15 ad={0.145*wp} as={0.145*wp} pd={wp+0.58} ps={wp+0.58}
.ends cedro_oai21

* y = not((a1 and a2) or b)
.subckt cedro_aoi21 a1 a2 b y vdd vss wn=0.84 wp=1.68
xna1 y a1 s vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xna2 s a2 vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn/2} l=0.15 ad={0.145*wn} as={0.145*wn} pd={wn+0.58} ps={wn+0.58}
xpa1 t a1 vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpa2 t a2 vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpb y b t vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends cedro_aoi21

* y = not((a1 and a2) or (b1 and b2))
.subckt cedro_aoi22 a1 a2 b1 b2 y vdd vss wn=0.84 wp=1.68
xna1 y a1 sa vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xna2 sa a2 vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnb1 y b1 sb vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnb2 sb b2 vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xpa1 t a1 vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpa2 t a2 vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpb1 y b1 t vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpb2 y b2 t vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends cedro_aoi22

* Master transparent while clk is low, slave while it is high. Clocked inverters, with the clock
* devices next to the output, cannot race through on a clock overlap, because during one only
* pull-ups or only pull-downs conduct. Each storage node keeps its level through a long-channel
* inverter that the clocked inverter must override. With l=1 keepers and 0.84 um pull-ups, the
* keeper's nfet held the master at 0.5 V at sf, 0 C and 1.62 V, and the flip-flop stopped. With
* l=3 keepers and 1.68 um pull-ups the clocked stage keeps 49 uA or more in hand at sf and fs
* at -40 and 0 C, at ss and -40 C and at ff and 85 C, in both directions.
.subckt cedro_dff d clk clk_n master master_n q q_n vdd vss wn=0.42 wp=1.68
xmaster_p1 mp d vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmaster_p2 master_n clk mp vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmaster_n2 master_n clk_n mn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmaster_n1 mn d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmaster_fwd master_n master vdd vss cedro_inv
xmaster_keep master master_n vdd vss cedro_inv wn=0.42 wp=0.42 l=3
xslave_p1 sp master_n vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xslave_p2 q clk_n sp vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xslave_n2 q clk sn vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xslave_n1 sn master_n vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xslave_fwd q q_n vdd vss cedro_inv wn=0.84 wp=1.68
xslave_keep q_n q vdd vss cedro_inv wn=0.42 wp=0.42 l=3
.ends cedro_dff

.subckt cedro_logic vdd vss cmp window hold pbias rsta rstb sela selb tra trb xa xb chop clk

* TOGGLE CLOCK
* cmp XOR fire, so that with cmp stuck high a watchdog fire still gives a rising clock when the
* timer clears itself
xcmp_inv cmp cmp_n vdd vss cedro_inv
xtoggle cmp fire cmp_n fire_n toggle vdd vss cedro_aoi22
xtoggle_inv toggle toggle_n vdd vss cedro_inv wn=0.84 wp=1.68

* STATE FLIP-FLOP
* state high while capa ramps. Its data input is its own inverse, so each rising toggle flips it.
* The slave drives the seed's gate and three buffers. At its default width, state rose 3.5 ns
* after a trip and fell 1.0 ns after one at slow_cold and 1.62 V.
xstate state_n toggle toggle_n state_master state_master_n state state_n vdd vss cedro_dff wn=0.84 wp=2.5
xstate_seed vdd state vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lifts state with vdd at power-up
xq_buf state_n q vdd vss cedro_inv wn=0.84 wp=1.68 $ about eight gate loads each
xqn_buf state qn vdd vss cedro_inv wn=0.84 wp=1.68

* DELAYED COPIES
xqd_delay1 q qd_mid vdd vss cedro_inv wp=0.42 l=0.8 $ about 0.6 ns for the reset gap
xqd_delay2 qd_mid qd vdd vss cedro_inv wp=0.42 l=0.8
xqdn_inv qd qdn vdd vss cedro_inv
xqm_delay1 qd qm_mid vdd vss cedro_inv wp=0.42 l=1.2 $ about 1.7 ns more for the multiplexer gap
xqm_delay2 qm_mid qm vdd vss cedro_inv wp=0.42 l=1.2
xqmn_inv qm qmn vdd vss cedro_inv

* RESETS AND TRACK SWITCHES
* The sampling edge (tra, trb falling) and the ramp start (rstb, rsta falling) come from one
* q or qn input through the same gate position and the same output stage. Keep these four
* paths identical, because their skew is not cancelled anywhere in the loop.
xrstb_gate q vss qd rstb_n vdd vss cedro_oai21
xrstb_buf rstb_n rstb vdd vss cedro_inv wn=1.5 wp=3
xtra_gate q idle_a xa_late_n tra_n vdd vss cedro_oai21
xtra_buf tra_n tra vdd vss cedro_inv wn=1.5 wp=3
xrsta_gate qn vss qdn rsta_n vdd vss cedro_oai21
xrsta_buf rsta_n rsta vdd vss cedro_inv wn=1.5 wp=3
xtrb_gate qn idle_b xb_late_n trb_n vdd vss cedro_oai21
xtrb_buf trb_n trb vdd vss cedro_inv wn=1.5 wp=3

* TRANSFER SWITCHES
* A transfer opens once its track switch is off and chop has moved, and closes at the next
* toggle or when its side is marked idle. The track switch closes again only after the transfer
* switch has opened. The gate reads tra itself as well as q: with q alone, two toggles 4 ns apart
* found chop not yet moved from the toggle before, and xa rose as tra fell (logic bench at sf,
* 0 C, 1.62 V).
xxa_gate tra q chop idle_a xa vdd vss cedro_nor4
xxa_delay xa xa_late_n vdd vss cedro_inv wp=0.42 l=1
xxb_gate trb qn chop_n idle_b xb vdd vss cedro_nor4
xxb_delay xb xb_late_n vdd vss cedro_inv wp=0.42 l=1

* TRANSFER DONE
* window_state takes q at each rising window edge, which comes when cmp2 sees the active ramp
* cross vlow. A side whose capacitor is in reset is done once window_state has caught the
* present state. An edge rather than the window level marks it, because the window still
* stands high from the old ramp for up to a cmp2 delay after the multiplexer switches, and a
* repeated edge only takes the same state again.
xwindow_inv window window_n vdd vss cedro_inv
xwindow_state q window window_n window_master window_master_n window_state window_state_n vdd vss cedro_dff
xidle_a_gate window_state_n qdn hold_int idle_a_n vdd vss cedro_aoi21
xidle_a_inv idle_a_n idle_a vdd vss cedro_inv
xidle_b_gate window_state qd hold_int idle_b_n vdd vss cedro_aoi21
xidle_b_inv idle_b_n idle_b vdd vss cedro_inv

* HOLD RELEASE
* hold_int rises with hold at once, but falls only while the capacitor in reset is marked done.
* A release early in a half period would otherwise open the track switch on a capacitor that
* rsta or rstb is emptying and transfer a false 0 V sample. The first sample after a release is
* taken at the next toggle.
xbusy_gate window_state_n qdn window_state qd busy vdd vss cedro_aoi22
xhold_gate hold_int busy hold hold_int_n vdd vss cedro_aoi21
xhold_inv hold_int_n hold_int vdd vss cedro_inv

* MULTIPLEXER SELECT AND CHOPPER
* Each select waits for the other's delayed copy, and chop is sela's delayed copy, so chop moves
* only between the multiplexer's two gates and outside every transfer.
xsela_gate qmn selb_late sela vdd vss cedro_nor2
xsela_delay sela sela_mid vdd vss cedro_inv wp=0.42 l=1 $ about 1 ns between the selects
xsela_late sela_mid chop vdd vss cedro_inv wn=0.84 wp=1.68 $ drives the chopper
xselb_gate qm chop selb vdd vss cedro_nor2
xselb_delay selb selb_mid vdd vss cedro_inv wp=0.42 l=1
xselb_late selb_mid selb_late vdd vss cedro_inv wn=0.84 wp=1.68
xchop_inv chop chop_n vdd vss cedro_inv

* WATCHDOG
* four unit mirrors in series give about 1.25 uA
xtimer_src1 timer_s1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtimer_src2 timer_s2 pbias timer_s1 vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtimer_src3 timer_s3 pbias timer_s2 vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtimer_src4 timer pbias timer_s3 vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtimer_cap timer vss sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5 $ about 0.34 pF sets 220 ns
* restart while q and qm differ
xrestart_gate q qm qn qmn restart vdd vss cedro_aoi22
xtimer_clear timer restart vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ empties the timer within the restart pulse
xfire_sense timer fire_n vdd vss cedro_inv wp=0.42 l=0.5 $ long channel limits the current near the trip
xfire_inv fire_n fire vdd vss cedro_inv
* The timer ramps at only 4 mV/ns. It is pulled up once it trips, so fire snaps high and
* the toggle gate sees a clean edge.
xfire_snap timer fire_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ a tenth of the clearing device
* The timer also clears itself a few nanoseconds after it fires, so a pulse lost while the supply
* is still rising is sent again one timeout later. With cmp stuck high the fire pulse is the
* toggle's low time, in which the state flip-flop's master must flip: at slow_cold it flips
* 0.4 ns into a 6.3 ns pulse. l=1.3 here gave 2.7 ns, which an earlier master needed whole.
xfire_retry1 fire fire_retry_mid vdd vss cedro_inv wp=0.42 l=2.6
xfire_retry2 fire_retry_mid fire_retry vdd vss cedro_inv wp=0.42 l=2.6
xtimer_retry timer fire_retry vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CLOCK OUTPUT
xclk_pre state clk_n vdd vss cedro_inv wn=0.84 wp=1.68
xclk_buf clk_n clk vdd vss cedro_inv wn=2.5 wp=5 $ drives 50 fF in about 200 ps

.ends cedro_logic
