Integrator OTA loop gain in the transfer configuration
* Middlebrook double injection at the OTA's inn gate, so the OTA's own input capacitance loads sum.
* A huge inductor and a shift source close the loop at DC only, placing vint at the chosen level.
* Below about 10 Hz the gmin conductances on sum outweigh its 600 fF, so the DC gain is read on the
* plateau between 10 Hz and 1 kHz, more than a decade under the dominant pole.

.subckt loop vdd chopin params: level=0.3 acv=0 aci=0
xbias vdd 0 pbias cedro_bias
xvref vdd 0 vref vlow cedro_vref
xota vdd 0 vref inn out chopin pbias cedro_ota
xthreshold vdd 0 out 0 vth cedro_threshold
xci out sum sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcs sum 0 sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
vinj inn sum dc 0 ac {acv}
iinj 0 sum dc 0 ac {aci}
lbreak out shifted 1e18
vshift shifted sum dc {level - 0.4*vdd}
.ends loop

vsupply vdd 0 {vdd}
vhigh chophigh 0 {vdd}

* LOOPS
* voltage and current injection for each chop state and vint level
xvlow0 vdd 0 loop level=0.3 acv=1
xilow0 vdd 0 loop level=0.3 aci=1
xvlow1 vdd chophigh loop level=0.3 acv=1
xilow1 vdd chophigh loop level=0.3 aci=1
xvhigh0 vdd 0 loop level=1.3 acv=1
xihigh0 vdd 0 loop level=1.3 aci=1
xvhigh1 vdd chophigh loop level=1.3 acv=1
xihigh1 vdd chophigh loop level=1.3 aci=1

* OFFSET
* one OTA in both chop states; the mean of the two is what chopping leaves
vchopoffset chopoffset 0 {vdd}
xoffset vdd chopoffset loop level=0.8

.control
set num_threads=1
op
let first = 1000*(v(xoffset.inn) - v(xoffset.vref))
set first = "$&first"
alter vchopoffset dc = 0
op
let vos_chop0_mv = 1000*(v(xoffset.inn) - v(xoffset.vref))
let vos_chop1_mv = $first
let vos_chopped_mv = (vos_chop1_mv - vos_chop0_mv)/2
let vos_residual_mv = (vos_chop1_mv + vos_chop0_mv)/2
print vos_chop0_mv vos_chop1_mv vos_chopped_mv vos_residual_mv

ac dec 20 1 1e9

* low0
let tv = -v(xvlow0.sum)/v(xvlow0.inn)
let ib = v.xilow0.vinj#branch
let ti = (1 + ib)/(-ib)
let tlow0 = (tv*ti - 1)/(tv + ti + 2)
let dblow0 = db(tlow0)
let phlow0 = 180/pi*cph(tlow0)
meas ac gain_low0 max dblow0 from=10 to=1000
meas ac unity_low0 when dblow0=0 fall=1
meas ac phase_low0 find phlow0 when dblow0=0 fall=1
let margin_low0 = 180 + phase_low0

* low1
let tv = -v(xvlow1.sum)/v(xvlow1.inn)
let ib = v.xilow1.vinj#branch
let ti = (1 + ib)/(-ib)
let tlow1 = (tv*ti - 1)/(tv + ti + 2)
let dblow1 = db(tlow1)
let phlow1 = 180/pi*cph(tlow1)
meas ac gain_low1 max dblow1 from=10 to=1000
meas ac unity_low1 when dblow1=0 fall=1
meas ac phase_low1 find phlow1 when dblow1=0 fall=1
let margin_low1 = 180 + phase_low1

* high0
let tv = -v(xvhigh0.sum)/v(xvhigh0.inn)
let ib = v.xihigh0.vinj#branch
let ti = (1 + ib)/(-ib)
let thigh0 = (tv*ti - 1)/(tv + ti + 2)
let dbhigh0 = db(thigh0)
let phhigh0 = 180/pi*cph(thigh0)
meas ac gain_high0 max dbhigh0 from=10 to=1000
meas ac unity_high0 when dbhigh0=0 fall=1
meas ac phase_high0 find phhigh0 when dbhigh0=0 fall=1
let margin_high0 = 180 + phase_high0

* high1
let tv = -v(xvhigh1.sum)/v(xvhigh1.inn)
let ib = v.xihigh1.vinj#branch
let ti = (1 + ib)/(-ib)
let thigh1 = (tv*ti - 1)/(tv + ti + 2)
let dbhigh1 = db(thigh1)
let phhigh1 = 180/pi*cph(thigh1)
meas ac gain_high1 max dbhigh1 from=10 to=1000
meas ac unity_high1 when dbhigh1=0 fall=1
meas ac phase_high1 find phhigh1 when dbhigh1=0 fall=1
let margin_high1 = 180 + phase_high1

* WORST CASE
let gain_db = vector(4)
let margin = vector(4)
let gain_db[0] = gain_low0
let margin[0] = margin_low0
let gain_db[1] = gain_low1
let margin[1] = margin_low1
let gain_db[2] = gain_high0
let margin[2] = margin_high0
let gain_db[3] = gain_high1
let margin[3] = margin_high1
let dc_gain_db = vecmin(gain_db)
let phase_margin_deg = vecmin(margin)
print dc_gain_db
print phase_margin_deg
.endc
.end
