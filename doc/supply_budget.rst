Supply budget
=============

The loop makes the held copy of each ramp's end value equal to vref, so the
half period follows 2 R Ct ln(1/(1 - 0.4)) whatever cmp1's delay. What the
loop cannot see still moves the frequency with the supply: the time between
the track switch opening and the ramp ending, the gap between the timing node
and its held copy, the charge that reaches sum outside the transfer, and the
ramp's own start and shape. We split the supply shift into these terms on the
circuit of main at d4b095e (lvt track switch of design-review R18), as the
project's supply budget. Every figure of that split is from the schematic.

The whole-oscillator configuration now simulates the extracted core, with
units trimmed for it and a new cmp2. The supply split below has not been
redone on that netlist. The probe now reads the extracted core (ba8dee6), and
its first use there was the split of the offset from the period equation
(section below). The extracted supply bench at tt gave -0.080% and
+0.060% on e5f4ee4, and its 8 draws -0.127% to +0.087%. On the redrawn core
of 2e5a193 it gives -0.082% and +0.067% at 8.012 MHz (``signoff sim
signoff/cedro.toml supply --corner tt --samples 0``, extracted).
With the narrow reset switch of design-review R21 and the cascoded bias
(17ed888) it gives -0.061% and +0.040% at tt, -0.050% and +0.011% at
slow_cold and -0.100% and +0.114% at fast_hot (``signoff sim
signoff/cedro.toml supply --corner tt,slow_cold,fast_hot --samples 0``,
extracted). The supply split itself has not been redone on this core, and
only the offset from the period equation was (section below).

How the split is made
---------------------

The probe bench ``benches/probe/supply_terms.sp`` runs the whole oscillator at
one fixed supply, with the same instances as the supply bench, so that a seed
draws the same mismatch in both. The supply ramps to its value in 1 us, and the
last 30 half periods before 6.8 us are measured, after at least 20 periods of
settling at slow_cold. It uses KLU, trtol=1 and a 0.5 ns maximum step, as the
supply bench does.

Each half period runs from one reset switch turning off to the other's. A
switch turns off where its gate falls to its own threshold above its source,
read from the device's vth during the run. ``cedro_meas/terms.py`` splits each
half period as follows.

.. list-table::
   :header-rows: 1

   * - Term
     - How it is read
   * - Skew
     - the other reset switch turning off, less the track switch turning off
   * - Track switch lag
     - capa minus topa 0.5 ns before the track gate starts to fall
   * - Track switch turn-off
     - capa at turn-off, lag removed, less the held value at the start of its transfer
   * - Ramp start
     - start of the fitted ramp, less the reset switch turning off
   * - R Ct with the supply and the swing
     - ramp time to capa at turn-off, less that of an ideal ramp with the R Ct of the 1.8 V run
   * - Integrator input error
     - sum minus vref at the end of the transfer
   * - Charge onto sum
     - held value minus sum at the end of the transfer
   * - vref away from 0.4 vdd
     - vref minus 0.4 vdd at the end of the transfer

The ramp is fitted with a straight line of log(vdd - v) between 0.1 and 0.35
vdd. The voltage terms are added one by one to 0.4 vdd, and each is converted
to the time it adds on the ideal ramp of the 1.8 V run. The terms therefore add
up exactly to the half period, and the R Ct term also carries the resistor's and
capacitor's change with the supply. A term's share is its change from the 1.8 V
run, as a change of frequency in % of the 1.8 V half period. Two checks remain:
the change of the half period against the clk frequency (within 0.01%), and
the clk frequency against the supply bench at the same corner and draw (within
0.03%).

The error column is the standard error of the share from the spread of the 15
whole periods at both supplies. Whole periods are used because the two
capacitors and the two chop phases alternate.

Results
-------

The mismatch draw is sample 7 of the 8 that CI runs at tt, the one whose supply
bench figure lies furthest from zero (-0.243% at 1.62 V). The budget column is
the plan's peak share for each source, whose rows group the measured terms as
in the first column.

