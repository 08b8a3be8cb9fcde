# CEDRO

CEDRO is an 8 MHz on-chip reference clock for microcontroller and implantable
SoCs on SKY130. It is a relaxation oscillator with switched-capacitor
integrated error feedback (IEF). Two grounded timing capacitors charge in turn
through res_high_po resistors, and one comparator (cmp1) ends each ramp at the
threshold vth. The active capacitor is sampled at the end of its ramp, and a
chopped integrator moves vth until the sampled voltage equals vref = 0.4 vdd.
The comparator's delay, offset and flicker noise then drop out of the period,
which follows T = 2 R Ct ln(1/(1 - a)) with a = 0.4 and holds against supply
without a crystal.

Every block is a hand-written transistor-level SPICE subcircuit on the
sky130A PDK. There is no behavioural or ideal element in `circuits/`.

## Block diagram

```
                 vdd
                  |
   cedro_bias --- pbias ---------------------------------> every block
   cedro_vref --- vref (0.4 vdd), vlow (0.2 vdd)

   cedro_core (timing core)
   +--------------------------------------------------------------+
   |  cedro_ramp      cedro_mux          cedro_cmp (cmp1)         |
   |  R -> capa --+--[sela]--+          +------+                  |
   |  R -> capb --+--[selb]--+-- ramp --| +    |---- cmp ------+   |
   |  rsta, rstb  |          |    vth --| -    |               |   |
   |              |          |          +------+               |   |
   |  cedro_sampler: Cs_a, Cs_b track capa, capb              |   |
   |              and transfer to sum                          |   |
   +-------------------------|------------------------|------|---+
                             |                        |      |
   cedro_window (cmp2): ramp against vlow -> window   |      |
   cedro_integrator: OTA (chopped) and Ci, sum -> vint|      |
   cedro_threshold: R1, R2, R3 -> vth = 0.24 vdd + 0.4 vint  |
   cedro_logic: cmp, window, hold -> rsta rstb sela selb      |
                tra trb xa xb chop clk, watchdog  <-----------+
```

| Port | Direction | Use |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| clk | output | 8 MHz clock, about 50% duty, drives one kit inverter and 50 fF |
| hold | input | test only, tied to vss in use. High shorts Ci and stops the transfers, so vth = 0.4 vdd |
| vtst | input | test only, tied to vss in use. Bottom of the threshold divider |

## Results

The table holds the figures of the clean-clone CI run of `make test` on
08cffe4 (`build/signoff/cedro/spec/table.md` and `values.csv`), with the
narrow reset switch, the cascoded bias, the resized OTA and the re-centred
track switch cancellation. Every whole-oscillator bench simulates the drawn
timing core from its extraction (capacitance only) and every other block
from its schematic. The OTA, bias and noise benches are schematic, and
model_period is the model against the transistor oscillator. `cedro` and
`cedro_core` both ended SIGNOFF PASS, with every planted fault caught. The
datasheet (`doc/datasheet.md`) still holds the older run of 775d081.

| Row | Limit | tt | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| Frequency (freq_typical, freq_corners) | 7.6 to 8.4 MHz at tt, 5.6 to 11.6 MHz | 7.994 MHz | 6.506 MHz | 9.938 MHz | extracted |
| Timing core alone (freq_extracted, cedro_core) | 7.6 to 8.4 MHz | 7.994 MHz |  |  | extracted |
| Supply current (current_typical) | at most 400 uA | 155.4 uA |  |  | extracted |
| Frequency change at 1.62 V and 1.98 V (supply_shift) | within 0.25% | +0.018%, -0.007% | +0.023%, -0.022% | +0.062%, -0.008% | extracted |
| The same, 8 mismatch draws (supply_shift_mismatch) | within 0.25% | -0.026% to +0.053% |  |  | extracted |
| Frequency, 8 mismatch draws (freq_mismatch) | 7.6 to 8.4 MHz | 7.988 to 8.013 MHz |  |  | extracted |
| Period against 2 R Ct ln(1/(1-a)), running (equation_running) | stretch, 1% design target | +0.13% | -0.67% | +0.91% | extracted |
| Residual 30 cycles after a 5 mV step (ief_residual) | at most 10% | 0.42% | 0.41% | 0.08% | extracted |
| Start-up from a 10 us ramp (startup_settle) | at most 5 us | 0 us | 0 us | 0 us | extracted |
| Start-up after low plateaus (startup_plateau) | at most 5 us | 0 us | 0 us |  | extracted |
| Phase noise at 1 MHz, estimate from .noise (phase_noise) | at most -106 dBc/Hz | -119.6 dBc/Hz |  |  | schematic |
| OTA DC gain in its loop (ota_gain) | at least 60 dB | 67.7 dB | 67.3 dB | 66.2 dB | schematic |
| OTA phase margin (ota_phase_margin) | at least 50 deg | 71.8 deg | 73.8 deg | 68.2 deg | schematic |
| Bias start-up, 10 us and 1 ms ramps (bias_startup) | at most 5 us | 0 us | 0 us | 0 us | schematic |
| Recovery, vint at 0 and at vdd (recover_vint) | at most 5 us | 0.86 us, 1.01 us |  |  | extracted |
| Recovery from capa at vdd with cmp1 high (recover_dead) | at most 5 us | 0.83 us |  |  | extracted |
| Release of hold after a toggle (release_step) | -20% to +1% | -0.52% | -0.61% | -0.46% | extracted |
| Transfer window margin (window_margin) | at least 5 ns | 29.7 ns | 36.1 ns | 23.6 ns | extracted |
| Model against transistors (model_period) | within 0.5% | -0.31% | -0.32% | -0.35% | model |
| Jitter growth exponent (model_jitter_growth) | stretch, 0.4 to 0.6 | 0.31 | 0.31 | 0.29 | model |

