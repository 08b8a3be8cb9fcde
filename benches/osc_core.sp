CEDRO oscillator around the timing core, integrator running and then held
.include circuits/cedro_bias.sp
.include circuits/cedro_vref.sp
.include circuits/cedro_threshold.sp
.include circuits/cedro_window.sp
.include circuits/cedro_ota.sp
.include circuits/cedro_integrator.sp
.include circuits/cedro_logic.sp
.include circuits/cedro.sp
* The resistor copy in the stimulus is the schematic ramp block, which the extracted core no longer carries
.include circuits/cedro_ramp.sp
.include benches/timing_copy.inc
.include benches/osc_stimulus.inc
.end