Shares at 1.62 V, in %:

.. list-table::
   :header-rows: 1

   * - Term
     - Budget
     - tt
     - fast_hot
     - slow_cold
     - tt, draw 7
   * - Skew
     - 0.03
     - -0.007
     - -0.006
     - -0.009
     - -0.010
   * - Track switch lag and turn-off
     - 0.05
     - -0.037, +0.005
     - -0.031, -0.010
     - -0.048, +0.021
     - -0.038, +0.010
   * - Ramp start
     - 0.05
     - +0.051
     - +0.062
     - +0.053
     - +0.061
   * - Integrator input error
     - 0.04
     - -0.018
     - +0.001
     - -0.027
     - -0.075
   * - Charge onto sum
     - 0.03
     - -0.010
     - -0.021
     - -0.006
     - -0.168
   * - R Ct with the swing, and vref
     - 0.02
     - +0.006, -0.013
     - -0.015, -0.021
     - +0.003, -0.007
     - -0.010, -0.019
   * - Margin
     - 0.03
     -
     -
     -
     -
   * - Total of the terms (error)
     - 0.25
     - -0.023 (0.006)
     - -0.041 (0.013)
     - -0.019 (0.006)
     - -0.249 (0.009)
   * - Measured from clk
     -
     - -0.022
     - -0.044
     - -0.020
     - -0.255
   * - Supply bench
     -
     - -0.026
     - -0.054
     - -0.021
     - -0.243

Shares at 1.98 V, in %:

.. list-table::
   :header-rows: 1

   * - Term
     - Budget
     - tt
     - fast_hot
     - slow_cold
     - tt, draw 7
   * - Skew
     - 0.03
     - +0.004
     - +0.004
     - +0.005
     - +0.007
   * - Track switch lag and turn-off
     - 0.05
     - +0.020, +0.002
     - +0.018, +0.013
     - +0.023, -0.008
     - +0.020, +0.001
   * - Ramp start
     - 0.05
     - -0.032
     - -0.042
     - -0.030
     - -0.042
   * - Integrator input error
     - 0.04
     - +0.004
     - -0.010
     - +0.011
     - +0.013
   * - Charge onto sum
     - 0.03
     - +0.020
     - +0.058
     - +0.005
     - +0.068
   * - R Ct with the swing, and vref
     - 0.02
     - -0.017, +0.014
     - +0.002, +0.026
     - -0.018, +0.009
     - -0.011, +0.017
   * - Margin
     - 0.03
     -
     -
     -
     -
   * - Total of the terms (error)
     - 0.25
     - +0.017 (0.006)
     - +0.069 (0.011)
     - -0.003 (0.005)
     - +0.072 (0.007)
   * - Measured from clk
     -
     - +0.018
     - +0.070
     - -0.003
     - +0.071
   * - Supply bench
     -
     - +0.010
     - +0.060
     - +0.003
     - +0.069

The errors of the single terms are 0.002% or less, except the charge onto sum
(0.005 to 0.014%) and the integrator input error (up to 0.002%). The other
seven draws agree with their supply bench runs within 0.012%, with totals
between -0.034% and +0.022%.

Runs
----

All shares come from these commands, which are the steps of
``make supply_budget`` run by hand with ``-j 1`` so that two of them could
share the two cores:

* ``signoff sim benches/probe/probe.toml supply_terms --corner tt,fast_hot,slow_cold --at vdd=1.62,1.8,1.98 -j 1 --out build/budget/probe``
* ``signoff sim benches/probe/probe.toml supply_terms --corner tt --samples 7 --at vdd=1.62,1.8,1.98 -j 2 --out build/budget/probe_sample``
* ``signoff sim signoff/cedro.toml supply --corner tt --samples 8 -j 1 --out build/supply_mm``, moved to ``build/budget/supply_tt``
* ``signoff sim signoff/cedro.toml supply --corner fast_hot,slow_cold --samples 0 -j 1 --out build/budget/supply_corners``
* ``python3 -m cedro_meas.terms report build/budget build/budget CORNER [SAMPLE]`` for the tables

