Integrator OTA operating point with vint held low and high
* The loop of the ota bench at DC only. The gain devices and the load are three units each in
* cedro_ota, and the sums below count them.

.subckt held vdd params: level=0.3
xbias vdd 0 pbias cedro_bias
xvref vdd 0 vref vlow cedro_vref
xota vdd 0 vref sum out 0 pbias cedro_ota
xthreshold vdd 0 out 0 vth cedro_threshold
xci out sum sky130_fd_pr__cap_mim_m3_1 w=14 l=14
lbreak out shifted 1e18
vshift shifted sum dc {level - 0.4*vdd}
.ends held

vsupply vdd 0 {vdd}
xlow vdd held level=0.3
xhigh vdd held level=1.3

.control
set num_threads=1
op

* FIRST STAGE
let pair_gm_us = 1e6*@m.xlow.xota.xm1a.msky130_fd_pr__pfet_01v8_lvt[gm]
let pair_gds_us = 1e6*@m.xlow.xota.xm1a.msky130_fd_pr__pfet_01v8_lvt[gds]
let mirror_gds_us = 1e6*@m.xlow.xota.xm2a.msky130_fd_pr__nfet_01v8[gds]
let stage1_below_diode_mv = 1000*(v(xlow.xota.mirror) - v(xlow.xota.stage1))
print pair_gm_us pair_gds_us mirror_gds_us stage1_below_diode_mv

* GAIN DEVICES, VINT AT 0.3 V
let gain_vdsat_low = @m.xlow.xota.xm3a.msky130_fd_pr__nfet_01v8[vdsat]
let gain_gm_us_low = 3e6*@m.xlow.xota.xm3a.msky130_fd_pr__nfet_01v8[gm]
let gain_gds_us_low = 3e6*@m.xlow.xota.xm3a.msky130_fd_pr__nfet_01v8[gds]
let load_gds_us_low = 3e6*@m.xlow.xota.xm4a.msky130_fd_pr__pfet_01v8_lvt[gds]
print gain_vdsat_low gain_gm_us_low gain_gds_us_low load_gds_us_low

* LOAD, VINT AT 1.3 V
let load_vds_high = @m.xhigh.xota.xm4a.msky130_fd_pr__pfet_01v8_lvt[vds]
let load_vdsat_high = @m.xhigh.xota.xm4a.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let load_gds_us_high = 3e6*@m.xhigh.xota.xm4a.msky130_fd_pr__pfet_01v8_lvt[gds]
let gain_gds_us_high = 3e6*@m.xhigh.xota.xm3a.msky130_fd_pr__nfet_01v8[gds]
print load_vds_high load_vdsat_high load_gds_us_high gain_gds_us_high
.endc
.end
