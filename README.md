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

All figures are from the schematic with estimated wire loads, and none is
from a model or an extracted layout yet. They come from the clean-clone CI
run of `make test` on commit 30de679 (`build/signoff/cedro/spec/table.md` and
the bench post logs), which ended SIGNOFF OPEN for both configurations. The
circuits and benches of that commit are those of this one, the runs use fixed
seeds, and the run before it on da71bfc gave the same table.

| Row | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| Frequency (freq_typical, freq_corners) | 7.6 to 8.4 MHz at tt, 5.6 to 11.6 MHz | 8.002 MHz | 6.393 MHz | 10.171 MHz | met |
| Supply current (current_typical) | at most 400 uA | 150.9 uA | 115.2 uA | 214.7 uA | met |
| Period against 2 R Ct ln(1/(1-a)), running | stretch | +0.40% | +0.70% | +0.19% | printed |
| The same, held, plus twice the loop delay | stretch | +0.96% | +0.79% | +1.07% | printed |
| Frequency change, 1.62 V and 1.98 V (supply_shift) | within 0.25% | -0.160%, +0.119% | -0.206%, +0.100% | -0.174%, +0.147% | met |
| The same, 8 mismatch samples (supply_shift_mismatch) | within 0.25% | -0.208% to -0.145%, +0.097% to +0.136% | | | met |
| Frequency, 8 mismatch samples (freq_mismatch) | 7.6 to 8.4 MHz | 7.978 to 8.011 MHz | | | met |
| Residual after 30 cycles of a 5 mV step (ief_residual) | at most 10% | 0.81% | 2.51% | 1.49% | met |
| Start-up from a 10 us ramp (startup_settle) | at most 5 us | 0 us | 0 us | 0 us | met |
| Phase noise at 1 MHz, estimate from .noise (phase_noise) | at most -106 dBc/Hz | -119.6 dBc/Hz | | | met |
| OTA DC gain in its loop (ota_gain) | at least 60 dB | 65.0 dB | 64.7 dB | 61.1 dB | met |
| OTA phase margin (ota_phase_margin) | at least 50 deg | 62.0 deg | 65.6 deg | 56.3 deg | met |
| Bias start-up, 10 us and 1 ms ramps (bias_startup) | at most 5 us | 0 us | 0 us | 0 us | met |
| Recovery, vint started at 0 and at vdd (recover_vint) | at most 5 us | 0.93 us, 1.46 us | | | met |
| Recovery from capa at vdd with cmp1 high (recover_dead) | at most 5 us | 0.92 us | | | met |
| Model against transistors (model_period) | within 0.5% | | | | no model yet |
| Timing core in the oscillator (freq_extracted, cedro_core) | 7.6 to 8.4 MHz | 8.002 MHz | | | schematic met, no layout yet |

The recovery rows run at tt only. The held ief shift is 420 ps at tt, 561 ps
at slow_cold and 259 ps at fast_hot.

## Use

```
make sim         # the oscillator at tt, and its waveform plot doc/osc_tt.png
make test        # unit tests, then signoff run on each configuration in signoff/, then signoff/pending
make crossings   # block benches and the supply bench at the corner crossings, outside CI
make mismatch    # the supply bench over 30 seeded mismatch draws at tt, outside CI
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
| `doc/` | design review, design failures, plots |

## Notes

- CPU time. One 8 us osc transient at tt takes 5.7 CPU minutes (339 s,
  the deck of the CI run cut to 8 us and run with `/usr/bin/time` beside one
  other run), against the 2 CPU minutes that were planned. The circuit has
  about 390 MOS devices, 266 of them in the phase logic, and ngspice
  evaluates every device at every Newton step, switching or not. That run
  has 39,345 accepted and 12,175 rejected time points and 214,022 Newton
  iterations, and spends 254 s of its 333 s in device evaluation. About a
  third of the time points come from the 0.5 ns maximum step. A 1 ns step
  breaks the result (short transfer pulses appear that a 0.5 ns run never
  shows, and the period moves by several percent), so the step stays. The
  rest cluster in the 5 to 10 ns after each toggle and each window edge,
  where some 30 logic nodes switch in sequence. On a 3 us run, KLU, gear
  integration and looser vntol and abstol gave no real gain, and device
  bypass ran 1.5 times faster but moved the period by 0.5%.
- CI time. The clean-clone run of `.ci/run` on commit 30de679 took 51 minutes
  on 8 cores (360 CPU minutes), against the 30 minutes that CI aims at. The
  leaner logic and the shorter benches cut it from 76 minutes. The supply
  bench alone is 11 runs of 10.9 us (three corners and eight mismatch
  samples), nearly half of the total. Fewer devices in the logic, or
  schedules that follow each corner's period, are the next steps.
- Supply rejection. The first circuit moved the frequency by -0.56% and
  +0.45% at tt. Probe runs at fixed supplies split that into the gate
  capacitance of cmp1's input pair on the timing node and the charge that the
  OTA's chopped input gates carried onto sum, which offset the held sample
  from vref by an amount that did not scale with vdd. A smaller cmp1 pair, a
  smaller OTA pair and a doubled Cs and Ci brought it to the figures above
  (`doc/failures.rst`).
- The phase noise figure is an estimate from `.noise` of cmp1 (at its trip
  point, held there by a 1 GOhm feedback path in the bench), the timing node
  with its resistor and the threshold node. Each voltage noise is divided by
  the ramp slope at vref, two independent crossings make a period, and
  L = 10 log10(f0^3 sigma_T^2 / df^2). It ignores the suppression that the
  loop gives below its bandwidth, so it is pessimistic there.
- The period equation uses R from a copy of the timing resistor held at
  0.4 vdd in the same run, and Ct from the charge that R delivers during
  each ramp divided by the voltage it moves the node. With the earlier w=12
  cmp1 pair a fit of the ramp's time constant gave a Ct about 1.4% lower,
  because the junctions and cmp1's gate make the node's capacitance fall as
  the ramp rises. That comparison was not repeated with the w=3 pair.
- The held equation adds twice the delay from a ramp crossing vth to the
  end of that ramp, which is cmp1's delay plus the latch's.
- Block design benches live in `benches/blocks/` with their own
  configuration, `benches/blocks/blocks.toml`, and run with `make blocks`.
  They print figures that are read, not judged.
- Packages: numpy, pytest and matplotlib from PyPI. The measurement code needs
  nothing beyond numpy, so scipy is not used.