The recovery rows run at tt only. Outside CI, `make mismatch` gave
-0.032% to +0.055% over 30 draws at tt on 08cffe4. At the eight crossings every
row was met (block benches on 81c9f3e and the OTA on 4e04098, neither moved
by the later change), with supply shifts from -0.037% to +0.126% and the
running period from -0.87% to +0.55% against the period equation (supply
and osc benches on 08cffe4, `doc/supply_budget.rst`, `doc/crossings.rst`).

The waveform plot `doc/osc_tt.png` is the one that `make sim` drew on
d3abbf5 (extracted timing core, every other block from its schematic). It
shows capa, capb, vth, vint and clk from the 1 us supply ramp through the
running loop to the hold at 5.2 us, with four periods in detail. That run
gave 7.999 MHz and +0.02% against the period equation.

![oscillator at tt](doc/osc_tt.png)

## Use

```
make sim         # the layout, then the oscillator at tt and its waveform plot build/osc_tt.png
make test        # unit tests, the model's testbenches, then signoff run on each configuration in signoff/, then signoff/pending
make crossings   # block benches, the supply bench and the osc bench at the corner crossings, outside CI
make mismatch    # the supply bench over 30 seeded mismatch draws at tt, outside CI
make supply_budget  # the supply shift split into its terms (doc/supply_budget.rst), outside CI
make model_test  # the real-number model's testbenches in Icarus Verilog and Verilator
make ramp_1ms    # the oscillator from a 1 ms supply ramp at tt against the 5 us start-up bound, outside CI, about 5 CPU hours
```

`make test` is what CI runs (`.ci/run`). It needs `signoff`, the project's
sign-off tool, on the PATH, together with ngspice and the sky130A PDK under
`$PDK_ROOT`, and Icarus Verilog and Verilator for the model. The last line
that `signoff run` prints is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed in `signoff/pending`, which `make test` prints. It ends with the wall
and CPU time of each sign-off run, with its simulations, and their total.

## Layout of the project

| Path | Contents |
|---|---|
| `circuits/` | one subcircuit a file, `cedro.sp` is the top cell |
| `benches/` | ngspice decks of the sign-off benches, `benches/blocks/` for block design benches, and `benches/ramp_1ms/` for the 1 ms supply ramp |
| `cedro_meas/` | measurement code: edges, periods, jitter, worst case, the period equation, and the bench post scripts |
| `model/` | the real-number SystemVerilog model, its run top and its testbenches |
| `tests/` | unit tests of `cedro_meas` and the model runs, with their inputs in `tests/cases/` |
| `signoff/` | configurations, the locked limits and the pending list |
| `layout/` | the Magic script of the timing core and its picture script |
| `doc/` | design review, design failures, corner crossings, plots |

## Timing core layout

The timing core (`cedro_core`: cmp1, the multiplexer, the timing capacitors,
the charging resistors, the reset switches and the sampling network) is drawn
by one Magic Tcl script, `layout/cedro_core.tcl`, from the PDK's device
generators. `make layout` writes `build/layout/cedro_core.gds` in about a
second, and `signoff/cedro_core.toml` runs DRC, LVS and extraction
(capacitance only) on it.