The probe runs of the first command were made with a deck that also asked
ngspice for its rusage, whose output never reached the run log, so their post
step failed. That line was removed and the post step was run again on the
same waveforms (``SIGNOFF_DIR=... python3 -m cedro_meas.terms run``).

A probe run takes about 165 s of CPU time on average (4,926 s for the
30 runs), and a supply bench run about 270 s. signoff numbers the draws from 1,
so the draw costs 21 probe runs rather than 3.

Notes
-----

* With the lvt track switch, no term of the track switch dominates any more.
  At tt and 1.62 V the lag term fell from -0.119% to -0.037% and the turn-off
  term from -0.049% to +0.005%, against the split of the first circuit in the
  design review. The total at tt fell from -0.163% to -0.023%.
* The ramp start is now the largest term at every corner without mismatch
  (+0.051% at tt, +0.062% at fast_hot and +0.053% at slow_cold, at 1.62 V).
  It is above its 0.05% budget at all three, and the track switch lag and the
  vref term partly cancel it. The fitted ramp starts about 0.64 ns after the
  reset switch turns off at tt and 1.8 V, and about 30 ps earlier at 1.62 V.
  The timing node is pulled below 0 V as the reset switch turns off, most
  likely by its channel charge, which scales with the gate drive. This was
  inferred from the waveforms and not isolated.
* At fast_hot and 1.98 V the charge onto sum is the largest term (+0.058%,
  error 0.012%), above its 0.03% budget, and R Ct with the swing and vref
  together reach -0.036% at 1.62 V against 0.02%.
* In draw 7 the charge onto sum dominates (-0.168% at 1.62 V) and the
  integrator input error follows (-0.075%), as in design-review R19. Held
  minus sum at the end of a transfer is +8.4 mV with capb (chop low) and
  -5.1 mV with capa (chop high) at 1.8 V, and +6.7 mV and -2.1 mV at 1.62 V.
  Its mean therefore moves by 0.67 mV with the supply. Chop phase and
  capacitor are tied in this circuit, so this split cannot tell the chopper's
  charge from a mismatch of Cs.
* Draw 7 sits at the limit: the terms add up to -0.249%, clk gives -0.255%
  and the supply bench -0.243%. It misses the 0.20% design target, and the
  corners without mismatch leave it most of the 0.25% budget.
* Where the track switch is taken to turn off moves share between the skew and
  the turn-off terms, but not their sum.

Offset from the period equation
-------------------------------

The osc bench compares the running period with 2 R Ct ln(1/(1 - a)), with R
and Ct from the held copies of the resistor and the timing node. At e5f4ee4
the extracted core ran 2.49% above it at tt and the schematic 1.25%
(``signoff sim signoff/cedro.toml osc --corner tt``, extracted, and the same
with ``--schematic``). The probe splits the half period against the
equation in the same way as it splits the supply shift, except that the
reference R Ct is the equation's. The terms then add up to the equation
error, and the swing term also carries the fitted ramp's R Ct against the
equation's, which is shown on its own line.
``python3 -m cedro_meas.terms offset PROBE_RUN OSC_RUN ...`` prints the
table from a probe run and the osc run of the same circuit.

The extracted netlist lists every coupling of the timing nodes (Cw lines),
and none of them is in the schematic. Those of 0.2 fF or more to nets other
than the supplies are below, in fF, with what switches them. capb, topb and
the B side mirror the A side within 0.1 fF.

