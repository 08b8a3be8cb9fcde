Simulation cost
===============

Design-review R33 asks that each whole-oscillator transient take at most 60%
of its CPU time at 4b1a81c, so that the temperature, trim and enable rows
still fit in CI. The phase logic was the main lever: 280 transistors at
4b1a81c, 192 now in eight gate subcircuits (``circuits/cedro_logic.sp``),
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
The supply and ief benches are the same at 7368559. The same deck's CPU time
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

CI
--

CI_FIGURES
