cedro_cmp input noise at balance

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vss vss 0 0
ibias pbias 0 5u
xmb pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* INPUTS AT 0.4 VDD
* both gates sit on the same node, so the symmetric first stage rests at balance
vin inp vin dc 0 ac 1
r1 vdd vin 60k
r2 vin 0 40k
cf vin 0 10p
rn inn vin 1
xc vdd vss inp inn out pbias cedro_cmp
cl out 0 10f

.control
set num_threads=1
op
ac dec 20 100k 10g
meas ac gain1 max vdb(xc.first) from=100k to=1meg
meas ac f3 when vdb(xc.first)=gain1-3 fall=1

* first-stage output noise over its own band, referred back by its gain; below 100 kHz the error loop removes it
noise v(xc.first) vin dec 20 100k 10g
setplot noise1
let density1m_nv = inoise_spectrum[20]*1e9
let density10m_nv = inoise_spectrum[40]*1e9
let density100m_nv = inoise_spectrum[60]*1e9
setplot noise2
let stage_mv = onoise_total/10^(ac1.gain1/20)*1e3

* input-referred over the decision band, about 1/(2 delay) for a 3.5 ns delay
noise v(xc.first) vin dec 20 100k 150meg
setplot noise4
let noise_mv = inoise_total*1e3
let f3_mhz = ac1.f3*1e-6
echo "gain1_db = $&ac1.gain1"
echo "f3_mhz = $&f3_mhz"
echo "noise_mv = $&noise_mv"
echo "stage_mv = $&noise2.stage_mv"
echo "density1m_nv = $&noise1.density1m_nv"
echo "density10m_nv = $&noise1.density10m_nv"
echo "density100m_nv = $&noise1.density100m_nv"
.endc

.end
