# CEDRO real-number model

`model/cedro.sv` holds `cedro_model`, a real-number SystemVerilog model that
steps one half period at a time. At the start of each half period it takes
vdd, vtst and hold, sets vth from the divider and vint, finds the crossing of
the active ramp, adds cmp1's delay from its slope, the track switch and the
skew, and takes the held sample. At the edge it moves vint by the transfer,
unless hold is high, in which case vint sits at vint_hold. The edge is placed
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
  ota_offset, vint_mid, q_sum, vint_hold.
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
0.4 vint, noise off).

Figures from the model on `tests/cases/model_tt.par` at 1.8 V. The first
three rows are printed by `make model_test`, and the jitter rows are the
slopes that the jitter test in `tests/test_model.py` checks.

| Run | Figure |
|---|---|
| settled period, running, against the loop equation | 125.1332 ns against 125.1330 ns (1.6e-6) |
| held period against its equation | 131.8701 ns, exact to rounding |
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

## Model bench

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

The core deck runs the threshold first 50 mV and then 35 mV below vref, and
reads vint's change from each transfer to the next. The slope of that change
against the held value is fitted over the transfers at both levels, and
carries each held value to the one at which the change is zero. That value
is the loop's equilibrium, which carries the OTA's chopped offset and the
charge that reaches sum between transfers. At the corner's own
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
`make datasheet` draws the datasheet's curves (`doc/datasheet.md`). The
datasheet marks a figure model where its bench folder holds `cedro.par`.

## Planted OTA fault

The planted fault ota_mirror_short (`tests/faults/ota_mirror_short.patch`)
also moves the model. The model bench on a copy with the patch
applied (`signoff sim signoff/cedro.toml model --corner tt`, on c742daa but
with the core deck's levels of 0.7 us in place of 0.85 us) gives an OTA gain of 55.5 dB against 71.1 dB
(the gain of the amplifier alone, which the model reads), a held equilibrium
10.3 mV above vref against 1.5 mV below it, and a model frequency of 7.832 MHz
against 8.000 MHz. The model still follows the transistor oscillator of the
faulted copy (7.816 MHz, period error -0.21%), and its supply sweep widens to
-0.31% and +0.24%.
