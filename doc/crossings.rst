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

The logic, cmp, window and bias benches ran at all eight crossings on the
schematic with the hold-release latch in the logic
(``signoff sim benches/crossings/crossings.toml logic cmp window bias -j 4``).
The worst of the eight is given.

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
   * - cmp2 catches a 12 ns crossing of vlow
     - caught
     - caught
     - every crossing
   * - Bias start-up, 10 us and 1 ms ramps
     - at most 5 us
     - 7.14 us (missed)
     - fast_passives_high_cold, 1 ms ramp

The bias miss is not a failed start. The block is running well before vdd
reaches 1.62 V, but at ff and 0 C its current follows the supply by more
than 5% between 1.62 and 1.98 V, and the 1 ms ramp takes 182 us over that
span. The bench compares it with a copy at the final supply, so the figure
is the time until vdd is nearly final. It is listed in ``signoff/pending``.

An OTA redesigned for the 66 dB design target reached at least 65.7 dB at
twelve crossings (``signoff sim benches/blocks/crossings_ota.toml ota
--corner C``), but slowed the error feedback and was not kept
(``doc/failures.rst``). The OTA in the circuit has not run at the crossings.

Not run yet
-----------

The supply bench and the ota bench of this configuration have not run at
the crossings on this circuit (``make crossings``). They are listed in
``signoff/pending``.
