Block supply currents at the operating point
vbias vddbias 0 {vdd}
vvref vddvref 0 {vdd}
vthreshold vddthreshold 0 {vdd}
vota vddota 0 {vdd}
xbias vddbias 0 pbias cedro_bias
xvref vddvref 0 vref vlow cedro_vref
xthreshold vddthreshold 0 vref 0 vth cedro_threshold
xota vddota 0 vref out out 0 pbias cedro_ota
.control
set num_threads=1
op
let bias_ua = -i(vbias)*1e6
let vref_ua = -i(vvref)*1e6
let threshold_ua = -i(vthreshold)*1e6
let ota_ua = -i(vota)*1e6
print bias_ua vref_ua threshold_ua ota_ua
.endc
.end
