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
from a model or an extracted layout yet. Unless a row says otherwise they come
from one `signoff run signoff/cedro.toml` of these sources on 8 cores, made
before the recovery rows were limited to tt and stopped once the osc, supply
and noise benches had finished. The CI run of `make test` prints the complete
table (`build/signoff/cedro/spec/table.md`).

| Row | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| Frequency (freq_typical, freq_corners) | 7.6 to 8.4 MHz at tt, 5.6 to 11.6 MHz | 7.932 MHz | 6.375 MHz | 9.993 MHz | met |
| Supply current (current_typical) | at most 400 uA | 152.5 uA | 116.8 uA | 216.3 uA | met |
| Period against 2 R Ct ln(1/(1-a)), running | stretch | +0.67% | +1.22% | +0.31% | printed |
| The same, held, plus twice the loop delay | stretch | +1.71% | +1.52% | +1.91% | printed |
| Frequency change, 1.62 V and 1.98 V (supply_shift) | within 0.25% | -0.56%, +0.45% | -0.37%, +0.35% | -0.97%, +0.68% | missed |
| The same, 8 mismatch samples (supply_shift_mismatch) | within 0.25% | -0.63% to -0.45%, +0.41% to +0.53% | | | missed |
| Frequency, 8 mismatch samples (freq_mismatch) | 7.6 to 8.4 MHz | 7.906 to 7.937 MHz | | | met |
| Phase noise at 1 MHz, estimate from .noise (phase_noise) | at most -106 dBc/Hz | -122.6 dBc/Hz | | | met |
| Timing core in the oscillator (freq_extracted, schematic item) | 7.6 to 8.4 MHz | 7.932 MHz | | | schematic met, no layout yet |

The following come from single-bench runs (`signoff sim signoff/cedro.toml BENCH --corner C`):

| Row | Limit | tt | slow_cold | fast_hot | Run |
|---|---|---|---|---|---|
| OTA DC gain in its loop (ota_gain) | at least 60 dB | 68.9 dB | 68.7 dB | 64.7 dB | ota bench |
| OTA phase margin (ota_phase_margin) | at least 50 deg | 67.4 deg | 68.7 deg | 63.0 deg | ota bench |
| Bias start-up, 10 us and 1 ms ramps (bias_startup) | at most 5 us | 0 us | 0 us | 0 us | bias bench |
| Residual after 30 cycles (ief_residual) | at most 10% | 0.25% | not measured, the bench holds too early | 0.28% | ief bench in the clean-clone CI run |
| Start-up from a 10 us ramp (startup_settle) | at most 5 us | 0 us | 0 us | 0 us | startup bench in the clean-clone CI run |
| Recovery, vint started at 0 and at vdd (recover_vint) | at most 5 us | 0.79 us, 1.57 us | | | recover bench in the clean-clone CI run |
| Recovery from capa at vdd with cmp1 high (recover_dead) | at most 5 us | 0.81 us | | | recover bench in the clean-clone CI run |

The recovery rows run at tt only. The ief row is not measured at slow_cold (see
`signoff/pending`).

## Use

```
make sim     # the oscillator at tt, and its waveform plot doc/osc_tt.png
make test    # unit tests, then signoff run on each configuration in signoff/, then signoff/pending
```

`make test` is what CI runs (`.ci/run`). It needs `signoff`, the project's
sign-off tool, on the PATH, together with ngspice and the sky130A PDK under
`$PDK_ROOT`. The last line that `signoff run` prints is its verdict. Only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed in `signoff/pending`, which `make test` prints.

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

- CPU time. The 9.2 us osc transient at tt took about 16 CPU minutes in the
  run above (47,470 time points), so an 8 us transient takes about 14, far
  over the 2 CPU minutes that were planned. The circuit has about 460 MOS
  devices, 370 of them in the phase logic, each a BSIM4 evaluation at every
  Newton step. Worse, the logic's latches are only simulated correctly with
  trtol=1 and a 0.5 ns maximum step (see `doc/failures.rst`), which doubled
  the time points. A whole CI run is therefore about an hour on 8 cores,
  against the 30 minutes that CI aims at. A leaner logic block is the way to
  bring it down.
- The supply rejection misses its limit (frequency change of -0.56% at
  1.62 V and +0.45% at 1.98 V at tt, supply bench). The periods are settled
  on each plateau, so this is a systematic dependence, not a settling error.
  It is listed in `signoff/pending` with the figures.
- The phase noise figure is an estimate from `.noise` of cmp1 (at its trip
  point, held there by a 1 GOhm feedback path in the bench), the timing node
  with its resistor and the threshold node. Each voltage noise is divided by
  the ramp slope at vref, two independent crossings make a period, and
  L = 10 log10(f0^3 sigma_T^2 / df^2). It ignores the suppression that the
  loop gives below its bandwidth, so it is pessimistic there.
- The period equation uses R from a copy of the timing resistor held at
  0.4 vdd in the same run, and Ct from the charge that R delivers during
  each ramp divided by the voltage it moves the node. A fit of the ramp's
  time constant gives a Ct about 1.4% lower, because the junctions and
  cmp1's gate make the node's capacitance fall as the ramp rises.
- The held equation adds twice the delay from a ramp crossing vth to the
  end of that ramp, which is cmp1's delay plus the latch's.
- Block design benches live in `benches/blocks/` with their own
  configuration, `benches/blocks/blocks.toml`, and run with `make blocks`.
  They print figures that are read, not judged.
- Packages: numpy, pytest and matplotlib from PyPI. The measurement code needs
  nothing beyond numpy, so scipy is not used.
