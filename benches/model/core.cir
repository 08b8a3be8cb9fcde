* TIMING CORE WITH THE LOGIC AND THE INTEGRATOR, THRESHOLD FROM A SOURCE
* cmp1's threshold comes through a copy of the divider from a driven level in place of vint,
* first below and then above the closed-loop value, while the integrator transfers into its
* own copy of the divider. The ramps, the held values, the phases and vint's step at each
* transfer give the ramp, sampler, skew and charge parameters of the model.
* vref's decoupling takes microseconds to settle after a slow supply ramp, and the held values
* follow it, so the supply steps up in 10 ns with vref and vlow already at their levels.
vsupply vdd 0 pwl(0 0 10n {supply})
.ic v(vref)={0.4*supply} v(vlow)={0.2*supply}
xbias vdd 0 pbias cedro_bias
xvref vdd 0 vref vlow cedro_vref
vdrive drive 0 pwl(0 {drive_low} {switch} {drive_low} {switch+1n} {drive_high})
xthreshold vdd 0 drive 0 vth cedro_threshold
xcore vdd 0 pbias vth sum rsta rstb sela selb tra trb xa xb cmp ramp cedro_core
xwindow vdd 0 ramp vlow window pbias cedro_window

* The hold pin is released at {release}; the logic lets it go at the next toggle.
vhold hold_source 0 pwl(0 {supply} {release} {supply} {release+0.2n} 0)
rhold hold_source hold 1k
xintegrator vdd 0 vref sum vint hold chop pbias cedro_integrator
xvint_load vdd 0 vint 0 vth_load cedro_threshold
cvth_load vth_load 0 5f
xlogic vdd 0 cmp window hold pbias rsta rstb sela selb tra trb xa xb chop clk cedro_logic

* CLOCK LOAD
xload clk 0 0 vdd vdd clk_load sky130_fd_sc_hd__inv_1
cload clk 0 50f

* WIRE LOADS
* as in the top cell
cwsum sum 0 8f
cwramp ramp 0 4f
cwvth vth 0 6f
cwvint vint 0 6f
cwrsta rsta 0 4f
cwrstb rstb 0 4f
cwtra tra 0 4f
cwtrb trb 0 4f
cwxa xa 0 4f
cwxb xb 0 4f
cwsela sela 0 3f
cwselb selb 0 3f
cwcmp cmp 0 3f
cwwindow window 0 3f
cwchop chop 0 3f

.control
set num_threads=1
option klu
save v(vdd) v(xcore.capa) v(xcore.capb) v(xcore.xsampler_topa) v(xcore.xsampler_topb) v(rsta) v(rstb) v(tra) v(trb) v(xa) v(xb) v(cmp) v(vth) v(vint) v(sum) v(vref) v(chop)
* Looser truncation control or a longer step let ngspice step across latch
* transitions and lose toggles.
option trtol=1
tran 50p {stop} 0 0.5n uic
set wr_singlescale
set wr_vecnames
wrdata core.data v(vdd) v(xcore.capa) v(xcore.capb) v(xcore.xsampler_topa) v(xcore.xsampler_topb) v(rsta) v(rstb) v(tra) v(trb) v(xa) v(xb) v(cmp) v(vth) v(vint) v(sum) v(vref) v(chop)
.endc
