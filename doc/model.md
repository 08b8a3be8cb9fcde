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

In a transfer, sum settles at

    v_sum = vref_ratio vdd + vref_shift ± ota_offset - (vint - vint_mid) / ota_gain

with + for capacitor A and - for B, and vint falls by
cs_ci (v_held - v_sum + q_sum) / (1 + (1 + cs_ci) / ota_gain), where q_sum
is q_sum_a or q_sum_b of the side that transfers.

| Parameter | Meaning |
|---|---|
| ota_offset | the OTA's chopped offset, half of sum less vref at balance in the chop state of A's transfer less the same in B's (V) |
| vref_shift | the part of sum's balance common to both chop states, and the shift of vref by the chopper's charge pumped into the reference divider (V) |
| q_sum_a, q_sum_b | charge that reaches sum per transfer of that capacitor, as volts on Cs; positive lowers the held value at which vint stands still |

The two charges are kept apart because the transfer switches and the chop
edge tied to each capacitor put different charges onto sum.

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

## Model bench

The `model` bench of `signoff/cedro.toml` (`python3 -m cedro_meas.model_bench`)
takes every parameter of the model from block simulations at the run's corner,
through the run's header and netlist, with the drawn core from its extraction.
Nothing is typed in, and no deck that sets a period parameter closes the timing
loop from vint through vth, cmp1 and the logic. Its decks are in
`benches/model/`.

| Deck | Blocks | Parameters |
|---|---|---|
| dividers | cedro_vref, cedro_threshold | vref_ratio, th_vdd, th_int, th_tst and the tap resistance of vref, at 1.62, 1.8 and 1.98 V |
| ota | cedro_ota held at balance by a slow loop, and the held integrator | ota_gain, vint_mid, vint_hold, and the OTA's offset in each chop state |
| cmp | the drawn core with capa driven by a source | cmp_offset from a DC sweep, cmp_delay at five slopes from 4 to 19 mV/ns |
| noise | the drawn core's cmp1 held at its trip point, cedro_ramp | noise_white, noise_corner, ramp_noise |
| logic | cedro_logic with cmp and window from sources through copies of cmp1's and cmp2's output inverters, loaded by a copy of the drawn core, a held integrator on chop and the top cell's wire loads | t_skew, t_track, the phase edges after each trip, the chop state of each transfer, at each supply |
| core_driven | the drawn core alone, its eight phases from sources through copies of the logic's output inverters at the edges that the logic deck gave, sum held by a source at vref, vth through a copy of the divider | tau, v0, v_inj and Cs of each capacitor, t_lag, and the charge into sum per transfer, at each supply |
| integrator | cedro_integrator out of hold, its chopper clocked through copies of the logic's last two inverters, a known 2 fC on sum | Ci, the charge onto sum at each chop edge and the charge drawn from vref |
| oscillator | the whole oscillator from a 0.5 us supply ramp, at 1.62, 1.8 and 1.98 V | the periods that the model is held to |
| core | the loop-opened copy of the top cell (vth from a driven copy of the divider), at the corner's supply | the cross-check only |

The driven core runs ten half periods at each of two sample levels, 12 mV
below and 12 mV above vref, with the trips placed from a first R Ct that the
logic deck's copy of the core gives. Held value, injection, lag and charge
are fitted against the held value over both levels and taken at vref, and
the slope of the charge against the held value is Cs. cs_ci is Cs over the
integrator deck's Ci. The OTA's offsets in the two chop states split into
ota_offset and a common part that goes into vref_shift, together with the
chopper's charge into vref's tap at two edges a period. q_sum of each side is
the driven core's charge beyond Cs times the held value less vref, plus the
charge of the chop edge that leads into that side's chop state, both over Cs.

The decks run one at a time, each ngspice process on one thread in its own
folder, since signoff already gives each bench a core, and each deck writes
its CPU time to `cpu_seconds` in its folder. The bench then runs the model in Icarus Verilog and
Verilator (the settled period, and a noise record of 10,000 periods), two more
noise records in Verilator with the threshold noise alone and the ramp noise
alone, and the supply sweep from 1.62 to 1.98 V in 10 mV steps. It prints
period_error_pct (the model against the transistor oscillator at the corner's
supply), the three jitter slopes, the difference between the two simulators'
records, the model's and the transistors' frequency change at 1.62 and
1.98 V and their difference (supply_error_low_pct, supply_error_high_pct),
and the phase noise that the record's growth at N = 1,000 implies for white
frequency noise. The bench writes `cedro.par`, `sweep.csv`, `transistor.csv`
and `jitter.csv` in its run folder, from which `make datasheet` draws the
datasheet's curves. The datasheet marks a figure model where its bench
folder holds `cedro.par`.

The core deck is kept as a printed cross-check. Its period at two threshold
levels, against vint's change over one period, is extrapolated to the period
at which vint stands still (core_check_pct). Both levels lie above that
point. The bench also replaces each group of the corner's parameters by the
core deck's and prints how far the model's period moves (term_ramp_pct for
tau and v0, term_sampler_pct for t_lag and v_inj, term_skew_pct,
term_target_pct for the offsets and charges), so that a miss of
model_period names the block that differs.

## Noise