![cedro_core layout](doc/cedro_core_layout.png)

The picture is generated from the GDS by `make layout_png` (`layout/cedro_core_png.py`).

- Floorplan. Three blocks of switches and comparator sit along the bottom,
  each a row of nfets and a row of pfets between metal 2 channels inside a
  substrate guard ring. The A switches (reset switch in four fingers of 0.63 um, lvt
  track switch in two, transfer gate, multiplexer gate and four inverters)
  are on the left, the B switches mirror them on the right, and cmp1 sits
  between them in its own guard ring. The two injection cancellation
  capacitors of each side sit just above its block, on the risers of the
  inverters that drive them, under the m4 line from the sampling capacitor
  to the track switch.
- Matching. cmp1's lvt input pair is interdigitated A B B A between dummies
  in a separate n-well on its tail, and its nfet mirror the same way. The
  eight timing capacitor units form two rows, A B B A over B A A B, closed by
  the two sampling capacitors and two dummy units, so both sides share one
  centroid and a half turn of the array maps A onto B with its wiring. The
  two charging resistors are sixteen interleaved segments with a dummy at
  each end. Extraction gives capa and capb the same wiring capacitance
  (75.2 and 75.0 fF).
- Coupling. sum, ramp and each Cs top plate rise in metal 3 straight from
  their own transistor strips, so they run in no shared channel. sum rises
  between two vss risers and runs under the block row below the ramp line,
  with a vss line between the two and no logic port crossing either. The
  tran and trad risers sit at equal distances on either side of the top
  plate's riser, so their stray capacitance to it cancels as the MIM pair
  does. The top plate's track is the one next to its switch, the reset
  gate's riser keeps away from the capa riser, and cmp1's ramp riser keeps
  away from its second stage, because each of these couplings moves the
  timing node or its held sample once a half period (`doc/failures.rst`). vss lines run between the A and B tracks of the capacitor array and
  between its two rows. cmp1's output rises from the drains of its inverter,
  away from the second stage's line, and pbias runs between ramp and vth.
- Area: 12,531 um2 (about 110 um by 114 um), signoff's figure
  cedro_core.area_um2.

The timing units are 8.93 um, sized on the extracted core with the narrow
reset switch (w=2.52 in four fingers), which runs at 7.999 MHz at tt in the
core's own bench (`signoff sim signoff/cedro_core.toml osc --corner tt` on
b9b6b8c). The schematic alone
runs fast, since it lacks the wiring and plate-edge capacitance. Every
whole-oscillator bench in `signoff/cedro.toml` simulates this extracted core.

The largest couplings of the first drawing (a655cf2), of the redrawn core
(e5f4ee4) and of the current one (2e5a193) are listed below in fF, from the
netlist that signoff extracts.

| Nets | a655cf2 | e5f4ee4 | 2e5a193 |
|---|---|---|---|
| sum to topa, sum to topb | 3.74 | 0.51 | 0.50 |
| sum to ramp | 2.45 | 0.08 | 0.08 |
| sum to every signal net | 17.8 | 2.3 | 2.4 |
| capa to topa | 4.57 | 1.91 | 1.48 |
| capa to rsta | | 1.21 | 0.47 |
| capa to capb | 3.70 | 0.36 | 0.36 |
| ramp to vth | 2.40 | 0.65 | 1.25 |
| ramp to cmp1's second stage | | 0.65 | 0.26 |
| cmp1 output to its second stage | 4.64 | 0.87 | 0.87 |
| selan to xan (mux select to transfer drive) | 5.18 | 1.19 | 1.19 |
| topa to vss | 13.0 | 13.9 | 13.7 |

The top plate's 14 fF to vss is mostly the edge of the sampling capacitor
and its cancellation capacitors, and adds to Cs.

## Real-number model

`model/cedro.sv` holds `cedro_model`, a real-number SystemVerilog model that
steps one half period at a time. At the start of each half period it takes
vdd, vtst and hold, sets vth from the divider and vint, finds the crossing of
the active ramp, adds cmp1's delay from its slope, the track switch and the
skew, and takes the held sample. At the edge it moves vint by the transfer,
unless hold is high, in which case vint sits at vint_hold.

In a transfer, sum settles at

    v_sum = vref_ratio vdd + vref_shift ± ota_offset - (vint - vint_mid) / ota_gain

