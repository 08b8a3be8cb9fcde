.subckt cedro vdd vss clk hold vtst

* BIAS AND REFERENCES
xbias vdd vss pbias cedro_bias
xvref vdd vss vref vlow cedro_vref
xthreshold vdd vss vint vtst vth cedro_threshold

* TIMING CORE
xcore vdd vss pbias vth sum rsta rstb sela selb tra trb xa xb cmp ramp cedro_core
xwindow vdd vss ramp vlow window pbias cedro_window

* ERROR INTEGRATOR
xintegrator vdd vss vref sum vint hold chop pbias cedro_integrator

* PHASE LOGIC
xlogic vdd vss cmp window hold pbias rsta rstb sela selb tra trb xa xb chop clk cedro_logic

* WIRE LOADS
* Estimated for nets that cross between blocks, about 2 fF for each 10 um.
cwsum sum vss 8f
cwramp ramp vss 4f
cwvth vth vss 6f
cwvint vint vss 6f
cwrsta rsta vss 4f
cwrstb rstb vss 4f
cwtra tra vss 4f
cwtrb trb vss 4f
cwxa xa vss 4f
cwxb xb vss 4f
cwsela sela vss 3f
cwselb selb vss 3f
cwcmp cmp vss 3f
cwwindow window vss 3f
cwchop chop vss 3f
.ends