.. list-table::
   :header-rows: 1

   * - Nets
     - e5f4ee4
     - 2e5a193
     - Switched
   * - capa to topa
     - 1.91
     - 1.48
     - capa's reset, while topa holds the sample
   * - capa to rsta
     - 1.21
     - 0.47
     - at the ramp start
   * - capa to trad, tran
     - 0.98, 0.85
     - 0.98, 0.86
     - at the sampling instant, in opposite directions
   * - capa to ramp
     - 0.73
     - 0.73
     - at the multiplexer change after the ramp start
   * - capa to capb
     - 0.36
     - 0.36
     - capb's reset at the ramp start
   * - capa to xa
     - 0.30
     - 1.09
     - only while capa is in reset
   * - topa to tran, trad
     - 2.64, 2.40
     - 2.49, 2.25
     - with the cancellation pair
   * - ramp to cmp1's diode, tail, second stage
     - 1.78, 0.64, 0.65
     - 1.78, 0.64, 0.26
     - at cmp1's trip
   * - ramp to pbias, vth
     - 1.05, 0.65
     - 0.15, 1.25
     - static
   * - sum to topa
     - 0.51
     - 0.50
     - during the transfer

The devices on these nodes are those of the schematic, except that the reset
switch is drawn as four fingers of w=2.5 (schematic one device of w=10) and
the track switch as two of w=2.5 (schematic w=5), with the same total
drain and source areas. The timing units, the resistor segments, the sampling and
cancellation capacitors and the switches of the multiplexer and the transfer
match the schematic's sizes.

Terms at tt and 1.8 V, in % of the equation's half period:

.. list-table::
   :header-rows: 1

   * - Term
     - Schematic
     - Extracted
     - Extracted, no capa to topa
     - Extracted, couplings to vss
     - Extracted, redrawn
   * - Skew
     - +0.069
     - +0.059
     - +0.058
     - +0.056
     - +0.057
   * - Track switch lag
     - +0.127
     - +0.129
     - +0.127
     - +0.131
     - +0.129
   * - Track switch turn-off
     - -0.050
     - +0.853
     - -0.229
     - -0.097
     - -0.068
   * - Ramp start
     - +1.292
     - +1.529
     - +1.526
     - +1.263
     - +1.398
   * - R Ct with the swing
     - -0.243
     - -0.048
     - -0.037
     - -0.207
     - -0.150
   * - of which the fitted ramp's R Ct
     - -0.397
     - -0.329
     - -0.324
     - -0.345
     - -0.324
   * - Integrator input error
     - -0.245
     - -0.219
     - -0.218
     - -0.245
     - -0.213
   * - Charge onto sum
     - +0.246
     - +0.161
     - +0.163
     - +0.265
     - +0.138
   * - vref away from 0.4 vdd
     - +0.056
     - +0.026
     - +0.028
     - +0.034
     - +0.027
   * - Total of the terms
     - +1.251
     - +2.491
     - +1.419
     - +1.199
     - +1.317
   * - osc bench, equation_error_pct
     - +1.250
     - +2.491
     -
     -
     - +1.318

The columns come from these runs, each probe run at ``--corner tt --at
vdd=1.8`` and paired with the osc run of the same netlist:

* schematic: ``signoff sim benches/probe/probe.toml supply_terms`` at
  e5f4ee4, whose probe still simulated the schematic blocks;
* extracted: the same command at ba8dee6, where the probe reads the
  extracted core of e5f4ee4;
* no capa to topa: the same, with the two couplings from each timing node to
  its own Cs top plate (1.91 fF each) deleted from the extracted netlist,
  through ``extracted =`` in the probe's cell entry;
* couplings to vss: every coupling of capa, capb, ramp and the two top plates
  to a net other than a supply moved to vss, and those between a timing node
  and its own top plate or ramp deleted, so that the small-signal Ct stays as
  it was;
* redrawn: the same command at 2e5a193, with the fix of ``doc/failures.rst``
  ("Timing node coupled onto its own held sample").

Notes:

* The whole difference between the drawn core and the schematic is coupling
  capacitance. With the couplings to switching nets moved to vss, the
  extracted core lies 0.05% from the schematic, so the drawn devices and the
  wiring to vss add no more than that.