cmp1's input-referred density is fitted as a white floor plus a flicker term
below the frequency at which the later stages' noise appears
(`cedro_meas/noise.py`). A crossing sees the input noise through cmp1's own
gain, so noise_white is the floor over the noise bandwidth of that gain.
noise_corner is set so that the pole sum carries the flicker alone, as a 1/f
line through cmp1's corner. cmp1's flicker falls as f^-0.84 rather than 1/f,
so below its corner the model holds somewhat more flicker than cmp1.
`tests/test_noise.py` gives the sizing a synthetic spectrum of known floor,
corner and one-pole gain, which must come back.

The loop treats the three noises differently. White threshold noise moves
single crossings, and the loop pulls each time error back within a few
periods, so its accumulated jitter stays bounded. cmp1's flicker moves the
threshold slowly, and the loop turns it into a phase error that keeps
growing, but slowly. The ramp's noise is seen by cmp1 and by the sample
alike, so the loop cannot correct it, and its jitter grows as the square root
of N. The slopes of the three records are in the table below. The ramp's
slope reads under 0.5 because a record of 10,000 periods holds few
independent spans at large N.

## Figures

Figures of the model bench in the clean-clone CI run of 0421162 (`make test`,
`signoff run signoff/cedro.toml`), as the bench printed them at each corner
(tt at 1.8 V and 27 C, slow_cold at 1.62 V and 0 C, fast_hot at 1.98 V and
85 C). The model period and frequency, the terms, the supply errors and the
jitter slopes come from the model; the rest come from the bench's transistor
decks, which simulate the extracted core and every other block from its
schematic.

| Figure | tt | slow_cold | fast_hot | Unit |
|---|---|---|---|---|
| model period against the transistor oscillator (row model_period) | +0.212 | +0.117 | +0.259 | % |
| model frequency at the corner's supply | 7.9768 | 6.4990 | 9.9123 | MHz |
| transistor oscillator, the same (extracted core) | 7.9937 | 6.5066 | 9.9380 | MHz |
| loop-opened core deck, extrapolated, against the transistor oscillator | -0.049 | -0.026 | -0.045 | % |
| model moved by the core deck's tau and v0 | -0.033 | -0.032 | -0.026 | % |
| the same, t_lag and v_inj | +0.007 | +0.025 | +0.036 | % |
| the same, t_skew | -0.0006 | +0.0007 | -0.0020 | % |
| the same, offsets and charges | -0.086 | -0.035 | -0.157 | % |
| model less transistor frequency change at 1.62 V | +0.054 | +0.033 | +0.048 | % |
| the same at 1.98 V | -0.001 | -0.029 | -0.020 | % |
| jitter slope, threshold and ramp noise (stretch row model_jitter_growth) | 0.34 | 0.34 | 0.32 |  |
| jitter slope, threshold noise alone | 0.18 | 0.19 | 0.16 |  |
| jitter slope, ramp noise alone | 0.44 | 0.44 | 0.44 |  |
| OTA gain (OTA deck) | 72.7 | 72.6 | 72.2 | dB |
| ota_offset | 0.000 | 0.000 | 0.000 | mV |
| vref_shift | -1.20 | -0.91 | -1.87 | mV |
| q_sum_a | 1.54 | 1.13 | 1.74 | mV |
| q_sum_b | 1.18 | 1.03 | 0.47 | mV |
| Cs (driven core) | 230.7 | 253.0 | 203.4 | fF |
| Ci (integrator deck) | 400.7 | 452.7 | 351.8 | fF |
| t_skew (logic deck) | -17.3 | -22.7 | -14.8 | ps |
| cmp1's delay at 9 mV/ns (cmp deck) | 4.44 | 5.57 | 3.52 | ns |
| cmp1's white floor | 37.9 | 38.8 | 41.4 | nV/rtHz |
| cmp1's flicker corner | 4807 | 4043 | 4651 | kHz |
| noise_white | 86.8 | 60.6 | 203.5 | uV |
| ramp_noise | 79.0 | 70.7 | 92.5 | uV |

model_period is met at every corner on these parameters. The stretch row
model_jitter_growth (0.4 to 0.6) is missed at every corner: the white
threshold noise, bounded by the loop, pulls the joint slope below the ramp's
0.44. The model's supply shift lies up to 0.054% above the transistors' at
1.62 V; this is printed and not bounded. ota_offset reads zero because the
OTA deck gives the same offset in both chop states, so the OTA's offset is
all in vref_shift. Both levels of the core deck lie above the equilibrium at
every corner: their periods are 126.10 and 129.46 ns against an extrapolated
125.04 ns at tt, 155.43 and 160.25 against 153.65 ns at slow_cold, and
101.58 and 103.99 against 100.58 ns at fast_hot (`core_measure` and
`core_period` of `cedro_meas/model_bench.py` on that run's core_check
folders).

## Planted OTA fault

The planted fault ota_mirror_short (`tests/faults/ota_mirror_short.patch`)
also moves the model, through the OTA deck. The model bench on a copy of
64efc84 with the patch applied (`signoff sim signoff/cedro.toml model --corner
tt`, extracted core) gives an OTA gain of 55.2 dB against 72.7 dB, a
vref_shift of +2.24 mV against -1.20 mV (the OTA's offset common to both chop
states), and a model frequency of 7.917 MHz against 7.977 MHz, -0.75%. The
model still follows the faulted copy's transistor oscillator (7.932 MHz,
period error +0.18%), and the loop-opened core deck lies -0.08% from it.
