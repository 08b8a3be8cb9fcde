Corner crossings
================

Each block bench, the supply bench and the osc bench run once at the
crossings that the supply and temperature ranges allow, outside CI, from
``benches/crossings/crossings.toml``. The slow process runs at 1.62 V and the
fast one at 1.98 V, and sf and fs at 1.8 V. The supply bench sweeps its own
supply at every crossing, and ``make crossings`` runs the logic bench a
second time at 1.62 and 1.98 V, because the supply bench's plateaus take the
phase logic to both ends.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - slow_hot
     - ss
     - 1.62 V
     - 85 C
     - high
   * - fast_hot_low
     - ff
     - 1.62 V
     - 85 C
     - low
   * - sf, fs
     - sf, fs
     - 1.8 V
     - 27 C
     - typical
   * - sf_cold_passives_low, sf_cold_passives_high, sf_hot_passives_low,
       sf_hot_passives_high
     - sf
     - 1.8 V
     - 0 C, 85 C
     - low, high
   * - fs_cold_passives_low, fs_cold_passives_high, fs_hot_passives_low,
       fs_hot_passives_high
     - fs
     - 1.8 V
     - 0 C, 85 C
     - low, high
   * - fs_hot_res_low_cap_high
     - fs
     - 1.8 V
     - 85 C
     - resistors low, capacitors high (design-review R36)
   * - slow_passives_low_cold, slow_passives_low_hot
     - ss
     - 1.62 V
     - 0 C, 85 C
     - low
   * - fast_passives_high_cold, fast_passives_high_hot
     - ff
     - 1.98 V
     - 0 C, 85 C
     - high

The nine sf and fs crossings at 0 and 85 C came with design-review R36.

Block benches
-------------

Every bench ran at all seventeen crossings on d80a903, the gate-level phase
logic with the OTA mirror of design-review R36, with the extracted timing
core (``make crossings JOBS=4``, that is ``signoff sim
benches/crossings/crossings.toml logic cmp window ota bias supply osc -j 4
--out build/crossings`` and ``signoff sim benches/crossings/crossings.toml
logic --at vdd=1.62,1.98 -j 4 --out build/crossings_logic``). It took 24.8
minutes and 96 CPU minutes beside a sign-off run of ``signoff/cedro.toml``.
The worst of the seventeen is given, and for the logic the worst of the 51
points at three supplies.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
   * - Track switch against reset switch edge, A to B and B to A
     - within 100 ps
     - -4 ps, -4 ps
     - sf_hot_passives_low at 1.98 V, fs at 1.62 V
   * - Toggle to the reset of the capacitor that ended
     - at least 300 ps
     - 730 ps
     - fast_passives_high_cold
   * - Reset to the multiplexer leaving that capacitor
     - at least 1 ns
     - 1.107 ns
     - fast_passives_high_cold
   * - Overlaps of track and transfer switches, and of the selects
     - none
     - none
     - every point
   * - A toggle ends an open transfer window, hold blocks the transfers, the
       watchdog toggles with cmp1 stuck high
     - correct
     - correct
     - every point
   * - cmp1 delay at the ramp's slope
     - at most 8 ns
     - 4.14 ns
     - slow_hot
   * - cmp2 catches a 12 ns crossing of vlow
     - caught
     - missed at 3
     - fs_hot_passives_low, fs_hot_passives_high, fs_hot_res_low_cap_high
   * - cmp2 falls and rises again on a ramp restarting from 0.1 vdd
     - caught
     - caught
     - every crossing
   * - OTA loop gain
     - at least 60 dB
     - 62.96 dB
     - fast_hot_low
   * - OTA phase margin
     - at least 50 degrees
     - 58.7 degrees
     - slow_passives_low_hot
   * - Bias start-up, 10 us and 1 ms ramps
     - at most 5 us
     - 0 us
     - every crossing

Misses and design targets:

* cmp2 misses window_pulse at fs and 85 C with either passive set and at the
  R36 point: its delay there is 13.8 ns (9.3 ns at fs and 27 C, 4.1 to 7.5 ns
  at the other crossings), longer than the 12 ns crossing. A second-stage
  nfet at l=0.3 made it 16.8 ns and one at w=1 made fs at 27 C 14.9 ns, so
  both were dropped. The oscillator meets every figure at those crossings
  (below). Listed in ``signoff/pending`` as window_pulse_fs_hot.
* The OTA's phase margin, 58.7 degrees at slow_passives_low_hot, is under
  the plan's 60 degree design target (61.9 degrees with the mirror before
  R36), and its gain at fast_hot under the 66 dB target; both rows hold.
  Listed as ota_targets.
