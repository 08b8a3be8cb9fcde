Design failures
===============

Each entry is a failure met while the first transistor-level oscillator was
built, with its cause and the fix that is now in the circuit or bench.

Watchdog fire lost during the supply ramp
-----------------------------------------

The first whole-oscillator run at tt never oscillated. The watchdog fired
while vdd was still rising, its one pulse did not flip the latch, and the
timer then stayed tripped because only a toggle cleared it. cmp1 sat high
with capb at vdd, which is the dead state the watchdog exists for.

Fix: the timer now also clears itself about 2 ns after it fires, so a lost
fire is repeated one timeout later (``cedro_logic``, delay line
``fire_retry``).

Toggle flip-flop flipped back by its own slave
----------------------------------------------

Some cmp1 trips did not toggle the latch, and the watchdog ended each such
half period after about 280 ns. The slave's input node carries the power-up
seed device and is several times heavier than the master's output. When the
slave opened, charge sharing pulled the master's output over the keeper's
threshold, and with only one inverter between the clock phases the master was
still closing, so it flipped.

Fix: a separate, stronger inverter drives the slave from the master, and the
two latches are clocked by non-overlapping phases made from the clock and a
two-stage delayed copy (``master_out``, ``slave_open``, ``master_open``).

Edge pulses lost inside one time step
-------------------------------------

With a maximum time step of 1 or 2 ns the oscillator lost most cmp1 trips.
The toggle was made from about 1 ns edge pulses, and ngspice stepped across
the whole pulse, because nothing in the slow ramp forced a short step. The
circuit relied on the simulator resolving a pulse that is no wider than a
few of its own gate delays.

Fix: the flip-flop is clocked by the level ``cmp XOR fire``, and the window
edge pulse is about 2 ns wide.

Latch transitions lost at default truncation control
----------------------------------------------------

Even with a 0.5 ns maximum step, a recovery run at tt lost one cmp1 trip in
about 40. The time points around the failure were 0.5 ns apart, and in one
step the master latch's input fell from 1.8 V to 0.5 V while it was closing,
so it stored the wrong state. ngspice's default trtol of 7 accepted steps ten
times longer than the gates' own transitions. The same runs also gave a
period-to-period spread of 0.17 ns that came from the step control alone.

Fix: every oscillator bench sets trtol=1 and a 0.5 ns maximum step. The
spread of the period fell to 0.01 ns in a 4.5 us run at tt, and runs with a
1 ns or 2 ns maximum step still lost toggles, so both settings stay. They
double the CPU time of a run.

Track switch charge injection across supply
-------------------------------------------

A transmission-gate track switch moved the sampled voltage by -12 to +15 mV
over corners and by 0.2% of vdd across the supply at fast_hot, because its
PMOS half adds almost no conductance near 0.4 vdd but all of its channel
charge.

Fix: an NMOS track switch with a half-width dummy driven by the complement.
The step is now 0.6 to 1.6 mV at every corner in the block bench.

cmp2 pair stopped steering at fast_hot
--------------------------------------

With long NMOS loads the cmp2 input pair stopped steering at ff and 85 C.

Fix: short, wide loads, and a second stage so that no inverter sits on the
first stage's slow output.

Bench runs over the 30-minute run limit
---------------------------------------

In the first whole sign-off run the ief runs at tt and slow_cold were ended
by signoff's default limit of 30 minutes for one run. They need about 27 CPU
minutes alone and took longer while other runs shared the cores, so they left
no waveform.

Fix: the oscillator benches set ``minutes = 90``. The real fix is a cheaper
oscillator run (see the CPU note in the README).

ief bench schedule too short at slow_cold
-----------------------------------------

The ief bench applies its step at 5 us and holds the integrator at 11 us. At
slow_cold the period is 157 ns, so 30 cycles and the 8 measured periods end
after 11 us and the post script refuses the run. The row is not measured
there and stands in ``signoff/pending``. The fix is to place the hold and the
second step a counted number of periods after the first step.
