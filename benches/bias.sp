Bias start-up from a supply ramp, against a copy forced to its working point
.param ramp=10u
.param tstop={ramp+20u}
.param maxstep={ramp/5000}

* SUPPLY RAMP
vsupply vdd 0 pwl(0 0 {ramp} {vdd})
xbias vdd 0 pbias cedro_bias

* UNIT MIRROR LOAD
xload out pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vsense out 0 0.6

* REFERENCE
* The same block on a steady supply, started by nodesets near its working point, gives the
* current of this corner. The ramped copy is judged against it, never against its own end.
vsteady steady 0 {vdd}
xreference steady 0 reference_pbias cedro_bias
xreference_load reference_out reference_pbias steady steady sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vreference reference_out 0 0.6
.nodeset v(reference_pbias)={vdd-1.28} v(xreference.nbias)=0.63 v(xreference.pgate)={vdd-0.78}
+ v(xreference.mirror)={vdd-0.52} v(xreference.source)=0.06 v(xreference.kick)=0.03

.tran 1n {tstop} 0 {maxstep}
.save v(vdd) i(vsense) i(vreference)

.control
set num_threads=1
run
meas tran t162 when v(vdd)=1.62 cross=1
let iload = i(vsense)
let iexpected = i(vreference)
let err = abs(iload/iexpected - 1) - 0.05
let bad = err gt 0
let tbad = vecmax(time*bad)
let tend = time[length(time)-1]
* A copy that never starts is given the whole run and 1 ms more.
let start_us = 0
if tbad ge tend
  let start_us = (tend - t162)*1e6 + 1000
else
  if tbad > t162
    meas tran tsettle when err=0 cross=last
    let start_us = (tsettle - t162)*1e6
  end
end
let expected_ua = iexpected[length(iexpected)-1]*1e6
let reached_ua = iload[length(iload)-1]*1e6
print expected_ua reached_ua
print start_us
.endc
.end
