CEDRO oscillator, integrator running and then held
.include circuits/cedro_integrator.sp
.include circuits/cedro_core.sp
.include circuits/cedro.sp
.include circuits/cedro_ramp.sp
.include benches/timing_copy.inc
.include benches/osc_stimulus.inc
.end