* The first run of the logic bench at both supply ends, on 46c7b10, missed
  no_overlap_a at three points, and the supply bench on 7c0fa10 found no clock
  at 1.62 V at sf and 0 C. Both are mended (``doc/failures.rst``, "Flip-flop
  keepers too strong at sf, 0 C and 1.62 V" and "Transfer switch on while its
  track switch turned off").

Whole oscillator
----------------

The supply bench and the osc bench ran at the seventeen crossings in the same
run. Every crossing meets the supply row and the 0.20% design target: the
widest shift is -0.141% at slow_passives_low_cold, and the R36 point gives
+0.003% and +0.047%, where 4b1a81c gave +0.304% and -0.100%. The window
margin is the shortest time from a transfer switch opening to the end of its
ramp (design-review R11, at least 5 ns). The equation column is the osc
bench's running period against 2 R Ct ln(1/(1 - 0.4)), with R and Ct from the
bench's copies, at the crossing's own supply.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Frequency at 1.8 V
     - Supply shift, least and greatest
     - Running period against the equation
     - Window margin
   * - slow_hot
     - 6.187 MHz
     - -0.047%, +0.023%
     - -0.35%
     - 37.9 ns
   * - fast_hot_low
     - 9.889 MHz
     - -0.091%, +0.074%
     - +1.21%
     - 20.9 ns
   * - sf
     - 7.984 MHz
     - -0.091%, +0.053%
     - +0.75%
     - 30.3 ns
   * - fs
     - 7.936 MHz
     - -0.033%, +0.027%
     - +0.20%
     - 25.0 ns
   * - sf_cold_passives_low
     - 10.601 MHz
     - -0.132%, +0.074%
     - +1.36%
     - 22.4 ns
   * - sf_cold_passives_high
     - 6.384 MHz
     - -0.075%, +0.037%
     - +0.16%
     - 38.2 ns
   * - sf_hot_passives_low
     - 10.109 MHz
     - -0.100%, +0.083%
     - +1.40%
     - 23.7 ns
   * - sf_hot_passives_high
     - 6.092 MHz
     - -0.074%, +0.043%
     - +0.22%
     - 40.4 ns
   * - fs_cold_passives_low
     - 10.535 MHz
     - -0.041%, +0.020%
     - +0.81%
     - 19.8 ns
   * - fs_cold_passives_high
     - 6.353 MHz
     - -0.037%, +0.015%
     - -0.31%
     - 33.7 ns
   * - fs_hot_passives_low
     - 10.032 MHz
     - -0.003%, +0.072%
     - +0.80%
     - 16.3 ns
   * - fs_hot_passives_high
     - 6.057 MHz
     - -0.030%, +0.070%
     - -0.35%
     - 27.6 ns
   * - fs_hot_res_low_cap_high
     - 8.092 MHz
     - +0.003%, +0.047%
     - -0.54%
     - 20.6 ns
   * - slow_passives_low_cold
     - 10.761 MHz
     - -0.141%, +0.054%
     - +0.87%
     - 21.2 ns
   * - slow_passives_low_hot
     - 10.261 MHz
     - -0.079%, +0.059%
     - +0.70%
     - 22.0 ns
   * - fast_passives_high_cold
     - 6.260 MHz
     - -0.038%, +0.034%
     - +0.16%
     - 39.3 ns
   * - fast_passives_high_hot
     - 5.967 MHz
     - -0.079%, +0.061%
     - +0.11%
     - 40.4 ns

The frequency column is the supply bench's value at 1.8 V. The shift
columns are the least and greatest of the shifts at 1.62 and 1.98 V against
1.8 V. The running period lies within the 1% design target of the equation
except at fast_hot_low (+1.21%), sf_cold_passives_low and
sf_hot_passives_low (+1.36% and +1.40%), listed in ``signoff/pending`` as
equation_target_crossings. The OTA's offset of -1 to -2.3 mV before R36 had
lowered every crossing's period by about 0.5%; with the mirror at the gain
devices' density it is +0.1 to +0.4 mV, and the period sits where the rest
of the loop puts it (``doc/supply_budget.rst``, "Offset from the period
equation").

Earlier runs at the first eight crossings gave supply shifts from -0.111%
to +0.114% on 81c9f3e, and from -0.153% to +0.120% on e5f4ee4, before the
core was redrawn and the reset switch narrowed.

Model
-----

The model bench has not been rerun at the crossings since the gate-level
phase logic; ``make model_crossings`` covers only the first eight crossings.
The last run of it ran at the eight crossings on fab2f37 with the model bench
and its row added to ``benches/crossings/crossings.toml``, whose circuits,
benches and model are those of 0421162 (``make model_crossings``, that is
``signoff sim benches/crossings/crossings.toml model -j 8``). Each crossing
takes every model parameter from its own block decks and holds the model to
the bench's own transistor oscillator at the crossing's supply, with the
extracted core. model_period (0.5%) is met at every crossing. The figures
are the bench's, from the model except core_check_pct, which is the
loop-opened core deck against the transistor oscillator. CPU is the sum of
the bench's ngspice runs, from their ``cpu_seconds`` files.

.. list-table::
   :header-rows: 1

   * - Crossing
     - model_period
     - core_check_pct
     - Model less transistors, 1.62 V
     - Model less transistors, 1.98 V
     - jitter_slope
     - CPU
   * - slow_hot
     - +0.137%
     - -0.104%
     - +0.060%
     - -0.045%
     - 0.34
     - 7.1 min
   * - fast_hot_low
     - +0.175%
     - -0.037%
     - +0.043%
     - -0.017%
     - 0.22
     - 9.0 min
   * - sf
     - +0.132%
     - -0.036%
     - +0.033%
     - -0.009%
     - 0.35
     - 8.4 min
   * - fs
     - +0.251%
     - -0.072%
     - +0.021%
     - -0.025%
     - 0.31
     - 7.7 min
   * - slow_passives_low_cold
     - +0.158%
     - -0.303%
     - -0.036%
     - +0.007%
     - 0.35
     - 9.6 min
   * - slow_passives_low_hot
     - +0.144%
     - -0.199%
     - -0.002%
     - -0.018%
     - 0.34
     - 8.8 min
   * - fast_passives_high_cold
     - +0.189%
     - -0.135%
     - +0.017%
     - +0.035%
     - 0.33
     - 7.5 min
   * - fast_passives_high_hot
     - +0.309%
     - -0.207%
     - +0.068%
     - -0.003%
     - 0.31
     - 6.8 min

The largest model_period, +0.31% at fast_passives_high_hot, keeps 0.19% to
the limit. The core deck's cross-check drifts further from the oscillator
where the passives cross the process (down to -0.30%), while the model built
from the block decks stays within +0.13% to +0.31%. jitter_slope stays
under the stretch row's 0.4 at every crossing, as at the corners.
