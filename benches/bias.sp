Bias start-up from a supply ramp
.param ramp=10u
.param tstop={ramp+20u}
.param maxstep={ramp/5000}

* SUPPLY RAMP
vsupply vdd 0 pwl(0 0 {ramp} {vdd})

xbias vdd 0 pbias cedro_bias

* UNIT MIRROR LOAD
xload out pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vsense out 0 0.6

.tran 1n {tstop} 0 {maxstep}
.save v(vdd) i(vsense)

.control
set num_threads=1
run
meas tran t162 when v(vdd)=1.62 cross=1
let iload = i(vsense)
let ifinal = iload[length(iload)-1]
let err = abs(iload/ifinal - 1) - 0.05
let bad = err gt 0
let tbad = vecmax(time*bad)
let start_us = 0
if tbad > t162
  meas tran tsettle when err=0 cross=last
  let start_us = (tsettle - t162)*1e6
end
meas tran iat162 find i(vsense) at=t162
let error_at_162_pct = 100*(iat162/ifinal - 1)
let ifinal_ua = ifinal*1e6
print ifinal_ua error_at_162_pct
print start_us
.endc
.end
