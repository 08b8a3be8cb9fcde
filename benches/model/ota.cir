* OTA
* The integrator's amplifier held at its balance by a slow loop from its output to inn, loaded
* by the threshold divider, so that AC at 1 Hz gives its open-loop gain, in both chop states;
* then the held integrator, whose output is the hold level of vint.
vsupply vdd 0 {supply}
xbias vdd 0 pbias cedro_bias
xvref vdd 0 vref vlow cedro_vref
vinp inp vref dc 0 ac 1
vchop chop 0 0
xota vdd 0 inp inn out chop pbias cedro_ota
rfeedback out inn 1g
cfeedback inn 0 1
xload vdd 0 out 0 load_vth cedro_threshold
xheld vdd 0 vref held_sum held_vint vdd chop pbias cedro_integrator
xheld_load vdd 0 held_vint 0 held_vth cedro_threshold

.control
set num_threads=1
* Each analysis starts a new plot, so the levels are kept as variables.
* CHOP STATES
op
let level = v(vdd)
set supply_level = "$&level"
let level = v(inn) - v(vref)
set offset = "$&level"
let level = v(out)
set balance = "$&level"
let level = v(held_vint)
set hold = "$&level"
ac lin 1 1 1
let gain = mag(v(out))
echo "$supply_level 0 $offset $balance $hold $&gain" >> ota.data
alter vchop dc = $supply_level
op
let level = v(inn) - v(vref)
set offset = "$&level"
let level = v(out)
set balance = "$&level"
let level = v(held_vint)
set hold = "$&level"
ac lin 1 1 1
let gain = mag(v(out))
echo "$supply_level 1 $offset $balance $hold $&gain" >> ota.data
.endc
