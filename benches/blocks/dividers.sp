Divider ratios and currents
vsupply vdd 0 {vdd}
vvint vint 0 {0.5*vdd}
xvref vdd 0 vref vlow cedro_vref
vdd1 vdd1 0 {vdd}
xthreshold vdd1 0 vint 0 vth cedro_threshold
vdd2 vdd2 0 {vdd}
vint2 vint2 0 0
xthreshold2 vdd2 0 vint2 0 vth2 cedro_threshold
.control
set num_threads=1
op
let vref_ratio = v(vref)/v(vdd)
let vlow_ratio = v(vlow)/v(vdd)
let vref_ua = -i(vsupply)*1e6
let threshold_ua = -i(vdd2)*1e6
let vth0_ratio = v(vth2)/v(vdd2)
let beta = (v(vth) - v(vth2))/v(vint)
print vref_ratio vlow_ratio vref_ua threshold_ua vth0_ratio beta
.endc
.end
