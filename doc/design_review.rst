Design review
=============

The plan was reviewed before any circuit was drawn. Each finding below has
the case that failed, its severity, the fix that is in the circuit, and the
bench or run that now covers it. Figures are from the schematic at tt unless
a row says otherwise, and the runs that made them are named in the table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Cs tracked capa against vss and was then flipped onto vref and sum, so
       a late sample raised vint and the loop ran to a rail near 5.1 MHz.
     - fatal
     - Cs keeps its bottom plate on vss and only its top plate moves from
       the timing capacitor to sum (``cedro_sampler``). A late sample lowers
       vint by (Cs/Ci)(v_final - vref).
     - osc bench, figures vint_v and equation_error_pct, and the plot
       ``doc/osc_tt.png``, a copy of the ``build/osc_tt.png`` that
       ``make sim`` draws (vint settles, then holds at vref from 5.2 us).
       ief bench, residual_pct.
   * - R2
     - An edge-triggered toggle has dead states: cmp1 held high with the
       active capacitor above vth after power-up, and cmp1 never tripping.
     - fatal
     - Watchdog timer in ``cedro_logic``, restarted by every toggle, about
       220 ns at tt. It also clears itself after firing, so a fire lost during
       the supply ramp is repeated (see ``doc/failures.rst``).
     - startup bench at every corner. recover bench at tt with vint started
       at 0 and at vdd, and from capa at vdd with cmp1 high, as rows
       recover_vint and recover_dead of ``signoff/cedro.toml``
       (``signoff sim signoff/cedro.toml recover --corner tt``). In the
       clean-clone CI run on 30de679 they settled in 0.93 us (vint at 0),
       1.46 us (vint at vdd) and 0.92 us (dead state).
       The 1 ms whole-oscillator ramp is run by ``make ramp_1ms`` at tt,
       outside CI. It has not been run yet and is listed in
       ``signoff/pending``.
   * - R3
     - pfet_01v8 input pairs have no headroom at slow_cold.
     - fatal
     - pfet_01v8_lvt pairs in cmp1, cmp2 and the OTA.
     - ota and osc benches at slow_cold. The crossings are not run yet.
   * - R4
     - A reference capacitor loaded vref through the divider.
     - serious
     - Cr removed. vref drives only the OTA's gate and vlow only cmp2's.
     - osc bench, equation_error_pct and held_equation_error_pct side by side.
   * - R5
     - OTA offset moves v_final one for one.
     - serious
     - The OTA input pair and first-stage mirror are chopped at the A/B rate.
       Its chopped residue had a sigma of 0.007 mV over 8 seeds in the ota
       block bench.
     - supply bench with 8 mismatch seeds (row supply_shift_mismatch).
   * - R6
     - Cs of 10 fF made one switch's charge injection a 0.36% supply shift.
     - serious
     - Cs is 198 fF and counted in Ct, Ci is 400 fF, the transfer switch is
       complementary and the track switch is an NMOS with a dummy. Cs was
       doubled from 99 fF because the charge that the OTA's chopped input
       gates carry onto sum moved the held sample with the supply (see
       ``doc/failures.rst``).
     - supply bench. The osc bench prints the Ct it measures (ct_ff).
   * - R7
     - cmp1's input node dumped its charge onto each new ramp.
     - serious
     - rsta closes at least 300 ps after the toggle, and the multiplexer
       leaves capa at least 1 ns after that. With the leaner delay lines the
       logic block bench (``signoff sim benches/blocks/blocks.toml logic
       --corner C``, one run a corner) gave 801 ps and
       1.78 ns at tt, 615 ps and 1.30 ns at fast_hot and 1.30 ns and 2.57 ns
       at slow_cold.
     - osc bench, equation_error_pct.
   * - R8
     - The correction range did not fit at 1.62 V.
     - serious
     - beta = 0.4 with a 2 uA threshold network and Cs/Ci = 0.5.
     - ota bench at vint of 0.3 V and 1.3 V at every corner, ief bench at
       every corner.
   * - R9
     - The corner window missed the passive crossings.
     - serious
     - The freq_corners row is 5.6 to 11.6 MHz.
     - freq_corners row. The crossings runs (``make crossings``) do not
       exist yet and are listed in ``signoff/pending``.
   * - R10
     - The mismatch rows did not name their corner.
     - minor
     - corners = ["tt"] with a reason on both rows.
     - The rows themselves.
   * - R11
     - A skewed inverter closed the transfer window 3 ns before the trip.
     - minor
     - cmp2 against vlow = 0.2 vdd closes the window.
     - Row window_margin of ``signoff/cedro.toml``, at least 5 ns, from the
       osc bench at every corner. The figure is the shortest time from xa
       or xb falling to the end of the ramp during which it fell (the
       transferred capacitor's reset switch opening), over the 24 running
       half periods. It was 29.6 ns at tt, 35.9 ns at slow_cold and
       23.6 ns at fast_hot on d3abbf5 (``signoff sim signoff/cedro.toml osc
       --corner C --out build/osc_C``, extracted core). The clean-clone CI
       run of 8e265fe gives 29.4, 35.7 and 23.4 ns, and the osc bench at the
       eight crossings at least 20.4 ns (fast_hot_low, ``signoff sim
       benches/crossings/crossings.toml ota supply osc`` on 4e04098).
   * - R12
     - The held shift was too small at fast_hot.
     - minor
     - At least 1.7 mV at vth for the 5 mV step.
     - ief bench prints held_shift_ps at every corner.
   * - R13
     - Two ramp ends a period moving 30 ps each gave 0.061% at fast_hot.
     - minor
     - The sampling and ramp-start edges come through matched paths. The
       logic block bench gave skews of 0 and -5 ps at tt, -5 and -4 ps at
       fast_hot and 0 and +1 ps at slow_cold with the leaner delay lines.
     - supply bench at fast_hot.
   * - S1
     - With vint near 0 after power-up, ramps end after about 39 ns and cmp2
       may miss a 12 ns pulse, leaving the transfer window open. The clock
       then locks near 13 MHz and startup_settle can still pass against the
       run's own settled period.
     - fatal
     - Every toggle ends an open transfer (xa needs NOT Q, xb needs Q), and
       the track switch closes again once the transfer switch is open. cmp2
       catches a 12.6 ns crossing at every corner in its block bench.
     - recover bench with vint at 0 and at vdd, judged against the period
       equation 2 R Ct ln(1/(1 - a)) rather than the run's last period. The
       startup bench now holds its settled period to the same equation (R17).
   * - R14
     - Releasing hold early in a half period opened the track and transfer
       switches of a capacitor in reset. The false 0 V sample lengthened the
       following periods by about 28% for about 1 us.
     - serious
     - hold_int rises with hold at once but falls only while the capacitor
       in reset is marked done (``cedro_logic``, HOLD RELEASE), so the first
       sample after a release is taken at the next toggle.
     - release bench, row release_step of ``signoff/cedro.toml`` at every
       corner: hold falls about 5 ns after a rising clk edge, and the
       longest of the next 8 periods is compared with the held period. With
       the earlier logic it gave +20.3% at tt, with the latch -0.38% at tt
       and -0.38% at slow_cold, settling to within 2% of the period
       equation in 0.39 us and 0.65 us
       (``signoff sim signoff/cedro.toml release --corner C``, schematic).
   * - R15
     - bias_startup judged the bias against its own final current, so a
       bias that never started passed at slow_cold.
     - serious
     - The bias bench holds the supply at its final value for 20 us after
       the ramp and compares the current with a second copy of the block on
       a steady supply, set to its working point by nodesets.
     - bias_startup at every corner, and the planted fault
       ``tests/faults/bias_startup_off.patch`` (start-up pull-up gate on
       vdd), which fails the row at every corner: 1020 us or more at tt and
       slow_cold, and 20.3 us for the 10 us ramp at fast_hot.
   * - R16
     - The period equation took Ct from the charge that R delivered in the
       ramp being judged, so R cancelled and a wrong R or Ct was not seen.
     - minor
     - The osc and startup benches hold a copy of the core and cmp2 in
       state A on a steady supply (``benches/timing_copy.inc``). Small-signal
       runs at five levels from 0 to 0.4 vdd give C(v) of the timing node,
       and Ct is the value that gives the same ramp time through R. R comes
       from the bench copy of the resistor, and the held equation adds twice
       cmp1's delay, measured on the same copy with a ramp at the nominal
       slope.
     - equation_running and equation_held (stretch rows). At tt the copy gave
       Ct = 1011.3 fF against 1016.0 fF from the ramp charge, an equation
       error of +0.87% running, and a cmp1 delay of 3.28 ns against a loop
       delay of 4.39 ns, so the held error is +2.76%, the latch's own
       1.1 ns twice (``signoff sim signoff/cedro.toml osc --corner tt``,
       schematic). Unit tests show that a wrong R or Ct moves the figure.
   * - R17
     - startup_settle compared the clock with its own settled period, so a
       lock at a wrong frequency passed.
     - serious
     - Every period after the settling time must also lie within 2% of the
       period equation, with R and Ct from the copies of R16.
       A settled period off the equation makes the figure the whole run.
     - startup_settle at every corner, and the same bench after 2 us at
       each of 1.0, 1.2 and 1.4 V (row startup_plateau at tt and
       slow_cold).
   * - R18
     - The NMOS track switch had 0.15 V of overdrive at 1.62 V, so its
       Ron Cs lag grew from 117 to 190 ps and set most of the mean supply
       shift (-0.168% of -0.163% at tt).
     - serious
     - An nfet_01v8_lvt w=5 track switch, with its channel charge returned
       by two small MIM capacitors driven from tra and a delayed copy, gives
       a lag of 90, 67 and 54 ps at 1.62, 1.8 and 1.98 V. It is in the
       circuit and in the drawn core. With the schematic matched to the
       drawing (9.7 um units) the supply bench gave -0.013% and +0.022% at
       tt, -0.060% and +0.053% at fast_hot and -0.019% and +0.005% at
       slow_cold, and its 8 draws at each corner stayed within -0.140%
       (``signoff sim signoff/cedro.toml supply --corner C``, schematic).
       With the extracted core at tt it gave -0.080% and +0.060%, and the 8
       draws -0.127% to +0.087% (the same command, extracted core).
     - supply bench at every corner and over mismatch draws. The 30 draws
       at tt on the extracted core gave -0.138% to +0.103% (``make
       mismatch``). The crossings are listed in ``signoff/pending``.
   * - R19
     - Charge that the input chopper moved onto sum at each chop set the
       mismatch spread of the supply shift.
     - serious
     - Not repaired yet. The chopcharge block bench found overlapping chop
       phases: chopb lagged chop by about 90 ps, so all four nfet input
       switches conducted at each rising chop and pumped charge from sum
       into vref. Non-overlapping phases cut the net charge a period at tt
       from -0.199 to -0.0002 fC and its change over the supply from -0.140
       to +0.027 fC, but made the supply shift at fast_hot worse (-0.226%
       against -0.183%), so they are not in the circuit. That overlap
       charge rises with the supply and cancels part of the rising slope
       of the other terms, so removing it moves the mean shift away from
       zero (``doc/failures.rst``). With the lvt track switch of R18 the
       spread is small: mismatch samples 1 to 4 at tt give -0.038% to
       +0.023%. The phases with minimum input switches and cascodes
       (3eee7b7) give -0.098% to +0.051% in the same samples and -0.383%
       in sample 7, so cutting the charge does not narrow the spread.
     - chopcharge block bench (``signoff sim benches/blocks/blocks.toml
       chopcharge --corner tt``, schematic), supply bench at fast_hot, and
       supply_shift_mismatch. Listed in ``signoff/pending``.
   * - R20
     - cmp2's offset reached tens of millivolts, and a missed window edge
       locked the oscillator 20% fast. With no edge the transfer lasted the
       whole half period, Cs was not reset, and the next ramp started from
       about 0.1 vdd, which cmp2 missed again (11.57 MHz in one draw).
     - serious
     - cmp2's pair and loads were resized so that they stay in saturation
       at 0.2 vdd. Over 30 draws at each of tt, slow_cold and fast_hot its
       delay spread fell from -6.4 to +14.7 ns to 3.0 to 7.8 ns, and every
       draw catches a 12 ns pulse and a ramp that restarts from 0.1 vdd,
       against 6 and 19 misses before (``doc/failures.rst``).
     - window bench, rows window_pulse_mismatch and window_start_mismatch
       (``signoff sim benches/blocks/blocks.toml window -j 3``, schematic),
       and window_start at the crossings.
   * - R21
     - The reset switch's channel charge set the period's offset from its
       equation. At w=10 it pulled each timing node 6 to 11 mV below ground
       as the ramp began, so the running period lay +2.33% above the
       equation at fast_hot and startup_settle read 7.42 us there.
     - blocks sign-off
     - Reset switch w=2.52 (four fingers of 0.63 um), timing units 8.93 um.
       The ramp start term at tt fell from +1.40% to +0.14% of the half
       period. The running period lies +0.026%, -0.758% and +0.873% from
       the equation at tt, slow_cold and fast_hot (``signoff sim
       signoff/cedro.toml osc --corner C`` on 1c8d526, extracted core), and
       the startup bench gives 0 us at every corner, with and without the
       low plateaus (``signoff sim signoff/cedro.toml startup --corner C``).
       The resized OTA then moved every corner about 0.5% down (-0.33%,
       -1.14% and +0.47% in the clean-clone CI run of 8e265fe), and a tran
       cancellation capacitor of 1.36 um moved them back up: the clean-clone
       CI run of 08cffe4 gives +0.13%, -0.67% and +0.91%, and
       startup_settle 0 us at every corner.
     - osc and startup benches at every corner, the osc bench at the eight
       crossings (``make crossings``, ``doc/crossings.rst``), and the supply
       bench at the corners, the 8 and the 30 draws and the crossings.
   * - R22
     - The model's period parameters came from a loop-opened copy of the
       whole oscillator, so model_period agreed by construction.
     - blocks sign-off
     - The model bench takes every period parameter from decks that do not
       close the loop from vint through vth, cmp1 and the logic: the drawn
       core with its eight phases driven through copies of the logic's
       output inverters and sum held by a source (tau, v0, v_inj, t_lag, Cs
       and the charge per transfer, at two sample levels and each supply),
       the phase logic with cmp and window from sources (t_skew, t_track,
       the chop state of each transfer), the integrator with its chopper
       clocked and its input held (Ci and the charge of each chop edge), the
       OTA deck (gain, and its offset in each chop state) and the dividers.
       model_period reads +0.21%, +0.12% and +0.26% at tt, slow_cold and
       fast_hot, against 0.5%, in the clean-clone CI run of 0421162
       (model against the same bench's transistor oscillator, extracted
       core). The loop-opened core deck is kept as a printed cross-check
       only: extrapolated to its equilibrium it lies -0.049%, -0.026% and
       -0.045% from the oscillator, and both of its levels lie above that
       equilibrium. The term figures, the core deck's parameters put in
       place of each group of the blocks', move the model by 0.16% or less
       (term_target_pct at fast_hot).
     - model bench, row model_period at every corner, with core_check_pct
       and term_ramp_pct, term_sampler_pct, term_skew_pct and
       term_target_pct printed; ``tests/test_model_bench.py``.
   * - R23
     - The model's white threshold noise counted cmp1's flicker twice.
     - misleads
     - cmp1's input density is fitted as a white floor plus a flicker
       term, and noise_white is the floor alone over the noise bandwidth of
       cmp1's gain, while the pole sum carries the flicker alone. At tt the
       floor is 37.9 nV/rtHz with its corner at 4.81 MHz and a flicker
       exponent of 0.84, and noise_white is 86.8 uV (clean-clone CI run of
       0421162). The bench prints, beside jitter_slope (threshold and ramp
       noise together), the slope of threshold noise alone and of ramp noise
       alone, each over 10,000 periods with seed 1: 0.34, 0.18 and 0.44 at
       tt, 0.34, 0.19 and 0.44 at slow_cold, 0.32, 0.16 and 0.44 at
       fast_hot (model). The stretch row model_jitter_growth (0.4 to 0.6)
       is missed at every corner, because the loop bounds the white
       threshold noise.
     - model bench, figures jitter_slope, jitter_slope_threshold and
       jitter_slope_ramp; ``tests/test_noise.py`` gives the sizing a
       synthetic spectrum of known floor and corner.
   * - R24
     - The model's supply sweep disagreed with the transistors by up to
       0.04% at the ends of the range.
     - misleads
     - The driven core runs its two sample levels at each of 1.62, 1.8 and
       1.98 V, and every supply-dependent parameter is taken at the three
       supplies. The bench runs the transistor oscillator at the same three
       supplies and prints the model's frequency change less the
       transistors' at 1.62 and 1.98 V: +0.054% and -0.001% at tt, +0.033%
       and -0.029% at slow_cold, +0.048% and -0.020% at fast_hot
       (clean-clone CI run of 0421162). The difference is printed, not
       bounded, and the datasheet gives it beside its supply plot.
     - model bench, figures supply_error_low_pct and supply_error_high_pct
       at every corner.
   * - R25
     - No model test checked each half period on its own, so a swapped chop
       sign passed.
     - minor
     - The charge on sum is split into q_sum_a and q_sum_b, and vref_shift
       is added. ``cedro_tb`` and ``tests/test_model.py`` check every
       transfer and every half period against its own side's target, also
       on ``tests/cases/model_tt_sides.par`` with charges 6 mV apart. The
       swapped chop sign moves the period by under 1 ppm and now fails on
       its first transfer.
     - ``make model_test``, and ``tests/test_model.py`` on the fault
       ``tests/faults/model_chop_sign.patch``.
   * - R26
     - The pending list was partly untrue: ci_time from an old run, the
       1 ms whole-oscillator ramp said to be listed and not listed, and
       R11's window margin neither printed nor listed.
     - process
     - Every row of ``signoff/pending`` is restated from a run of this
       circuit. The clean-clone CI run of 8e265fe took 24.7 minutes and
       147.3 CPU minutes on 8 cores, so ci_time leaves the list. ``make ramp_1ms`` runs the 1 ms ramp at tt, and its row
       stays in the pending list with its cost until it has been run. The
       osc bench prints window_margin_ns, held by row window_margin (R11).
     - ``signoff/pending`` against the last clean-clone CI run.
   * - R27
     - The ramp net had no estimated wire load outside the core, although
       it sits on the active timing node through the multiplexer.
     - minor
     - 4 fF on ramp in the top cell, also on the timing node copy that
       gives the equation's Ct, so the equation still holds the whole node.
       Without it on the copy the equation read 0.45% high. The model
       bench's loop-opened core deck carries the same 4 fF
       (``doc/failures.rst``).
     - osc bench at every corner, and core_check_pct of the model bench.
   * - R28
     - The datasheet's source column was typed in, and its corners plot
       labelled the corners as 1.8 V values.
     - cosmetic
     - The datasheet reads each figure's source from the netlist that its
       bench simulated, and labels each corner bar with the process,
       passives, supply and temperature that its deck read.
     - ``tests/test_datasheet.py`` on two small netlists, and ``make
       datasheet`` on the clean-clone CI run.
   * - R29
     - A trimmed a moves the settled threshold beyond the OTA's verified vint
       range: at slow_cold, 1.62 V and a = 0.336 vint would sit near 0.27 V,
       and no fixed threshold base fits both ends of the code range.
     - serious
     - Open. Comes with the frequency trim: the top two trim bits also
       switch units of R2, so the base follows the code in coarse steps.
     - Open: vint printed by the trim bench at the extreme codes and
       corners, and the ota bench at the extreme vint.
   * - R30
     - A resistor mix set at tt does not compensate at the other corners:
       the kit's res corners move res_high_po and res_xhigh_po differently,
       so a 28% mix leaves -0.58% at ss, 85 C, passives high.
     - serious
     - Open. Comes with the temperature-compensated resistor: the mix is set
       for the worst of three corners, with a 0.45% design target.
     - Open: the temperature row at tt in CI, and ``make temperature`` at
       ss with passives high and ff with passives low.
   * - R31
     - Trim switches that carry the divider current cannot meet their
       on-resistance budget: a transmission gate at the tap swings from 8.8
       to 0.54 kOhm over the supply.
     - serious
     - Open. Comes with the frequency trim: only nfets with their sources at
       vss, bypassing binary segments at the bottom of the string.
     - Open: the trim bench, step between neighbouring codes and supply
       shift at the trimmed code.
   * - R32
     - The bias start-up pull-up stays on in power-down and draws 0.55 uA at
       tt and about 1.0 uA at ff and 1.98 V.
     - serious
     - Open. Comes with power-down: en switches the pull-up off.
     - Open: the power-down current row at every corner.
   * - R33
     - The new parts would break CI's time: about 82 more transistors and
       20 more whole-oscillator runs put CI near 295 CPU minutes.
     - serious
     - The phase logic rewritten as seven gate subcircuits composed, 192
       transistors in place of 280 (counted through the gate subcircuits), with every function kept (README,
       "Phase logic"). The osc bench's held part cut from 3.8 to 2.6 us,
       since the held period settles within one period. Side by side with
       4b1a81c (``doc/simulation_cost.rst``) the osc bench takes 0.54 of
       its CPU time at tt and 0.48 at fast_hot, the startup bench 0.60 at
       tt, and the supply and ief benches 0.58 and 0.59 at tt.
     - The side-by-side runs of ``doc/simulation_cost.rst``, and the CI time
       that ``make test`` prints: the clean-clone CI run of af50499 took
       19.5 minutes and 112.4 CPU minutes on 8 cores, its sign-off runs
       111.2, and that of 7973ecf 11.9 minutes and 83.3 CPU minutes,
       against 29.9 minutes and 210 CPU minutes at 4b1a81c.
   * - R34
     - The timing and divider resistors are silent in .noise: the kit's
       res_high_po and res_xhigh_po bars give no noise in ngspice.
     - minor
     - Open. Comes with the temperature-compensated resistor: 4kT/R from a
       noisy copy beside each silent resistor, or a stated calculation.
     - Open: the noise bench and a known-answer test of the model's ramp
       noise.
   * - R35
     - The predicted trim code can miss by a code: ln(1/(1 - a)) alone is
       about 0.19% off, half a step.
     - minor
     - Open. Comes with the frequency trim: the search checks the
       predicted code and its nearer neighbour with transients.
     - Open: the trim bench.
   * - R36
     - The supply row missed at fs, 85 C, resistors low and capacitors
       high: +0.304% at 1.62 V on 4b1a81c, a point that no crossing
       covered. The supply budget put most of it on sum against vref at the
       end of each transfer.
     - serious
     - The OTA's first-stage mirror at the gain devices' density (w=24
       l=3 in place of w=8 l=4). The integrator's bench at that point
       showed sum 2.57 mV below vref once settled and only 0.34 to 0.37 mV
       more 30 ns into the transfer, so the error was the OTA's residual
       offset, not its settling; the OTA bench put it at -3.39, -2.60 and
       -2.24 mV at 1.62, 1.8 and 1.98 V, and +0.12 to +0.11 mV with the new
       mirror (``doc/failures.rst``). sf and fs at 0 and 85 C with both
       passive sets, and the point itself, joined the crossings. The mirror
       costs 1.4 dB of loop gain at fast_hot (64.8 dB against the plan's
       66 dB target, listed in ``signoff/pending``).
     - ``make supply_budget CORNER=fs_hot_res_low_cap_high`` on 7c0fa10: the
       integrator's input error term fell from +0.207% to -0.023% at 1.62 V,
       and the supply bench there gives -0.000% and +0.046%
       (``doc/supply_budget.rst``). ``make crossings`` on d80a903: every one
       of the seventeen crossings within the 0.20% design target, the widest
       -0.141% at slow_passives_low_cold and +0.003% and +0.047% at the
       point itself (``doc/crossings.rst``). The integrator bench at
       fs_hot_res_low_cap_high and fs (``signoff sim
       benches/blocks/blocks.toml integrator``) prints the error settled and
       30 and 45 ns into the transfer.