with + for capacitor A and - for B, and vint falls by
cs_ci (v_held - v_sum + q_sum) / (1 + (1 + cs_ci) / ota_gain), where q_sum
is q_sum_a or q_sum_b of the side that transfers. We keep the two charges
apart because the transfer switches and the chop edge tied to each capacitor
put different charges onto sum.

| Parameter | Meaning |
|---|---|
| ota_offset | the OTA's chopped offset, half of sum less vref at balance in the chop state of A's transfer less the same in B's (V) |
| q_sum_a, q_sum_b | charge that reaches sum per transfer of that capacitor, as volts on Cs; positive lowers the held value at which vint stands still |
| vref_shift | shift of vref by the chopper's charge pumped into the reference divider (V) | The edge is placed
at the unquantised edge time (1 fs precision), and the record carries that
time exactly. The same source runs in Icarus Verilog (`-g2012`, 12 and 13) and
Verilator (`--binary --timing`, 5.032 and 5.046), and both give the same
record to the last bit, because the noise comes from the model's own
xorshift64* generator and only `$ln`, `$exp`, `$sqrt` and `$cos` are used.

| Port | Direction | Use |
|---|---|---|
| vdd, vtst | input real | supply and threshold test pin, read at the start of each half period |
| hold | input | high holds vint at vint_hold and stops the transfers |
| clk | output | high in state A |
| state_b | output | high in state B |
| vint | output real | integrator output after the last transfer, within 0 to vdd |
| halves, edge_time, half_period, vth, v_held | output | count, end time (s), length (s), threshold and held sample of the last half period |
| loaded | output | high once the parameter file is read |

The model reads its parameters from the file named by `+run=FILE`, one
`name value ...` line each, in SI units. A missing or unknown name, a wrong
count of values or a field that is not a number stops the run with `$fatal`.
A parameter with three values is given at the three supplies of the `supply`
line and follows vdd on the quadratic through them. One value is a constant.

- Three values: supply (rising).
- One or three values: vref_ratio, th_vdd, th_int, th_tst, tau_a, tau_b, v0_a,
  v0_b, cmp_offset, t_track, t_lag, t_skew, v_inj_a, v_inj_b, cs_ci, ota_gain,
  ota_offset, vint_mid, q_sum_a, q_sum_b, vref_shift, vint_hold.
- One value: ramp_noise, noise_white, noise_corner, noise_lowest, seed,
  vint_start.
- A table of 5 to 16 points: cmp_slope (V/s, rising) and cmp_delay (s), read
  by linear interpolation in log(slope) and clamped at the ends.
- Run controls, one value each, read only by `model/cedro_run.sv`: run_vdd,
  run_halves, run_hold and run_vtst are required, and run_step_time with
  run_step_size, and run_release_time, are optional.

The threshold noise is white (noise_white rms per crossing) plus a 1/f part
whose density equals the white density at noise_corner. The 1/f part is a sum
of first-order lowpass sequences, three poles a decade from noise_lowest (the
inverse of the record length, for example) up to half the crossing rate. The
ramp noise is a white level error of ramp_noise rms, seen by cmp1 and by the
sample alike, so the loop cannot correct it. Both are off at zero.

`model/cedro_run.sv` runs the model from a run file and writes the record
given by `+record=FILE`, a header line and one line a half period: index, edge
time (s), state (0 for A), half period (s), vth, v_held and vint.
`cedro_meas/model.py` writes the run file, builds and runs either simulator,
and reads the record. `make model_test` runs the self-checking `cedro_tb` in
both simulators and the reset test `cedro_reset_tb` in Icarus, on the
parameter set `tests/cases/model_tt.par` (R Ct = 122 ns, vth = 0.24 vdd +
0.4 vint, noise off, equal charges on sum). `cedro_tb` also runs on
`tests/cases/model_tt_sides.par`, which differs only in q_sum_a = 3.5 mV,
q_sum_b = -2.5 mV and vref_shift = 1.5 mV.

The loop only makes the vint steps of A and B cancel, so with chopping each
held sample sits off its own side's target (v_sum - q_sum) by an error that
follows from vint's step, and the errors of A and B are opposite. `cedro_tb`
and `tests/test_model.py` check every transfer against the transfer equation
from vint before it, and every half period against the ramp to its own
side's target plus that error, both to rounding. Settled, the two errors
must cancel. A transfer is not checked at the edge where hold rises, because
the held half sets vint to vint_hold in the same time step. The fault
`tests/faults/model_chop_sign.patch` swaps the chop sign, which moves the
sum of the halves by less than 1 ppm, and `tests/test_model.py` requires
`cedro_tb` to fail on it with a side's message.

