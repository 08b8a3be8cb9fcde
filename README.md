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

The whole-oscillator figures below simulate the drawn timing core from its
extraction (capacitance only), with every other block from its schematic. They
come from the clean-clone CI run of `make test` on commit beb0119
(`build/signoff/cedro/spec/table.md` and the bench post logs). `cedro` ended
SIGNOFF OPEN, with the rows marked pending listed in `signoff/pending`, and
`cedro_core` ended SIGNOFF PASS. The schematic row is the supply bench on the
schematic matched to the drawing (9.7 um units, the former cmp2), run before
the units were trimmed for the extraction
(`signoff sim signoff/cedro.toml supply --corner C`).

| Row | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| Frequency (freq_typical, freq_corners) | 7.6 to 8.4 MHz at tt, 5.6 to 11.6 MHz | 7.992 MHz | 6.510 MHz | 9.914 MHz | met, extracted |
| Supply current (current_typical) | at most 400 uA | 154.3 uA | 118.2 uA | 218.0 uA | met, extracted |
| Period against 2 R Ct ln(1/(1-a)), running | stretch | +2.49% | +1.62% | +3.52% | printed, extracted |
| Frequency change, 1.62 V and 1.98 V (supply_shift) | within 0.25% | -0.084%, +0.077% | -0.082%, +0.065% | -0.129%, +0.119% | met, extracted |
| The same, 8 mismatch samples (supply_shift_mismatch) | within 0.25% | -0.126% to +0.092% | | | met, extracted |
| The same, schematic matched to the drawing, 8 samples a corner | within 0.25% | -0.063% to +0.024% | -0.140% to +0.023% | -0.126% to +0.089% | met, schematic |
| Frequency, 8 mismatch samples (freq_mismatch) | 7.6 to 8.4 MHz | 7.965 to 8.000 MHz | | | met, extracted |
| Residual after 30 cycles of a 5 mV step (ief_residual) | at most 10% | 0.84% | 0.24% | 0.18% | met, extracted |
| Start-up from a 10 us ramp (startup_settle) | at most 5 us | 6.60 us | 0 us | 7.42 us | missed, extracted, pending |
| Start-up after low plateaus (startup_plateau) | at most 5 us | 7.00 us | 0 us | | missed, extracted, pending |
| Phase noise at 1 MHz, estimate from .noise (phase_noise) | at most -106 dBc/Hz | -119.6 dBc/Hz | | | met |
| OTA DC gain in its loop (ota_gain) | at least 60 dB | 65.0 dB | 64.7 dB | 61.1 dB | met |
| OTA phase margin (ota_phase_margin) | at least 50 deg | 62.0 deg | 65.6 deg | 56.3 deg | met |
| Bias start-up, 10 us and 1 ms ramps (bias_startup) | at most 5 us | 0 us | 0 us | 0 us | met |
| Recovery, vint started at 0 and at vdd (recover_vint) | at most 5 us | 0.70 us, 1.11 us | | | met, extracted |
| Recovery from capa at vdd with cmp1 high (recover_dead) | at most 5 us | 0.69 us | | | met, extracted |
| Release of hold after a toggle (release_step) | -20% to +1% | -0.48% | -0.56% | no figure | pending at fast_hot |
| Model against transistors (model_period) | within 0.5% | | | | no model yet |
| Timing core, extracted (freq_extracted, cedro_core) | 7.6 to 8.4 MHz | 8.003 MHz | | | met, SIGNOFF PASS |

The recovery rows run at tt only. The start-up rows miss because every settled
period must also lie within 2% of the period equation, and the extracted core
of beb0119 runs 2.5% to 3.5% above it at tt and fast_hot, although its clock
settles within 1 us (`doc/failures.rst`).

The core was redrawn since (2e5a193) to cut the coupling of each timing node
onto its held sample, and the CI run has not been repeated on it. Single runs
of the redrawn core (extracted) give 8.012 MHz and +1.32% against the
equation at tt, a supply shift of -0.082% and +0.067% at tt, release_step of
-0.55%, -0.63% and -0.51% at tt, slow_cold and fast_hot, and startup_settle
still 7.42 us at fast_hot, whose settled periods lie 2.33% above the
equation. `cedro_core` passes on it with 8.012 MHz. The commands are in
`doc/failures.rst`.

## Use

```
make sim         # the oscillator at tt, and its waveform plot doc/osc_tt.png
make test        # unit tests, then signoff run on each configuration in signoff/, then signoff/pending
make crossings   # block benches and the supply bench at the corner crossings, outside CI
make mismatch    # the supply bench over 30 seeded mismatch draws at tt, outside CI
make supply_budget  # the supply shift split into its terms (doc/supply_budget.rst), outside CI
```

`make test` is what CI runs (`.ci/run`). It needs `signoff`, the project's
sign-off tool, on the PATH, together with ngspice and the sky130A PDK under
`$PDK_ROOT`. The last line that `signoff run` prints is its verdict. Only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed in `signoff/pending`, which `make test` prints. It ends with the wall
and CPU time of each sign-off run, with its simulations, and their total.

## Layout of the project

| Path | Contents |
|---|---|
| `circuits/` | one subcircuit a file, `cedro.sp` is the top cell |
| `benches/` | ngspice decks of the sign-off benches, and `benches/blocks/` for block design benches |
| `cedro_meas/` | measurement code: edges, periods, jitter, worst case, the period equation, and the bench post scripts |
| `tests/` | unit tests of `cedro_meas` |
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
  substrate guard ring. The A switches (reset switch in four fingers, lvt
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

The timing units are 8.81 um, sized on the extracted core, which runs at
8.012 MHz at tt in the whole oscillator (`signoff sim signoff/cedro.toml osc
--corner tt` on 2e5a193). The schematic alone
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

## Notes

- CPU time. One 9 us osc transient at tt took 192 CPU seconds before KLU
  (`signoff sim signoff/cedro.toml osc --corner tt` under `/usr/bin/time`,
  alone on the machine), so an 8 us run takes about 2.8 CPU minutes against
  the 2 that were planned. The 7.2 us release bench with KLU took 139 s.
  ngspice evaluates all of the circuit's MOS devices at every Newton step,
  and the phase logic holds about 280 of them. The 0.5 ns maximum step and
  trtol=1 stay, because longer steps lost toggles (`doc/failures.rst`).
  Every oscillator bench now uses KLU.
- CI time. `make test` prints the wall and CPU time of each sign-off run.
  The clean-clone run of 505aaf9 took 17.3 minutes on 8 cores and 120 CPU
  minutes in all. With the extracted core, the clean-clone run of beb0119
  took 26.1 minutes on 8 cores (26.0 for `cedro` and 5.8 for `cedro_core`,
  side by side) and 164 CPU minutes in all.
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
