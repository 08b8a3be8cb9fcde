* DIVIDERS
* vref and vth at three vint levels and a test-pin step, and the tap resistance of vref from
* 1 uA drawn out of it
vsupply vdd 0 {supply}
xvref vdd 0 vref vlow cedro_vref
vint vint 0 {0.3*supply}
vtst vtst 0 0
iprobe vref 0 0
xthreshold vdd 0 vint vtst vth cedro_threshold
cvth_load vth 0 5f

.control
set num_threads=1
* Each op starts a new plot, so the levels are kept as variables.
op
let level = v(vdd)
set supply_level = "$&level"
let level = v(vref)
set vref_level = "$&level"
let level = v(vth)
set vth_low = "$&level"
let level = 0.6*$supply_level
alter vint dc = $&level
op
let level = v(vth)
set vth_high = "$&level"
alter vtst dc = 0.01
op
let level = v(vth)
set vth_test = "$&level"
alter iprobe dc = 1u
op
let level = ($vref_level - v(vref))/1u
set vref_tap = "$&level"
let vref_ratio = $vref_level/$supply_level
let th_int = ($vth_high - $vth_low)/(0.3*$supply_level)
let th_tst = ($vth_test - $vth_high)/0.01
let th_vdd = ($vth_low - th_int*0.3*$supply_level)/$supply_level
echo "$supply_level $&vref_ratio $&th_vdd $&th_int $&th_tst $vref_tap" >> dividers.data
.endc