Figures from the model on `tests/cases/model_tt.par` at 1.8 V. The first
four rows are printed by `make model_test`, and the jitter rows are the
slopes that the jitter test in `tests/test_model.py` checks.

| Run | Figure |
|---|---|
| settled period, running, against the loop equation | 125.1332 ns against 125.1330 ns (1.6e-6) |
| held period against its equation | 131.8701 ns, exact to rounding |
| settled samples off their own targets, A and B | -2.0766 and +2.0766 mV (+1.2495 and -1.2495 mV on model_tt_sides.par) |
| 5 mV step on vtst, first period and 30 periods later | +360.4 ps, +0.68 ps |
| accumulated jitter slope, 0.5 mV ramp noise, N = 1 to 64 and 16 to 256 | 0.48 and 0.41 |
| the same, 0.5 mV threshold noise with a 1 MHz corner | 0.26 and 0.08 |
| threshold noise density in hold over its white part, at 1 MHz and 3.5 MHz | 1.94 and 1.32 (2.00 and 1.29 for 1/f) |

The jitter records hold 10,000 periods each, run in Verilator. At N = 256
such a record holds few independent spans, so the fit reads low even for pure
white period jitter, which is why the test checks the ramp noise's slope up to
N = 64. The loop integrates every error that the sample sees, so the time
error of threshold noise stays bounded and its accumulated jitter levels off.
The noise density comes from the threshold test in `tests/test_model.py`
(100,000 half periods in hold). Below 300 kHz the sum of poles reads about
10% under an exact 1/f line (9.5 against 11 at 100 kHz), so the test checks
the density at 0.3, 1 and 3.5 MHz.

### Model bench

The `model` bench of `signoff/cedro.toml` (`python3 -m cedro_meas.model_bench`)
takes every parameter of the model from block simulations at the run's corner,
through the run's header and netlist, with the drawn core from its extraction.
Nothing is typed in. Its decks are in `benches/model/`.

| Deck | Blocks | Parameters |
|---|---|---|
| dividers | cedro_vref, cedro_threshold | vref_ratio, th_vdd, th_int, th_tst, at 1.62, 1.8 and 1.98 V |
| ota | cedro_ota held at balance by a slow loop, and the held integrator | ota_gain, vint_mid, vint_hold, and the OTA's own offset in each chop state |
| cmp | the drawn core with capa driven by a source | cmp_offset from a DC sweep, cmp_delay at five slopes from 4 to 19 mV/ns |
| noise | the drawn core's cmp1 held at its trip point, cedro_ramp | noise_white, noise_corner, ramp_noise |
| core | the drawn core, cmp2, the logic and the integrator, with cmp1's threshold from a driven copy of the divider | tau, v0 and v_inj of each capacitor, t_lag, t_skew, t_track, cs_ci, ota_offset and q_sum, at each supply |
| oscillator | the whole oscillator from a 0.5 us supply ramp | the period that the model is held to |

The core deck runs the threshold first 50 mV and then 35 mV below vref, so
that the held values lie on both sides of the closed-loop level, and reads
vint's change from each transfer to the next. The held value at which that
change is zero is the loop's equilibrium, which carries the OTA's chopped
offset and the charge that reaches sum between transfers. At the corner's own
supply the deck runs both levels and gives cs_ci, and at the other two
supplies it runs one level with that cs_ci. The three core runs, the
oscillator and the cmp deck run side by side, four at a time, each ngspice
process on one thread in its own folder, because the bench starts late in a
sign-off run when most cores are free. The bench then runs the model in
Icarus Verilog and Verilator (the settled period, and a noise record of 10,000
periods), the supply sweep from 1.62 to 1.98 V in 10 mV steps, and prints
period_error_pct (the model against the transistor oscillator), jitter_slope
(the fit of accumulated jitter from N = 1 to 1,000), jitter_slope_large_n
(N = 30 to 1,000), the difference between the two simulators' records, the
model's frequency change at 1.62 and 1.98 V, and the phase noise that the
record's growth at N = 1,000 implies for white frequency noise. The bench
writes `cedro.par`, `sweep.csv` and `jitter.csv` in its run folder, from which
`make datasheet` draws the datasheet's curves (`doc/datasheet.md`).

There is no synthesised logic, since the phase logic, the latch and the
non-overlapping clocks are transistor-level gates, so there is no OpenROAD
flow.

## Planted faults

