OTA supply current in the integrator's loop
vsupply vdd 0 {vdd}
xbias vdd 0 pbias cedro_bias
xvref vdd 0 vref vlow cedro_vref
vamota vdd vddota 0
xota vddota 0 vref sum out 0 pbias cedro_ota
xthreshold vdd 0 out 0 vth cedro_threshold
xci out sum sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* DC LOOP
* vint held at 0.8 V
lbreak out shifted 1e18
vshift shifted sum dc {0.8 - 0.4*vdd}

.control
set num_threads=1
op
let ota_ua = 1e6*i(vamota)
print ota_ua
.endc
.end
