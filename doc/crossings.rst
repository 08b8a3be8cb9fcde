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
timing core, on the circuit of main at e5f4ee4 (``make crossings``, which runs
``signoff sim benches/crossings/crossings.toml logic cmp window ota bias supply``).
The worst of the eight is given. The core was redrawn after this run (fb535bb,
coupling of each timing node onto its held sample cut, units 8.81 um), and the
crossings have not been rerun on the redrawn core.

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
     - 57.4 dB (missed)
     - fast_hot_low
   * - OTA phase margin
     - at least 50 degrees
     - 52.4 degrees
     - slow_passives_low_cold
   * - Bias start-up, 10 us and 1 ms ramps
     - at most 5 us
     - 7.14 us (missed)
     - fast_passives_high_cold, 1 ms ramp

The OTA missed its gain at ff, 1.62 V and 85 C with the passives low. Its
loop gain was 59.3 dB with vint low and 57.4 dB with vint high, because its
lvt load left saturation with 0.32 V across it. The OTA was resized after
this run (``doc/failures.rst``, "OTA output stage out of saturation near the
rails"). With the resized OTA (d9da6d2) the ota bench gives 64.3 dB
at fast_hot_low and 65.8 to 68.2 dB at the other seven crossings, with at
least 61.6 degrees of phase margin (``signoff sim
benches/crossings/crossings.toml ota --corner C``, schematic). The thirteen
corners of ``benches/blocks/crossings_ota.toml`` give 64.3 to 68.3 dB and at
least 61.6 degrees.

The bias miss is not a failed start. The block is running well before vdd
reaches 1.62 V, but at ff and 0 C its current follows the supply by more
than 5% between 1.62 and 1.98 V, and the 1 ms ramp takes 182 us over that
span. The bench compares it with a copy at the final supply, so the figure
is the time until vdd is nearly final. It is listed in ``signoff/pending``.

Whole oscillator
----------------

The supply bench ran at the eight crossings in the same run, on the
extracted core. Every crossing meets the supply row and the 0.20% design
target.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Frequency at 1.8 V
     - Shift at 1.62 V
     - Shift at 1.98 V
   * - slow_hot
     - 6.202 MHz
     - -0.066%
     - +0.059%
   * - fast_hot_low
     - 9.903 MHz
     - -0.129%
     - +0.119%
   * - sf
     - 8.026 MHz
     - -0.111%
     - +0.102%
   * - fs
     - 7.946 MHz
     - -0.059%
     - +0.093%
   * - slow_passives_low_cold
     - 10.767 MHz
     - -0.153%
     - +0.120%
   * - slow_passives_low_hot
     - 10.242 MHz
     - -0.116%
     - +0.093%
   * - fast_passives_high_cold
     - 6.306 MHz
     - -0.084%
     - +0.047%
   * - fast_passives_high_hot
     - 5.997 MHz
     - -0.108%
     - +0.094%

The frequency column is the bench's value at 1.8 V, which at each crossing
runs at that crossing's process, temperature and passives. Its spread, 6.0
to 10.8 MHz, follows the passives' corners, as planned.
