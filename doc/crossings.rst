Corner crossings
================

Each block bench runs once at the crossings that the supply and temperature
ranges allow, outside CI, from ``benches/crossings/crossings.toml``. The
slow process runs at 1.62 V and the fast one at 1.98 V, except where a
crossing names its supply.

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

Block benches
-------------

Every bench of the configuration ran at all eight crossings with the extracted
timing core, on the circuit of main at 81c9f3e, with the narrow reset switch
of design-review R21 and the cascoded bias (``make crossings JOBS=3``, which
runs ``signoff sim benches/crossings/crossings.toml logic cmp window ota bias
supply osc``). The OTA was resized after that run, and its bench ran again
on 4e04098 (``signoff sim benches/crossings/crossings.toml ota supply osc -j
3``). The supply and osc benches ran last on 08cffe4 (below). The worst of
the eight is given, from the latest run of each bench.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
   * - Track switch against reset switch edge, A to B and B to A
     - within 100 ps
     - -6 ps, -5 ps
     - fast_passives_high_cold, fs
   * - Toggle to the reset of the capacitor that ended
     - at least 300 ps
     - 588 ps
     - fast_passives_high_cold
   * - Reset to the multiplexer leaving that capacitor
     - at least 1 ns
     - 1.2 ns
     - fast_passives_high_cold
   * - Overlaps of track and transfer switches, and of the selects
     - none
     - none
     - every crossing
   * - A toggle ends an open transfer window, hold blocks the transfers, the
       watchdog toggles with cmp1 stuck high
     - correct
     - correct
     - every crossing
   * - cmp1 delay at the ramp's slope
     - at most 8 ns
     - 4.14 ns
     - slow_hot
   * - cmp2 catches a 12 ns crossing of vlow, and a ramp restarting from 0.1 vdd
     - caught
     - caught
     - every crossing
   * - OTA loop gain
     - at least 60 dB
     - 64.3 dB
     - fast_hot_low
   * - OTA phase margin
     - at least 50 degrees
     - 61.9 degrees
     - slow_passives_low_hot
   * - Bias start-up, 10 us and 1 ms ramps
     - at most 5 us
     - 0 us
     - every crossing

The former OTA missed its gain at ff, 1.62 V and 85 C with the passives low
(57.3 dB on 81c9f3e), because its lvt load left saturation with 0.32 V across
it. The resized OTA (``doc/failures.rst``, "OTA output stage out of
saturation near the rails") gives 64.3 dB there and 65.8 to 68.1 dB at the
other seven crossings. The thirteen corners of
``benches/blocks/crossings_ota.toml`` give 64.3 to 68.3 dB and at least
61.6 degrees.

The bias start-up missed on e5f4ee4 at fast_passives_high_cold after the 1 ms
ramp (7.14 us), because the bias current followed the supply by more than 5%
between 1.62 and 1.98 V and the bench compares it with a copy at the final
supply. With an lvt cascode under every nfet of the beta multiplier and its
output branch, the current moves by 1.3% or less over the supply range at
every crossing (``doc/failures.rst``), and both ramps give 0 us everywhere.

Whole oscillator
----------------

The supply bench and the osc bench ran at the eight crossings on 08cffe4,
with the resized OTA, the 1.36 um tran cancellation capacitor and the
extracted core (``signoff sim benches/crossings/crossings.toml supply osc -j
2``). Every crossing meets the supply row and the 0.20% design target, and
the running period lies within the 1% design target of the period equation.
The window margin is the shortest time from a transfer switch opening to the
end of its ramp (design-review R11, at least 5 ns).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Frequency at 1.8 V
     - Shift at 1.62 V
     - Shift at 1.98 V
     - Against the equation
     - Window margin
   * - slow_hot
     - 6.213 MHz
     - +0.034%
     - -0.015%
     - -0.866%
     - 37.5 ns
   * - fast_hot_low
     - 9.939 MHz
     - +0.062%
     - -0.008%
     - +0.548%
     - 20.6 ns
   * - sf
     - 8.010 MHz
     - -0.035%
     - +0.038%
     - +0.416%
     - 30.0 ns
   * - fs
     - 7.969 MHz
     - +0.103%
     - -0.015%
     - -0.218%
     - 24.7 ns
   * - slow_passives_low_cold
     - 10.800 MHz
     - +0.110%
     - +0.002%
     - +0.270%
     - 20.8 ns
   * - slow_passives_low_hot
     - 10.310 MHz
     - +0.126%
     - -0.037%
     - +0.003%
     - 21.6 ns
   * - fast_passives_high_cold
     - 6.281 MHz
     - +0.010%
     - -0.018%
     - -0.123%
     - 39.0 ns
   * - fast_passives_high_hot
     - 5.994 MHz
     - +0.007%
     - -0.001%
     - -0.273%
     - 40.0 ns

The frequency column is the supply bench's value at 1.8 V, which at each
crossing runs at that crossing's process, temperature and passives. Its
spread, 6.0 to 10.8 MHz, follows the passives' corners, as planned. The osc
bench runs at the crossing's own supply, and its equation figure is the
running period against 2 R Ct ln(1/(1 - 0.4)) with R and Ct from the bench's
copies. fast_hot_low gives the same supply figures as the fast_hot corner,
because the supply bench sweeps its own supply.

The resized OTA has a systematic input offset of -1.0 to -2.3 mV (ota bench
at the crossings), which raises the held sample and moved every crossing's
period about 0.5% below the equation: on 4e04098 slow_hot lay at -1.34%.
The 1.36 um tran capacitor moves every crossing up by about 0.47%. With the
former OTA and capacitor (81c9f3e) the same benches gave supply shifts from
-0.111% to +0.114% and equation figures from -0.808% to +0.805%. The spread
between the crossings is the track switch's turn-off term
(``doc/supply_budget.rst``).

On e5f4ee4, before the core was redrawn and the reset switch narrowed, the
same crossings gave supply shifts from -0.153% (slow_passives_low_cold) to
+0.120%.

Model
-----

The model bench ran at the eight crossings on fab2f37 with the model bench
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