* The coupling from capa to its Cs top plate alone set 1.07% of the 1.24%.
  It appears in the turn-off term. About 300 ps after the sample is taken the
  reset switch pulls capa from 0.4 vdd to 0, and the coupling carries
  1.91 fF times that step onto the floating top plate, which lowers the held
  sample by about 6 mV. The loop then ends every ramp that much higher, about
  0.66 ns a half period.
* The rest, about 0.2%, is charge that the other couplings put on the timing
  node at the start of the ramp (rsta, capb and ramp, which all switch there)
  and at cmp1's trip (its second stage), seen in the ramp start and the swing
  terms. The charge-based Ct of the osc bench (ramp_ct_ff) includes the ramp
  start, which is why it read 1.2% above the small-signal Ct. The fitted
  ramp's own R Ct lies 0.3 to 0.4% below the equation's in every column.
* On the redrawn core the turn-off term is back at the schematic's value
  (-0.068% against -0.050%), and the ramp start and swing terms lie 0.11%
  and 0.09% above it. The total is 1.32%, 0.07% from the schematic.

Narrow reset switch
~~~~~~~~~~~~~~~~~~~

The reset switch was then cut from w=10 to w=2.52, because its channel
charge pulled each timing node several millivolts below ground at the start
of every ramp (design-review R21, ``doc/failures.rst``). The same split on
that core, at each corner's own supply, in % of the equation's half period:

.. list-table::
   :header-rows: 1

   * - Term
     - tt
     - fast_hot
     - slow_cold
   * - Skew between the reset switch and the track switch turning off
     - +0.020
     - +0.012
     - +0.028
   * - Track switch lag (Ron Cs)
     - +0.127
     - +0.114
     - +0.191
   * - Track switch turn-off
     - -0.065
     - +0.626
     - -0.684
   * - Ramp start
     - +0.143
     - +0.334
     - -0.083
   * - R Ct with the supply and the swing
     - -0.137
     - -0.103
     - -0.239
   * - of which the fitted ramp's R Ct
     - -0.316
     - -0.429
     - -0.306
   * - Integrator input error
     - -0.220
     - -0.322
     - -0.159
   * - Charge onto sum
     - +0.132
     - +0.192
     - +0.152
   * - vref away from 0.4 vdd
     - +0.025
     - +0.017
     - +0.037
   * - Total of the terms
     - +0.024
     - +0.871
     - -0.758
   * - osc bench, equation_error_pct
     - +0.026
     - +0.873
     - -0.758

The columns pair ``signoff sim benches/probe/probe.toml supply_terms
--corner tt,fast_hot,slow_cold`` with ``signoff sim signoff/cedro.toml osc
--corner C``, both on 1c8d526 (extracted core), through ``python3 -m
cedro_meas.terms offset``. The ramp start at tt falls from +1.398% to
+0.143%. The offset that remains at the corners is mostly the track switch's
turn-off. Its channel charge follows the threshold of the lvt device, while
the MIM pair that returns it is a fixed part of vdd, so it is under-cancelled
at fast_hot and over-cancelled at slow_cold.

Hot fs point (design-review R36)
--------------------------------

A run outside CI on 4b1a81c gave +0.304% at 1.62 V and -0.100% at 1.98 V at
fs, 85 C, resistors low and capacitors high, and the probe there put +0.207%
of the +0.308% on the integrator's input error at the end of each transfer
(+0.035% at fs and 27 C). The held sample sat 3.42 mV below 0.4 vdd at
1.8 V and 4.57 mV below at 1.62 V. The integrator's own bench at that point
traced it to the OTA's residual offset, not to its settling
(``doc/failures.rst``, "Supply row missed at fs, 85 C"). With the first-stage
mirror at the gain devices' density and the gate-level phase logic (7c0fa10,
schematic, extracted core), ``make supply_budget
CORNER=fs_hot_res_low_cap_high``, which runs the supply bench and the probe
of ``benches/probe/probe.toml`` at that corner, gives in %:

