* INTEGRATOR WITH ITS CHOPPER CLOCKED
* The integrator alone, out of hold, sum loaded as between transfers. Every charge that reaches
* sum ends on Ci, so a known 2 fC from the bench's current source first calibrates the step of
* sum less vint, and then each chop edge gives its own charge. The charge that the OTA draws
* from vref is integrated on 1 pF.
vsupply vdd 0 {supply}
xbias vdd 0 pbias cedro_bias
xvref vdd 0 vref vlow cedro_vref
xthreshold vdd 0 vint 0 vth cedro_threshold
cvth_load vth 0 5f
xintegrator vdd 0 vref_ota sum vint hold chop pbias cedro_integrator

* VREF CHARGE
vmeter vref vref_ota 0
fmeter 0 charge vmeter 1
ccharge charge 0 1p
rcharge charge 0 1e12

* WIRE LOADS
cwsum sum 0 8f
cwvint vint 0 6f
cwchop chop 0 3f

vhold hold 0 pwl(0 {supply} {release} {supply} {release+2n} 0)

* CHOP EDGES
* chop_in is written by the bench and passes copies of the logic's last two chop inverters
xchop1_n chop_n chop_in 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xchop1_p chop_n chop_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xchop2_n chop chop_n 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xchop2_p chop chop_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

.control
set num_threads=1
save v(sum) v(vint) v(charge) v(chop)
tran 20p {stop} 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata integrator.data v(sum) v(vint) v(charge) v(chop)
.endc