Each planted fault is a patch under `tests/faults/`, applied by `signoff run`
to a copy of the project, whose named row must then fail.

| Fault | Slip | Row that catches it |
|---|---|---|
| bias_startup_off | the gate of the bias start-up pull-up on vdd in place of vss | bias_startup (signoff/cedro.toml) |
| watchdog_clear_inverted | the watchdog timer cleared by restart_n in place of restart | recover_dead (signoff/cedro.toml) |
| ota_mirror_short | the OTA's first-stage mirror drawn at 0.15 um in place of 4 um | ota_gain (signoff/cedro.toml) |
| layout_open_unit | a track of the layout script stopped one column short, which leaves one unit of capa unconnected | LVS (signoff/cedro_core.toml) |

The OTA fault also moves the model. The model bench on a copy with the patch
applied (`signoff sim signoff/cedro.toml model --corner tt`, on c742daa but
with the core deck's levels of 0.7 us in place of 0.85 us) gives an OTA gain of 55.5 dB against 71.1 dB
(the gain of the amplifier alone, which the model reads), a held equilibrium
10.3 mV above vref against 1.5 mV below it, and a model frequency of 7.832 MHz
against 8.000 MHz. The model still follows the transistor oscillator of the
faulted copy (7.816 MHz, period error -0.21%), and its supply sweep widens to
-0.31% and +0.24%.

## Notes

- CPU time. One 9 us osc transient at tt took 192 CPU seconds before KLU
  (`signoff sim signoff/cedro.toml osc --corner tt` under `/usr/bin/time`,
  alone on the machine), so an 8 us run takes about 2.8 CPU minutes against
  the 2 that were planned. The 7.2 us release bench with KLU took 139 s.
  ngspice evaluates all of the circuit's MOS devices at every Newton step,
  and the phase logic holds about 280 of them. The 0.5 ns maximum step and
  trtol=1 stay, because longer steps lost toggles (`doc/failures.rst`).
  Every oscillator bench now uses KLU.
- The 1 ms ramp of `make ramp_1ms` has not been run. Its deck cut to 1 us
  and to 5 us (`benches/ramp_1ms/ramp_1ms.sp` with only the tran line
  changed, at tt, on a loaded machine) ran 11.6 simulated us per CPU minute
  while the supply is still near 0 V, and the osc bench at tt on d3abbf5 ran
  2.1 us per CPU minute with the clock running. The whole 1.0056 ms run
  therefore takes between 87 and 470 CPU minutes, and about 280 if the clock
  runs from about 0.9 V (0.5 ms) on. Only the last 0.2 ms are written out.
- CI time. `make test` prints the wall and CPU time of each sign-off run.
  The clean-clone run of 8e265fe took 24.7 minutes on 8 cores (24.0 for
  `cedro` and 5.7 for `cedro_core`, side by side) and 147.3 CPU minutes in
  the sign-off runs, with the run of `make ramp_1ms` on one core beside it.
  The run of 08cffe4, which differs from it by one capacitor, took 43.4
  minutes and 165.9 CPU minutes, because `make mismatch` and `make
  crossings` ran beside it on the same 8 cores.
- The phase noise figure is an estimate from `.noise` of cmp1 (at its trip
  point, held there by a 1 GOhm feedback path in the bench), the timing node
  with its resistor and the threshold node. Each voltage noise is divided by
  the ramp slope at vref, two independent crossings make a period, and
  L = 10 log10(f0^3 sigma_T^2 / df^2). It ignores the suppression that the
  loop gives below its bandwidth, so it is pessimistic there.
- The period equation takes R from a copy of the timing resistor held at
  0.4 vdd, and Ct from a copy of the core and cmp2 held with capa active, by
  small-signal runs at five levels from 0 to 0.4 vdd
  (`benches/timing_copy.inc`). The held equation adds twice cmp1's delay,
  measured on the same copy with a ramp at the nominal slope. The latch adds
  about 1.1 ns to each half period beyond that, which shows in the held
  figure.
- Hold releases only while the capacitor in reset is marked done, so a
  release never transfers a sample of a capacitor in reset (release bench).
- Block design benches live in `benches/blocks/` with their own
  configuration, `benches/blocks/blocks.toml`, and run with `make blocks`.
  They print figures that are read, not judged. The crossings configuration
  `benches/crossings/crossings.toml` judges them at the corner crossings
  (`doc/crossings.rst`).
- Packages: numpy, pytest and matplotlib from PyPI. The measurement code needs
  nothing beyond numpy, so scipy is not used.