.. list-table::
   :header-rows: 1

   * - Term
     - 1.62 V
     - error
     - 1.98 V
     - error
   * - Skew between the reset switch and the track switch turning off
     - -0.005
     - 0.000
     - +0.003
     - 0.000
   * - Track switch lag (Ron Cs)
     - -0.077
     - 0.000
     - +0.039
     - 0.000
   * - Track switch turn-off
     - -0.006
     - 0.000
     - +0.013
     - 0.001
   * - Ramp start
     - +0.052
     - 0.001
     - -0.055
     - 0.000
   * - R Ct with the supply and the swing
     - +0.028
     - 0.001
     - +0.016
     - 0.001
   * - Integrator input error at the end of each transfer
     - -0.023
     - 0.000
     - +0.017
     - 0.000
   * - Charge onto sum
     - +0.026
     - 0.002
     - +0.005
     - 0.002
   * - vref away from 0.4 vdd
     - +0.003
     - 0.000
     - +0.009
     - 0.000
   * - Total of the terms
     - -0.001
     - 0.003
     - +0.047
     - 0.002
   * - Change of the mean half period
     - -0.001
     -
     - +0.047
     -
   * - Measured from clk
     - -0.001
     -
     - +0.046
     -
   * - Supply bench
     - -0.000
     -
     - +0.046
     -

The integrator's term fell from +0.207% to -0.023% at 1.62 V, and the
supply bench there reads -0.000% and +0.046% at 8.092 MHz. The held sample
now sits +0.25, +0.31 and +0.15 mV from 0.4 vdd at 1.62, 1.8 and 1.98 V,
against 4.57 and 3.42 mV below it at 1.62 and 1.8 V before.
The whole target took 274 s and 5.9 CPU minutes with ``BUDGET_JOBS=2``.

Mismatch
--------

``make mismatch JOBS=8`` (``signoff sim signoff/cedro.toml supply --corner
tt --samples 30 -j 8 --out build/mismatch``) ran on 7368559, with the
gate-level phase logic and the OTA mirror of design-review R36, on the
extracted core. The 30 draws gave a supply shift from -0.150% (draw 25) to
+0.051%, inside the 0.20% design target, and frequencies from 7.940 to
7.983 MHz. The corner itself gave -0.044% and +0.029% at 7.964 MHz. The run
took 11.0 minutes and 81.6 CPU minutes on an otherwise idle machine.

``make mismatch JOBS=3`` (``signoff sim signoff/cedro.toml supply --corner
tt --samples 30 -j 3 --out build/mismatch``) ran on 08cffe4, with the narrow
reset switch, the cascoded bias, the resized OTA and the 1.36 um tran
cancellation capacitor, on the extracted core. The 30 draws gave a supply
shift from -0.032% (draw 16) to +0.055% (draw 28), and
frequencies from 7.969 to 8.013 MHz. The corner itself gave
+0.018% and -0.007% at 7.994 MHz. The run took 54 minutes
and 131 CPU minutes beside a clean-clone CI run and the crossings run.

The same command on 4e04098, before the capacitor change, gave a supply shift from -0.032% to +0.060% (draw 8), and
frequencies from 8.005 to 8.059 MHz. The corner itself gave +0.021% and
-0.006% at 8.028 MHz. The run took 40 minutes and 153 CPU minutes beside the
crossings run. The resized OTA's systematic offset changes with the supply
and reverses the slope, so the frequency now falls slightly as vdd rises
(``doc/failures.rst``).

The same command on 81c9f3e, with the former OTA, the narrow reset switch and
the cascoded bias, gave a supply shift from -0.152% (draw 16) to +0.057% (draw
30), inside the 0.20% design target, and frequencies from 7.980 to 8.031 MHz.
The same run at the corner itself gave -0.061% and +0.040% at 8.000 MHz. It
took 55 minutes and 177 CPU minutes beside the crossings run.

On 50d928b, with the w=10 reset switch, the same command gave -0.138%
(draw 13) to +0.103%, and frequencies from 7.962 to 8.013 MHz.
