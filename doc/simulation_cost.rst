Simulation cost
===============

Design-review R33 asks that each whole-oscillator transient take at most 60%
of its CPU time at 4b1a81c, so that the temperature, trim and enable rows
still fit in CI. The phase logic was the main lever: 280 transistors at
4b1a81c, 192 now in seven gate subcircuits (``circuits/cedro_logic.sp``),
of the 506 and 418 transistors that the osc bench's transient evaluates
(oscillator, timing node copy and loads). The osc bench then lost 1.2 us of
its held part (``doc/failures.rst`` has what the new logic met on the way).

Side by side
------------

Each bench ran once at 4b1a81c (a git worktree with its layout made) and
once at 7368559, with ``signoff sim signoff/cedro.toml BENCH --corner
CORNER --samples 0 -j 1``, all runs of one set started together on the
8-core machine and nothing else running, under ``/usr/bin/time``. CPU is
user plus system time of the whole command, ngspice and the post step. The
startup bench runs its plain start and its plateau start one after the
other; the run of 4b1a81c ran its last five minutes alone.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - 4b1a81c
     - New
     - Ratio
   * - osc
     - tt
     - 280.0 s
     - 150.6 s
     - 0.54
   * - osc
     - fast_hot
     - 359.8 s
     - 171.5 s
     - 0.48
   * - startup
     - tt
     - 718.8 s
     - 431.2 s
     - 0.60

A first set on d80a903, before the osc bench was shortened, with eight runs
together, gave 0.62 for osc at tt (215.8 s against 134.0 s), 0.61 at
fast_hot (262.3 s against 158.9 s), 0.58 for the supply bench at tt (211.5 s
against 122.1 s) and 0.59 for the ief bench at tt (288.9 s against 170.7 s).
The supply and ief benches are the same at 7368559. The recover, release
and model benches were not run side by side. The same deck's CPU time
moves by a quarter with what else the machine runs (osc at tt on 4b1a81c took
216 s in one set and 280 s in the other, and 287 s alone at the start of
this work), so only runs of one set are compared.

Figures of the shortened osc bench
----------------------------------

The held period settles within one period of the hold edge (135.7 ns, then
136.33 to 136.37 ns at tt), so the osc bench now reads 3 settling and 8
measured held periods in place of 8 and 12, and ends at 7.8 us. On 7368559
(``signoff sim signoff/cedro.toml osc --corner tt,slow_cold,fast_hot`` and
``signoff sim benches/crossings/crossings.toml osc --corner
fast_passives_high_hot,sf_hot_passives_high,fs_hot_passives_high``, the
three slowest crossings) every figure is the same as with the 9 us runs of
d80a903 to the printed digits, except three: the held equation and the held
frequency move by 0.007% or less (held equation at slow_cold 1.5274%
against 1.5204%), and loop_delay_ns, whose mean takes in the held part, by
6 ps or less. At the slowest crossing, fast_passives_high_hot (5.97 MHz
running, 5.59 MHz held), the run keeps about 0.4 us beyond its last measured
edge.

Figures against 4b1a81c
-----------------------

The README's results table, from the clean-clone CI runs of 0421162 (the
figures of 4b1a81c) and af50499, moves in these rows; every row is met in
both. Two changes make the moves: the gate-level logic, and the OTA's mirror
of design-review R36. The osc bench at tt with the new logic and the old
OTA, an uncommitted tree before 1b44e21 was merged, gave 7.9964 MHz and
+0.093% against the equation, against 7.994 MHz and +0.128% at 4b1a81c.

* Frequency at tt 7.994 to 7.964 MHz, and the running period against the
  equation +0.13% to +0.49% (-0.67% to -0.25% at slow_cold, +0.91% to
  +1.33% at fast_hot). The OTA's residual offset went from -1 to -2.3 mV to
  +0.1 to +0.4 mV, which raises the held sample and lengthens each ramp.
* Supply shift at tt +0.018% and -0.007% to -0.044% and +0.029%, and the
  eight draws' widest from +0.053% to -0.113%. The old offset moved with the
  supply and set the sign of the shift (``circuits/cedro_ota.sp``); it no
  longer does, and the other terms of ``doc/supply_budget.rst`` remain.
* OTA loop gain 66.15 to 64.78 dB and phase margin 68.2 to 65.4 degrees at
  fast_hot: the mirror (``signoff/pending``, ota_targets).
* Error feedback residual 0.42% to 0.21% at tt and 0.08% to 0.58% at
  fast_hot, all far inside 10%: the loop's step response with the new
  OTA's gain and settling.
* clk rise and fall 3 to 6 ps slower, and the duty cycle 49.99% to 49.95% at
  tt: the new clock buffer pair and the state flip-flop's other load.
* Recovery from vint at 0 0.86 to 0.52 us and from vdd 1.01 to 1.17 us: the
  recover bench now starts every case from an operating point
  (``doc/failures.rst``).
* Release step -0.52% to -0.42% at tt, and the model's period against the
  transistors within 0.29% at every corner, as before within 0.5%.

CI
--

The clean-clone CI run of af50499 (``.ci/run`` with an empty HOME, beside
shared/) took 19.5 minutes on 8 cores and 112.4 CPU minutes, of which the
two sign-off runs took 111.2 CPU minutes, as ``make test`` printed: cedro
18.8 minutes and 107.5 CPU minutes, cedro_core 4.4 minutes and 3.7 CPU
minutes. At 4b1a81c it took 29.9 minutes and 210 CPU minutes. Whole runs of
``signoff run signoff/cedro.toml -j 8`` on the same circuit took 75.4 CPU
minutes (46c7b10, machine otherwise idle) and 107.5 (af50499, beside
cedro_core and after the Python and model steps), which is the spread that
the budget of 150 CPU minutes has to hold. A second clean-clone CI run, of
7973ecf, whose circuits and benches are those of af50499, took 11.9 minutes
and 83.3 CPU minutes, its sign-off runs 82.1 (cedro 11.2 minutes and 79.4
CPU minutes, cedro_core 3.1 and 2.7).
