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

The ief bench applied its step at 5 us and held the integrator at 11 us. At
slow_cold the period is 157 ns, so 30 cycles and the 8 measured periods ended
after 11 us and the post script refused the run. signoff counts a run without
a value as an error, which a pending row does not cover, so the CI run on
9eed41f failed.

Fix: the step now comes at 4.5 us, the hold at 10.8 us and the second step at
13.9 us, and the run ends at 17 us. A first try at 13.5 us forgot that the
held period at slow_cold is 171 ns, not 156 ns. Every window now fits with at
least one period to spare, and the osc bench ends at 9 us for the same reason.

CI verdict check matched no verdict
-----------------------------------

``make test`` compared the last line of each sign-off log with the bare
strings ``SIGNOFF PASS`` and ``SIGNOFF OPEN``. signoff prints the cell and a
summary after the verdict, so even an open configuration failed the target.

Fix: the Makefile matches the verdict as a prefix.

cmp1 input capacitance moved the period with the supply
-------------------------------------------------------

The supply bench showed the frequency falling by 0.56% at 1.62 V and rising
by 0.45% at 1.98 V at tt. A probe of one oscillator run at each supply split
the change into two parts of about equal size. One was the ramp time itself.
A bench of the ramp, multiplexer, cmp1, cmp2 and sampler with fixed switch
states found the ramp time to 0.4 vdd constant within 0.01% without cmp1 and
moving by +0.165% and -0.145% with it. The w=12 lvt input pair added about
20 fF to the timing node, and that capacitance depends on the absolute gate
voltage rather than on its fraction of vdd.

Fix: the cmp1 pair is now w=3. The ramp time moves by +0.065% and -0.042% in
the same bench. The input noise rises from 0.29 to 0.49 mV rms (cmpnoise
bench), against a phase noise limit with 16 dB of margin.

Held sample offset moved with the supply
----------------------------------------

The other part of the supply shift was the offset of the held sample from
vref, which fell from 4.2 mV at 1.62 V to 1.8 mV at 1.98 V at tt. Zero-volt
probes in the summing node showed about 1 fC a period flowing from the
sampler through sum into the OTA's input. The chopper swaps the two input
gates between sum and vref at every toggle, and each w=16 l=2 gate (about
265 fF) carries its charge with it.

Fix: the OTA pair is now w=8 l=1, and Cs and Ci are doubled to 198 fF and
400 fF, with the timing capacitor trimmed down by the same amount. In probe
runs at tt the offset now moves by 0.30 mV over the supply range and the
shift is -0.18% and +0.10%. The OTA keeps 61 dB of gain and 56 degrees of
phase margin at fast_hot (ota bench).

The supply bench now meets supply_shift at every corner. Sample 8 of the
mismatch row still gives -0.265% at 1.62 V. The remaining shift is split
about evenly between cmp1's gate capacitance, the track switch and the held
sample offset, each near 0.05%.

Oscillator runs too slow for CI
-------------------------------

One 3 us oscillator transient took about 3 CPU minutes. About three quarters
of its 460 MOS devices sat in the logic, 138 of them in delay chains of
l=0.5 inverters, and ngspice spends most of its time evaluating devices.

Fix: each delay chain is now one to three longer-channel stages, and qdn and
qmn are inverted copies of qd and qm. The logic has 266 MOS devices instead
of 350, and the same 3 us run takes about 20% less time. The benches were
also trimmed to the periods that their windows need at slow_cold. The whole
CI run fell from 76 to 51 minutes on 8 cores, still over its 30-minute aim.

False sample after an early hold release
----------------------------------------

The release bench at tt, run on the earlier phase logic, released hold
5.4 ns after a rising clk edge. The capacitor that had just ended its ramp
was already in reset, its track switch opened on about 0 V, and the transfer
moved vint up. The next periods ran 20.3% longer than the held period and
took 0.98 us to come back within 2% of the period equation.

Fix: hold_int falls only while the capacitor in reset is marked done, so the
first sample after a release is taken at the next toggle (``cedro_logic``,
HOLD RELEASE). The same bench now gives -0.38% at tt.

Bias bench judged against its own final current
------------------------------------------------

With the start-up pull-up disabled, the bias never started after a 10 us
ramp at tt and slow_cold and printed a load current of about 1 pA, but the
bench compared that current with its own last value and passed it.

Fix: the bench holds the supply for 20 us after the ramp and compares the
current with a second copy of the block on a steady supply, set to its
working point by nodesets. A copy that never starts gets the whole run plus
1 ms as its figure.

Recovery post script stopped on a dead clock
--------------------------------------------

With the watchdog's clearing device on the wrong polarity the oscillator
never left the forced dead state, and the recovery post script stopped
with "fewer than two edges". signoff counts a run without a value as an
error, not as a missed row, so a real failure of the circuit would have read
as a failure of the bench.

Fix: a run with too few clock edges reports the whole run as its settling
time (6.5 us), which misses the 5 us row.

Start-up and recovery posts passed a clock that stopped
-------------------------------------------------------

A generated start-up run whose clock settled on the period equation and then
stopped 2.6 us before the end of the run gave a settle time of 0 us, and the
recovery post passed the same case. Both judged only the periods between
edges, and a stopped clock leaves no period to judge (unit tests in
``tests/test_measure.py``).

Fix: a clock whose last rising edge lies more than two periods before the
end of the run has not settled, and both posts report the whole run. The
startup post also stopped without a figure on a dead clock, as the recovery
post once did, and now reports the whole run from 1.62 V as well.

Chopper phases overlapped on the OTA inputs
-------------------------------------------

The OTA made chopb from chop with one inverter, about 90 ps late. During a
rising chop every nfet input switch was on at once, and the edge moved about
0.2 fC a period from sum into vref, growing by 0.14 fC from 1.62 to 1.98 V.
In the chopcharge block bench a skew of 50, 100 and 200 ps moved 0.10, 0.29
and 0.76 fC.

Tried: local non-overlapping phases in ``cedro_ota``, so both choppers
break before they make. On the chopcharge bench the net charge a period at
tt fell from -0.199 to -0.0002 fC at 1.8 V, and its change from 1.62 to
1.98 V from -0.140 to +0.027 fC (``signoff sim benches/blocks/blocks.toml
chopcharge --corner tt``, schematic). On the whole oscillator, though, the
supply bench at fast_hot moved from -0.183% and +0.150% to -0.226% and
+0.195% (``signoff sim signoff/cedro.toml supply --corner fast_hot``,
schematic), so the phases are not in the circuit.

Cause: the overlap charge was itself a correction. At fast_hot it raised the
held sample by 0.36 mV and vref by 0.12 mV more at 1.98 V than at 1.62 V
(chopcharge bench at fast_hot, schematic). A higher sample at high supply
lowers the frequency there, so it cancelled part of the rising slope that
the other terms give at that corner. The break-before-make phases did not
leave zero charge at fast_hot either. The input switches' channel charge
left +0.025 to +0.097 fC a period, which moved the sample and vref down by
0.24 mV over the same range. Together the two changes steepen the slope by
about 0.7 mV of held sample, or near 0.12% of frequency, against the 0.088%
by which the measured span grew.

The timing of chop against the transfers is not the cause. In a probe of the
OTA alone, the phases make 180 to 200 ps after a chop edge at fast_hot,
235 to 270 ps at tt and 360 to 410 ps at slow_cold. The logic block bench
opens xa 393, 550 and 951 ps after chop at the same corners (``signoff sim
benches/blocks/blocks.toml logic --corner C``, schematic), so every transfer
starts with the chopper made.

OTA redesign for 66 dB slowed the error feedback
------------------------------------------------

A redesign of the OTA for the 66 dB design target (a w=16 l=2 input pair at
3 uA a side, a w=12 l=1.5 mirror, 25 uA in the output stage) gave 65.7 dB or
more at every corner and crossing and 73 degrees or more of phase margin.
Its loop's unity gain fell from 17.1 to 10.7 MHz at tt, and the ief bench at
slow_cold then left 30.4% of the held shift after 30 cycles, against the 10%
limit (``signoff sim signoff/cedro.toml ief --corner slow_cold``,
schematic). The larger input gates also carry four times the charge that
chopping moves between sum and vref.

Fix: the former OTA stays. The 66 dB target is listed in
``signoff/pending``.

Cascoded OTA met 66 dB but cost supply margin
---------------------------------------------

The second redesign (3eee7b7) kept the w=8 l=1 pair and its gm and raised
the first stage's output resistance instead. Each side of the pair got an
lvt cascode whose gate sits one standard-threshold source-gate voltage under
the tail, from a w=16 l=0.5 pfet_01v8 diode. The same commit had the
break-before-make phases and minimum input switches (w=0.42 and w=0.84),
which cut the change of the chop charge from 1.62 to 1.98 V at fast_hot from
-0.141 to +0.010 fC a period. A third circuit had the cascodes alone, with
the former chopper. The schematic figures are below, from ``signoff sim
signoff/cedro.toml ota --corner C``, ``supply --corner C --samples 0``,
``supply --corner tt --samples 8`` and ``ief --corner slow_cold``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Former OTA
     - Cascodes alone
     - Cascodes and phases
   * - Loop gain, tt, slow_cold, fast_hot (dB)
     - 65.0, 64.7, 61.1
     - 75.8, 76.0, 67.9
     - 75.9, 76.1, 68.0
   * - Phase margin, worst (degrees)
     - 56.3
     - 54.2
     - 53.4
   * - Loop unity gain at vint = 0.3 V, tt (MHz)
     - 17.1
     - 16.8
     - 16.9
   * - Supply shift at tt, 1.62 V and 1.98 V (%)
     - -0.026, +0.010
     - -0.038, +0.047
     - -0.063, +0.030
   * - Supply shift at fast_hot (%)
     - -0.054, +0.060
     - -0.047, +0.094
     - -0.131, +0.092
   * - Supply shift at slow_cold (%)
     - -0.021, +0.003
     - not run
     - -0.010, +0.016
   * - Supply shift, mismatch samples 1 to 4 at tt (%)
     - -0.038 to +0.021, +0.001 to +0.023
     - -0.063 to -0.005, -0.002 to +0.049
     - -0.098 to -0.030, +0.027 to +0.051
   * - ief residual at slow_cold (%)
     - not run
     - not run
     - 0.056
   * - OTA supply current at tt (uA)
     - 36.7
     - 38.2
     - 38.2

Both new circuits meet the gain target with the unity gain unchanged, and
the error feedback settles far inside its limit, but both move the supply
shift away from zero at every corner where it was run. The phases cost
about 0.08% at 1.62 V and fast_hot, as the entry above explains. The
cascodes alone add about 0.035% at 1.98 V at tt and fast_hot, although the
chopcharge bench finds the same charge as with the former OTA (-0.144
against -0.140 fC change at tt). With the phases, mismatch draw 7 gave
-0.383% at 1.62 V, which misses the 0.25% limit (draws 5 to 8 of the
former OTA were not run here). How the cascodes reach the supply shift is
not isolated yet. The cascodes take the pair's drain-gate capacitance off
the chopped drains, which is the first suspect.

Fix: the former OTA stays, and 66 dB stays in ``signoff/pending``. The
phases and the cascodes can return once the rising slope that the overlap
charge now cancels is cut at its own source. The OTA's current exceeds its
35 uA budget with either circuit.

Passives sized under the wrong model set
----------------------------------------

The charging resistor segments were first sized against the PDK's ngspice
model library. signoff simulates with the combined library, where eight
29 um segments came out 5.4% low and the schematic core ran near 9.3 MHz.

Fix: every passive is sized under the sign-off model set. Eight 30.7 um
segments match the former w=1 l=368 bar within 0.1%.

Extracted core slow, and the trim that centred it hurt the supply shift
-----------------------------------------------------------------------

The first drawn core ran at 7.09 MHz after extraction. Magic adds about
8 fF of plate-edge capacitance to each MIM unit, and the wiring about 70 fF
to each timing node in all, which is 12% of Ct against the 1.5% that the
plan budgets for layout. Trimming the units to 8.70 um gave 8.02 MHz on the
extracted core. With that extracted core in every whole-oscillator bench the
supply bench gave -0.388% and +0.098% at tt, the 8 mismatch draws reached
-0.507%, and one draw ran at 9.93 MHz
(``signoff sim signoff/cedro.toml supply --corner tt``, extracted core). The
extraction also shows 4.6 fF from each timing node to its Cs plate, 3.7 fF
from sum to each Cs plate, 3.7 fF between capa and capb and 4.6 fF across
cmp1's output inverter, whose delay grew from 3.3 to 5.2 ns at tt.

The drawn core's own devices in the schematic also cost margin. With the
units at 9.7 um, eight 0.69 um resistor segments a side and no estimated
wire loads, the schematic ran at 7.98 MHz at tt, but the clean-clone run on
831efe1 missed supply_shift with -0.251% at fast_hot and -0.326% in mismatch
sample 5 at tt. The cause is not isolated yet. The narrower resistor bar,
with its own voltage coefficient and heads, is the first suspect.

Fix: the core was redrawn to cut the couplings (README, "Timing core
layout"). sum, ramp and the Cs top plates rise from their own strips with no
shared channel, sum runs between vss risers and under a vss line, vss lines
separate the A and B tracks and rows of the capacitor array, and cmp1's output
rises away from its second stage. The schematic now lists the drawn units and
segments without wire loads, and the units are 8.75 um, sized on the
extracted core to 8.003 MHz at tt (``signoff run
signoff/cedro_core.toml``).

With this extracted core in the whole oscillator the supply bench gives
-0.080% and +0.060% at tt, and -0.127% to +0.087% over its 8 mismatch draws,
which all run between 7.98 and 8.01 MHz (``signoff sim signoff/cedro.toml
supply --corner tt``, extracted core). The other corners have not been run
on it.

The same bench on the schematic core with these units gives -0.065% and
+0.010% at tt, near 9.2 MHz since the schematic lacks the wiring. Mismatch
draw 7 of that run oscillated at 11.57 MHz. The cause is not known, and the
extracted core's draw 7 ran at 7.98 MHz.

Stray capacitance that doubled the injection cancellation
---------------------------------------------------------

In the first drawing of the new sampling network the tran riser ran 1.1 um
from the top plate's riser and the trad riser 3 um away. Extraction gave
2.64 fF from topa to tran and 1.25 fF from topa to trad, a net 1.4 fF on top
of the 1.7 fF that the MIM pair is sized for.

Fix: the tran and trad risers sit at 1.1 um on either side of the top
plate's riser. The strays are now 2.64 and 2.40 fF, a net 0.24 fF.

Track switch fingers shorted by the generator's pitch
-----------------------------------------------------

The lvt track switch was first drawn as one device of two fingers. The
strips placed by the script's pitch rule for l=0.15 missed the generator's
contacts, and LVS found top shorted to capa.

Fix: the track switch is two single-finger devices, as the reset switch is.

cmp2 offset let the oscillator lock 20% fast
--------------------------------------------

In one mismatch draw of the schematic core (supply bench at tt, draw 7 of
``signoff sim signoff/cedro.toml supply --corner tt --out build/sup_tt`` on
the branch that matched the schematic to the drawing) the oscillator ran at
11.57 MHz against 9.19 MHz in the other draws, and its supply shift stayed
small. An earlier extracted core had shown the same ratio once (9.93 MHz
against 8.0 MHz). Probing the draw at a fixed 1.8 V showed the chain:

- cmp2's window output never fell, so no window edge marked the capacitor
  in reset as done;
- its transfer then lasted the whole half period, and its track switch never
  closed during the reset, so Cs kept the voltage of sum (about 0.4 vdd);
- at the next ramp start Cs shared that charge onto the timing capacitor,
  and the ramp began near 0.1 vdd instead of 0;
- a ramp from 0.1 vdd stays below vlow for about 14 ns instead of 27 ns,
  which cmp2 missed again.

The supply ramp at start-up entered the state, and nothing left it. cmp2 was
at fault. Its pmos pair and short standard nfet loads sit near 0.2 vdd, where
the loads' gate voltage left the pair in triode, and the offset over mismatch
reached tens of millivolts. With mismatch, its delay at the ramp's slope spread
from -6.4 to +14.7 ns at tt, and of 30 draws at each of tt, slow_cold and
fast_hot, 6 missed the 12 ns pulse and 19 missed a ramp restarting from
0.1 vdd (rows window_pulse_mismatch and window_start_mismatch,
``signoff sim benches/blocks/blocks.toml window -j 3``, schematic).

Fix: a w=4 l=0.5 lvt pair on w=2 l=1 lvt loads, which stay in saturation at
0.2 vdd. The delay spread fell to 3.0 to 7.8 ns over the 90 draws, and every
draw catches both cases (same command). The window bench gained the case of a
ramp that restarts from 0.1 vdd. Rerun with the new cmp2, the draw that had
locked fast ran at its normal 108.9 ns period.

The extracted core misses the start-up equation check
-----------------------------------------------------

With the extracted core in every whole-oscillator bench (``make test`` on
9e833e2, extracted core), the running period lies 2.40% above
2 R Ct ln(1/(1-a)) at tt, against 1.06% for the schematic. Ct from the
small-signal runs on the held copy is 996 fF, while the charge of the ramp
gives 1007 fF, so about 1.1% is charge on the timing node beyond its
small-signal capacitance (inferred from the two figures, not isolated). The
rest is time in each half period outside the ideal ramp. The startup bench holds every settled period within 2% of that
equation, so startup_settle (7.42 us at fast_hot, 3.40% off) and
startup_plateau (6.995 us at tt, 2.40% off) miss, although the clock settles
within 1 us to 8.003 MHz. In the same run the release bench at fast_hot gave no
figure, because its steady last periods lie 3.5% from the same equation and
its post requires 2% (its message said that the period was still moving, and
now names the equation). The planted watchdog fault was not caught,
because from the forced dead state the extracted core recovered in 0.66 us
without the watchdog.

Not fixed yet: the equation's 2% bound stays. The three rows are listed in
``signoff/pending``. The fault is caught again (next entry).

Forced dead state left without the watchdog
-------------------------------------------

The recover bench forced capa, ramp and cmp to vdd under uic, so every other
node started at 0. With the watchdog fault applied, the extracted core left
that state in 0.691 us (``signoff sim signoff/cedro.toml recover --corner tt
--at dead=1`` on e5f4ee4 with ``tests/faults/watchdog_clear_inverted.patch``
in a scratch worktree, extracted core). We reran the same deck by hand for
2 us with the bias, vth, cmp1's own nodes and the latch saved, and found this
sequence:

- the first time steps pulled pbias up to 1.72 V, so the bias was off and
  cmp1 had no tail current;
- cmp1's first stage started at 0 and its second stage near 1 V, so cmp fell
  below half supply after 0.17 ns, while ramp and capa shared charge down to
  about 1.5 V;
- the bias started about 33 ns later, cmp rose again at 34.2 ns with ramp at
  1.55 V and vth at 0.23 V, and that edge toggled the latch to state B at
  35.5 ns.

The timer never charged, so the watchdog had no part in it. The forced start
was not a dead state but a cmp1 pulse that the toggle took as a trip. The
schematic core of the same commit left it too, and sooner. In a 60 ns run of
the same deck by hand (schematic core, fault applied) cmp fell at 0.06 ns and
rose at 1.38 ns, and the latch toggled at 2.23 ns without waiting for the
bias. The extraction moved the toggle to the bias start but did not cause it.

Fix: with dead=1 the bench starts the transient from an operating point
instead of uic. capa, ramp and cmp are held at vdd, vint at 0 and sum at
0.4 vdd, with slave_a low, master_a high and the timer empty, which is state A
just after a toggle. The bias, vth, cmp1's own nodes and the rest of the logic
take their values from that point (pbias 0.52 V, vth 0.43 V, cmp1's first
stage at vdd). The runs with vint at 0 and at vdd still start from uic.

The figures below are from the recover bench at tt on bc4c0a0, extracted
core. The runs without the fault are ``signoff sim signoff/cedro.toml recover
--corner tt -j 2``, and the run with the fault is the faulted copy that
``signoff run signoff/cedro.toml --only faults`` simulates.

.. list-table::
   :header-rows: 1

   * - Run
     - Settling time
   * - vint at 0 (recover_vint)
     - 0.703 us
   * - vint at vdd (recover_vint)
     - 1.113 us
   * - Dead state (recover_dead)
     - 0.730 us
   * - Dead state, watchdog fault
     - 6.5 us, no clock edge in the whole run

In the dead-state run without the fault, the watchdog fires and clk has its
first edge after 216 ns, and the loop then settles as from the other starts.
The runs with vint at 0 and at vdd give the 0.70 and 1.11 us that the README
lists from before the change.

The new start behaves the same on the schematic core. The same deck by hand
on bc4c0a0 gives 0.754 us with the watchdog firing after 216 ns, and 6.5 us
with the fault (schematic core).

Model bench: open-loop OTA sweep stalled
----------------------------------------

The first OTA deck of the model bench swept inn open loop in DC. With the
kit's models read in ngspice's hsa mode each point of the high-gain region
needed gmin stepping, and one sweep took over five minutes. Fix: the OTA is
held at its balance by a 1 GOhm and 1 F loop from its output to inn, as in the
phase noise bench, and AC at 1 Hz gives its open-loop gain. The deck now takes
about a second.

Model bench: held equilibrium following vref's settling
-------------------------------------------------------

The core deck drives cmp1's threshold and reads, from vint's change at each
transfer, the held value at which the integrator would stand still. After a
200 ns supply ramp vref was still rising by several mV over the first
microsecond, because of its decoupling, and the held values that the deck
read followed it. At 1.8 V the equilibrium came out 12 to 16 mV under vref
with the step measured across the transfer window only, which left out the
chopper's charge between transfers, and the model's supply sweep was bent by
0.26%. Fix: the step is taken from one transfer to the next, and the supply
steps up in 10 ns with vref and vlow started at their levels by .ic, so they
are settled from the start. The equilibrium is then 1.0 mV under vref at tt,
and the model's period lies within 0.1% of the transistor oscillator.

Model bench: oscillator started at the model's vint
---------------------------------------------------

To shorten the transistor oscillator of the model bench it was started with
the supply up and vint, vth, vref and sum set by .ic under uic. Its periods
still needed about 1 us to settle, because the OTA's own nodes started at 0
and pulled vint away while the bias came up. Fix: the oscillator starts from
a 0.5 us supply ramp, as the other whole-oscillator benches start from ramps,
and the bench fails when its last periods still drift by more than 0.05%.

The equation's 2% bound stays. The cause of the offset and its fix are the
next entry.

Timing node coupled onto its own held sample
--------------------------------------------

The extracted core ran 2.49% above the period equation at tt against 1.25%
for the schematic (osc bench on e5f4ee4). The split of the half period
against the equation (``doc/supply_budget.rst``, "Offset from the period
equation") put 1.07% of that difference on one coupling. Extraction gave
1.91 fF from capa to topa (and the same on the B side). The reset switch
pulls capa from 0.4 vdd to 0 about 300 ps after the sample is taken, while
the top plate floats until its transfer ends, so the coupling lowered the
held sample by about 6 mV and the loop ended every ramp that much higher.
The step is a fixed part of vdd, so the supply shift did not show it.

Of the 1.91 fF, 0.83 fF belongs to the track switch itself. The generator
draws the contact strips of each 2.5 um finger 0.21 um apart across the gate,
and an extraction of one finger alone gives 0.41 fF from drain to source,
which the kit's model does not have. The rest was wiring. The top plate's
track lay 2.7 um below the switch, and its strips ran that far beside the
capa strips.

Fix, in ``layout/cedro_core.tcl`` and ``circuits/cedro_sampler.sp``:

- The top plate takes the channel track nearest its switch, which cuts capa
  to topa from 1.91 to 1.48 fF.
- The transfer gate's riser now runs beside the capa riser and the reset
  gate's riser moves away from it. capa to rsta falls from 1.21 to 0.47 fF,
  and capa to xa rises from 0.30 to 1.09 fF, which does no harm because xa
  switches only while capa is held in reset.
- cmp1's ramp riser moves from beside its second stage's riser to beyond
  vth. ramp to the second stage falls from 0.65 to 0.26 fF and ramp to vth
  rises from 0.65 to 1.25 fF. The loop absorbs a threshold disturbance like
  any delay inside the ramp.
- The tran capacitor of the injection pair grows from 1.33 to 1.41 um, which
  adds 0.49 fF of cancellation against the 1.48 fF that remains. Both charges
  are a fixed part of vdd. Cutting the device's own part would take a
  narrower switch, whose lag grows at 1.62 V (design-review R18).
- The timing units were trimmed from 8.75 to 8.81 um for the shorter ramps.

With these changes the extracted core runs 1.32% above the equation at tt,
against 1.25% for the schematic, at 8.012 MHz, with Ct = 1005.8 fF
(``signoff sim signoff/cedro.toml osc --corner tt`` on 2e5a193, extracted).
The turn-off term is back at -0.068%, beside the schematic's -0.050%. The
supply bench gives -0.082% and +0.067% at tt against -0.080% and +0.060%
before (``signoff sim signoff/cedro.toml supply --corner tt --samples 0``,
extracted). ``signoff run signoff/cedro_core.toml`` passes on the redrawn
script, with DRC, LVS, the planted layout fault and 8.012 MHz for the core's
own bench.

At fast_hot the release bench now gives a figure, -0.51%, and its last
periods lie 1.00% from its form of the equation, whose Ct comes from the ramp
charge (``signoff sim signoff/cedro.toml release --corner fast_hot``,
extracted). At tt and slow_cold it gives -0.55% and -0.63% (the same command
with ``--corner tt,slow_cold``), so release_step leaves the pending list.
The startup bench at fast_hot still misses. Its settled periods lie 2.33%
from the equation with the small-signal Ct (3.40% before), so startup_settle reads 7.42 us although the clock
settles within 1 us (``signoff sim signoff/cedro.toml startup --corner
fast_hot``, extracted, post step run by hand on the run's waveforms). The
schematic and the probe have not been run at fast_hot, so that remainder is
not split yet. After the low plateaus at tt the startup bench gives 0 us,
with the settled periods 1.32% from the equation (``signoff sim
signoff/cedro.toml startup --corner tt --at plateau=1``, extracted), so
startup_plateau is met at tt. It has not been rerun at slow_cold.

A second capa riser beside the multiplexer, which would have kept the capa
track in the pfet channel from crossing the top plate's riser, cut capa to
topa further to 1.34 fF but raised capa to ramp from 0.73 to 1.97 fF. The
multiplexer output steps at every ramp start, so that riser was not kept
(Magic extraction of the script with that change, not simulated).

At slow_cold a 2.8 us oscillator run still drifted by 0.074% over its last six
periods (``signoff sim signoff/cedro.toml model --corner slow_cold`` on
fb535bb), so the bench failed its own check. Fix: the run is 3.4 us, which
gave a drift of 0.004% at slow_cold on 2c1a430.

Bias current followed the supply
--------------------------------

The bias_startup row missed at the fast_passives_high_cold crossing after
the 1 ms ramp with 7.14 us (``signoff sim benches/crossings/crossings.toml
bias --corner fast_passives_high_cold``, schematic). The block itself
started in time, but its output current at 1.62 V was more than 5% under
the steady copy at 1.98 V, so the row waited for vdd to rise.

A DC sweep of vdd, run by hand on the bias with the bench's unit load held
at 0.6 V (sign-off model set, schematic), split the 5.5% rise from 1.62 to
1.98 V at that crossing into three parts:

- 2.4% in the multiplier itself, whose K units had their drains on pgate
  (one lvt pfet gate-source voltage under vdd) while xmn1 sat at its own
  gate voltage;
- 2.5% in the output copy, because xmn3 had its drain on pbias, which
  follows vdd from 0.35 to 0.70 V;
- 0.5% in the bench's load pfet, whose drain is held at 0.6 V, so its
  source-drain voltage follows vdd while that of the xmp3 diode does not.

The pfet side already had its cascode, and the start-up leaked under 2 pA
through xms2 and xms4 at 1.98 V. Longer nfets do not help in this kit. In a
sweep of one nfet with its gate at nbias the output conductance was about 6%
per volt at l=4 and still about 5% at l=8 and l=20, and w=32 l=8 devices
throughout cut the rise at tt from 5.1% only to 4.3%. They also lowered
nbias enough that xms3 could no longer sink the start-up pull-up at 1.98 V
and 0 C, so kick rose to 0.57 V and xms2 and xms4 drew 0.39 uA.

Fix: xmn1, each K unit and xmn3 sit under an lvt cascode of w=32 l=1 with
its gate on nbias. The cascode drops one lvt gate-source voltage under
nbias, which holds every nfet drain at 0.14 to 0.17 V over the corners.
Each K unit has a cascode of its own, so at a quarter of the current it
settles higher by about the drop across xrs, and the units see the drain
voltage of xmn1. When pbias falls to 0.28 V (slow_passives_low_cold at
1.62 V) the output cascode keeps 0.13 V. xrs is shortened from 33.5 to
33.4 um, which gives back 5.077 uA and pbias 0.518 V at tt and 1.8 V,
against 5.078 uA and 0.518 V before. The start-up is unchanged.

The load current from the same sweep, before and after, in uA:

.. list-table::
   :header-rows: 1

   * - Corner
     - Before, 1.62 / 1.8 / 1.98 V
     - Rise
     - After, 1.62 / 1.8 / 1.98 V
     - Rise
   * - tt
     - 4.946 / 5.078 / 5.198
     - 5.1%
     - 5.051 / 5.077 / 5.099
     - 0.95%
   * - slow_cold
     - 3.886 / 4.003 / 4.110
     - 5.8%
     - 3.989 / 4.009 / 4.027
     - 0.95%
   * - fast_passives_high_cold
     - 3.994 / 4.108 / 4.215
     - 5.5%
     - 4.031 / 4.049 / 4.065
     - 0.84%
   * - slow_passives_low_hot
     - 6.727 / 6.895 / 7.039
     - 4.6%
     - 6.991 / 7.042 / 7.082
     - 1.3%

slow_passives_low_hot has the largest rise after the change. About 0.5
points of every rise is the bench's own load. bias_startup now gives 0 us
for both ramps at tt, slow_cold and fast_hot and at all eight crossings
(``signoff sim signoff/cedro.toml bias --corner C`` and ``signoff sim
benches/crossings/crossings.toml bias --corner C``, schematic).

The bias_op block bench agrees, with -0.50% at 1.62 V and +0.43% at 1.98 V
against 1.8 V at tt (``signoff sim benches/blocks/blocks.toml bias_op
--corner tt``, schematic). In the whole oscillator at tt the frequency
stays at 8.1435 MHz and the supply current moves from 154.50 to 154.41 uA
(``signoff sim signoff/cedro.toml osc --corner tt`` on the former and the
new bias, extracted core). The planted start-up fault still misses
bias_startup at tt, slow_cold and fast_hot, with 1021, 1020 and 17.8 us
after the 10 us ramp.

Reset switch charge set the period's offset from its equation
-------------------------------------------------------------

With the w=10 reset switch, the extracted oscillator at fast_hot ran 2.33%
above the period equation, and startup_settle read 7.42 us against its 5 us
limit although the clock settled within 1 us, because the bench also holds
every settled period within 2% of the equation. When the switch opened, its
channel charge pulled the timing node 6 to 11 mV below ground, and the ramp
effectively started 0.87 ns after the reset edge. The loop regulates where
each ramp ends and never sees where it starts. The switch had been sized for
an IR residual, vdd Ron / R, about eight times smaller than that injection.

Fix: the reset switch is w=2.52 (four fingers of 0.63 um), and the timing
units grow from 8.81 to 8.93 um to bring the extracted core back to 8.0 MHz.
The top cell also gained its estimated wire load on ramp (4 fF), which the
active timing node carries through the multiplexer, and the timing node copy
of the osc and startup benches carries the same load, so that the
equation's Ct includes it. Extracted core, ``signoff sim signoff/cedro.toml
osc --corner C`` on 1c8d526:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Frequency (MHz)
     - 7.999 (cedro_core's own bench)
     - 6.511
     - 9.938
   * - Running period against the equation, w=10 (%)
     - +1.32
     - not split
     - +2.33
   * - The same, w=2.52 (%)
     - see the supply budget
     - -0.758
     - +0.873

The probe split of these runs (``doc/supply_budget.rst``) puts the ramp
start at +0.33% at fast_hot and -0.08% at slow_cold. What is left of the
offset is now the track switch's turn-off, whose fixed MIM cancellation
over-cancels the channel charge at slow_cold (-0.68%) and under-cancels it
at fast_hot (+0.63%). The startup bench at fast_hot now gives 0 us, with the
settled periods 0.874% from the equation (``signoff sim signoff/cedro.toml
startup --corner fast_hot``, extracted).

A first run put 4 fF on ramp without adding it to the node copy. The
equation then lacked that capacitance and read 0.45% high at every corner
(+1.34% at fast_hot).

OTA output stage out of saturation near the rails
-------------------------------------------------

The ota bench gave 57.4 dB at fast_hot_low and 61.1 dB at fast_hot, against
the 60 dB limit and the 66 dB design target. An operating-point print of the
loop with vint held at 0.3 V and at 1.3 V put both losses in the output
stage (``signoff sim benches/blocks/crossings_ota.toml otaop --corner
ff_lv_hot_low``, which is fast_hot_low, and with ``--at vdd=1.98`` for
fast_hot, schematic):

- With vint at 1.3 V and vdd at 1.62 V the lvt load (three w=32 l=4) had
  0.32 V across it and a vdsat of 0.21 V at ff and 85 C. Its conductance
  rose from 0.50 to 4.18 uS, seven times that of the gain devices.
- With vint at 0.3 V the gain devices (three w=8 l=4, at the mirror's
  density) had a vdsat of 0.19 V at fast_hot, and their conductance rose
  from 0.63 to 3.55 uS.

The threshold divider also loads vint with about 540 kOhm (R3 in series with
R1 and R2 in parallel), so the second stage's gain cannot exceed its gm times
that resistance, and more gm helps as much as a lower device conductance. The
first stage gives 31 to 35 dB, and there the pair's conductance is four times
the mirror's.

Fix, in ``circuits/cedro_ota.sp``:

- The ptail diode, the tail and the load are three times as wide at the same
  lengths, so the tail current stays and the load's rises by about 7%
  (weak inversion at l=4). At fast_hot_low with vint at 1.3 V the load's vdsat
  falls to 0.14 V and its conductance to 2.48 uS.
- The gain devices are w=16 l=2, the same gate area at four times the W/L.
  They run in weak inversion with about two thirds more gm (379 against
  225 uS at fast_hot).
- The pair is w=6.93 l=1.155 with the same 8 um2 gate, so it carries the
  same chop charge. Its conductance falls by a fifth and its gm by 9%, and
  the loop's unity gain at tt stays near 17 MHz.

The gain devices no longer run at the mirror's density. Their gate sits 53
to 95 mV under the diode voltage (otaop bench at the thirteen corners), which gives a systematic input offset of
-0.9 to -2.2 mV (vos in both chop states of the ota bench) that chopping does
not remove. It raises the held sample, and the frequency at 1.8 V rises by
0.35% at tt. The offset also changes with the supply, and that change now
sets the sign of the supply shift (below).

The figures are from the commands named in the rows, with the extracted core
in the whole-oscillator benches and every other block from its schematic.
The supply runs at fast_hot and slow_cold, and the ief run, used the circuit
before its comments were written, whose load drain perimeter read 192.6
rather than 192.58 um. At tt that difference moved the shift by 0.002%.
The OTA current is from ``benches/blocks/otacurrent.sp`` with vint at 0.8 V.

.. list-table::
   :header-rows: 1

   * - Figure
     - Former OTA
     - New OTA
   * - Loop gain at tt, slow_cold, fast_hot (dB), ``signoff sim
       signoff/cedro.toml ota --corner C``
     - 65.0, 64.7, 61.1
     - 67.7, 67.2, 66.2
   * - Phase margin at tt, slow_cold, fast_hot (degrees)
     - 62.0, 65.6, 56.3
     - 71.8, 73.5, 68.3
   * - Loop unity gain at vint = 0.3 V, tt (MHz)
     - 17.1
     - 16.9
   * - Loop gain, worst of the eight crossings (dB), ``signoff sim
       benches/crossings/crossings.toml ota --corner C``
     - 57.4 at fast_hot_low
     - 64.3 at fast_hot_low
   * - Phase margin, worst of the eight crossings (degrees)
     - 52.4 at slow_passives_low_cold
     - 61.6 at slow_passives_low_hot
   * - OTA current at tt (uA), ``signoff sim
       benches/blocks/crossings_ota.toml otacurrent --corner tt``
     - 36.7
     - 38.0
   * - Supply shift at tt, 1.62 V and 1.98 V (%), ``signoff sim
       signoff/cedro.toml supply --corner tt --samples 0``
     - -0.049, +0.031
     - +0.026, -0.006
   * - Supply shift at fast_hot (%)
     - -0.093, +0.103
     - +0.068, -0.011
   * - Supply shift at slow_cold (%)
     - -0.042, +0.003
     - +0.034, -0.021
   * - Supply shift, mismatch samples 1 to 4 at tt (%), ``signoff sim -j 1
       signoff/cedro.toml supply --corner tt --samples 4`` for the former
       OTA, the run below for the new one
     - -0.058 to -0.025, +0.011 to +0.034
     - +0.026 to +0.054, -0.023 to -0.002
   * - Supply shift, mismatch samples 1 to 8 at tt (%), ``signoff sim -j 2
       signoff/cedro.toml supply --corner tt --samples 8``
     - not run
     - -0.012 to +0.066, -0.023 to +0.001
   * - ief residual at slow_cold (%), ``signoff sim signoff/cedro.toml ief
       --corner slow_cold``
     - 0.12
     - 0.46

Both runs of each supply bench are on the same tree (main at 24c483c, with
the narrower reset switches), so the former figures differ from those in the
entries above. The worst supply shift falls at every corner run (0.026%
against 0.049% at tt, 0.068% against 0.103% at fast_hot, 0.034% against
0.042% at slow_cold), and the worst of the first four mismatch samples is
0.054% against 0.058%. The worst of all eight samples is 0.066% (sample 7 at
1.62 V), within the 0.20% design target. The slope, though, changes sign: the
frequency now falls as the supply rises, nominal and in almost every sample.

The cause is the systematic offset. It is 0.31 mV less negative at fast_hot
than at fast_hot_low (-1.93 against -2.24 mV in the ota bench), against 0.06
mV for the former OTA. Across the variants of this entry and the entries
below the shift at 1.62 V and fast_hot follows that change at about 0.6% a
mV: -0.093% at 0.06 mV, +0.068% at 0.31 mV, +0.087% at 0.36 mV (the kept
circuit with the former pair) and +0.159% at 0.46 mV. The new OTA thus
cancels the other terms' slope with a slope of its own, and overshoots it.
This is the kind of cancellation that the entry "Chopper phases overlapped on
the OTA inputs" describes. It holds the supply row with more margin than
before, but the OTA's offset now belongs to the supply budget, and every
later change to the OTA, the sampler or the core reruns the supply bench at
tt and fast_hot.

Gain devices matched to a lower-density mirror
----------------------------------------------

The first fix kept the second stage at the mirror's density and lowered both
together, with the wider load of the entry above
(``signoff sim signoff/cedro.toml ota --corner C`` and the crossings,
schematic):

- Mirror and gain devices at w=16 l=4 gave 64.8 dB at fast_hot, but the
  doubled gate on stage1 cut the phase margin to 34.6 degrees at
  slow_passives_low_hot.
- At w=16 l=2 the phase margin stayed above 62 degrees, but the short mirror
  doubled its own conductance and fast_hot gave 63.4 dB.
- At w=12 l=3 fast_hot gave 63.7 dB.

Each of them also changes the chopped drains and the mirror node. Fix: the
mirror stays at w=8 l=4 and only the gain devices change.

Half tail current with six gain devices lost the unity gain
-----------------------------------------------------------

To lower the mirror's density without redrawing it, the tail current was
halved and the second stage got six mirror units at that density, for the
same output current. The offset stayed at the former 0.1 mV and fast_hot
gave 65.6 dB, but the loop's unity gain fell to 9.3 MHz at tt. With the
Miller capacitor cut to 0.15 and 0.2 pF to restore it, the phase margin fell
to 22 and 31 degrees at slow_passives_low_hot, because stage1 now carries
twice the gate (ota bench, schematic). Fix: not kept.

A fourth output unit and a leaner local bias cost supply margin
---------------------------------------------------------------

A variant of the new OTA had a fourth gain device and load unit, and spent
the current on it by feeding the ptail diode a quarter of the bias current
(xmb1 w=2, xmb2 w=4, xmb4 w=12). With the former pair and a 0.3 pF Miller
capacitor it gave 66.1 dB at fast_hot and 64.0 dB at fast_hot_low, with the
longer pair and 0.26 pF 67.0 and 64.8 dB. The supply bench moved the wrong
way in both (``signoff sim signoff/cedro.toml supply --corner C --samples
0``, extracted core):

.. list-table::
   :header-rows: 1

   * - Supply shift (%)
     - Former OTA
     - Former pair
     - Longer pair
   * - tt, 1.62 V and 1.98 V
     - -0.049, +0.031
     - +0.049, -0.014
     - +0.076, -0.031
   * - fast_hot
     - -0.093, +0.103
     - +0.159, -0.067
     - +0.154, -0.069

The pair is not the cause, since both pairs gave the same shift at fast_hot.
With four units at a lower current each, the gain devices sit further under
the diode voltage, and the systematic offset changes by 0.46 and 0.40 mV
from fast_hot_low to fast_hot (ota bench), against 0.31 mV for the kept
circuit. Fix: three units and the former bias chain.

Longer gain devices with a larger Miller capacitor
--------------------------------------------------

Three gain devices of w=20 l=2.5 with a 0.33 pF Miller capacitor gave
66.2 dB at fast_hot, 63.9 dB at fast_hot_low and 16.8 MHz at tt. The supply
bench gave +0.074% and -0.027% at fast_hot, better than the former OTA, but
+0.055% and -0.029% at tt, beyond the former worst of 0.049%
(``signoff sim signoff/cedro.toml supply --corner C --samples 0``,
extracted core). Fix: w=16 l=2 at 0.3 pF, with the longer pair for the last
0.7 dB.

Resized OTA moved the period below its equation
-----------------------------------------------

The resized OTA's systematic input offset (-1.0 to -2.3 mV) raises the held
sample, so the loop ends every ramp a little earlier. Every crossing's
running period moved about 0.5% down against the period equation, and
slow_hot now lies at -1.34%, beyond the 1% design target, where the former
OTA gave -0.81% (``signoff sim benches/crossings/crossings.toml osc
--corner slow_hot`` on 4e04098 and 81c9f3e, extracted core). The startup
bench's own 2% bound is not reached. The spread between the corners comes
from the track switch's turn-off term (-0.68% at slow_cold, +0.63% at
fast_hot, ``doc/supply_budget.rst``), whose MIM cancellation is a fixed part
of vdd while the channel charge follows the lvt threshold.

Either the OTA's offset must go (gain devices at the mirror's density, which
the entries above show costs gain or phase margin) or the cancellation must
be re-centred in the layout, which needs the whole supply verification
again. The clean-clone CI run of 8e265fe gives -0.33%, -1.14%
and +0.47% at tt, slow_cold and fast_hot, so slow_cold misses the target
too.

One trial of the second way, on a copy of 8e265fe with the tran cancellation
capacitor cut from 1.41 to 1.37 um in ``circuits/cedro_sampler.sp`` and
``layout/cedro_core.tcl``, gave +0.04%, -0.76% and +0.82% at tt, slow_cold
and fast_hot, and 8.000 MHz at tt (``signoff sim signoff/cedro.toml osc
--corner C``, extracted core). Every corner moved up by 0.37 to 0.38%, so
slow_hot would lie near -0.97%.

Fix: the tran capacitor is 1.36 um (08cffe4). It leaves part of the track
switch's channel charge on the held sample, which moves every corner up by
about 0.46%. The clean-clone CI run of 08cffe4 gives +0.13%, -0.67% and
+0.91% at tt, slow_cold and fast_hot, and the crossings -0.87% to +0.55%. The
supply figures are in ``doc/supply_budget.rst`` and ``doc/crossings.rst``.

Model bench: cmp1's flicker counted twice
-----------------------------------------

The noise deck of the model bench set noise_white to cmp1's whole
input-referred rms from 1 kHz to 10 GHz, 194.6 uV at tt, most of it flicker
below 10 MHz. The model's pole sum then added that flicker a second time.
The model's white density came out at 68.8 nV/rtHz against 37.9 nV/rtHz for
cmp1's own floor, and it moved with the start of the sweep. jitter_slope, 0.308 at
tt, was a fit across the knee between a bounded term and a growing one
(``signoff sim signoff/cedro.toml model --corner tt`` on cbb7387, extracted
core, model).

Fix: the deck writes cmp1's output density as well as its input-referred
density, and ``cedro_meas/noise.py`` fits the input density as a floor plus a
flicker term below the point where the later stages' noise appears. cmp1's
flicker falls as f^-0.84, not 1/f, so its exponent is fitted too. noise_white
is now the floor over the noise bandwidth of cmp1's gain (86.8 uV), and
noise_corner is set so that the pole sum carries only the flicker, as a 1/f
line through cmp1's corner (37.9 nV/rtHz, 4.81 MHz). Below the corner the
model therefore holds somewhat more flicker than cmp1. With the same command
jitter_slope is now 0.339, from a threshold-only record at 0.188 and a
ramp-only record at 0.444, so the row still misses its 0.4 stretch bound.

Model bench: the loop-opened core deck lacked the ramp's wire load
------------------------------------------------------------------

The 4 fF wire load on ramp that the top cell gained with R27 was not added to
the model bench's core deck (``benches/model/core.cir``), which then fitted a
ramp 0.4% faster than the oscillator's. With the parameters now taken from
the driven core, which has the load, the deck is only a cross-check, and the
missing load showed there: the deck's period extrapolated to where vint
stands still lay 0.44% (tt) and 0.48% (fast_hot) below the oscillator, and
swapping the ramp's tau and v0 for the deck's moved the model by -0.42% and
-0.46% (``signoff sim signoff/cedro.toml model --corner tt,fast_hot`` on
b0512fc, extracted core).

Fix: the core deck carries the same 4 fF as the top cell. The cross-check
then reads -0.05% at tt and -0.03% at slow_cold, and the ramp term -0.03% at
both (``signoff sim signoff/cedro.toml model --corner tt,slow_cold`` on
64efc84, extracted core).

Model bench: phase logic unsettled at power-up
----------------------------------------------

The logic bench starts from a DC operating point and trips cmp every 70 ns.
At slow_cold and 1.8 V the first trip found the done flags unsettled, so
rstb fell without any track switch opening, and the bench stopped on that
trip (``signoff sim signoff/cedro.toml model --corner slow_cold`` on b0512fc,
schematic logic).

Fix: a trip before the sixth may end neither ramp. From the sixth on, every
trip must open exactly one track switch and the two ramps must end in turn.

CI over its time and CPU budget with the model bench
----------------------------------------------------

The clean-clone CI run of 9dc1b73 took 32.5 minutes and 215.9 CPU minutes in
its two sign-off runs, over the 30 minutes and 200 CPU minutes allowed. The
model bench ran its decks four at a time inside one of signoff's jobs, and
the core's sign-off ran beside the oscillator's with all eight cores of its
own, so up to about 14 ngspice processes shared 8 cores. Shared cores cost
CPU time as well as wall time: 14 copies of the model bench's oscillator deck
on 8 cores took 103.6 CPU seconds each, against 84 with 8 copies, and the ief
bench at tt took 777 s in that run against 443 s alone.

Fix: the model bench runs its decks one at a time, each writing its CPU time
to ``cpu_seconds`` (7.2 CPU minutes of ngspice at tt), the core's sign-off
runs on one core, and the plateau start-up rows are listed before the
shorter rows. The clean-clone CI run of 0421162 took 26.4 minutes and 188.7
CPU minutes, and that of 0cc5b8a 27.6 minutes and 195.0 CPU minutes, close
to the 200 allowed: the model bench's ngspice runs alone took 26.3 of them.

Supply row missed at fs, 85 C, resistors low and capacitors high
----------------------------------------------------------------

A run outside CI on 4b1a81c gave +0.304% at 1.62 V in the supply bench at
fs, 85 C, resistors low and capacitors high (design-review R36). The
supply budget put most of it on sum against vref at the end of each
transfer. The integrator's own bench at that point (``signoff sim
benches/blocks/blocks.toml integrator --corner fs_hot_res_low_cap_high``,
1.8 V) gave sum 2.57 mV below vref once settled, and only 0.34 to 0.37 mV
more 30 ns after the chop edge and 0.07 mV more at 45 ns, so the error was
the settled one and not the settling. The OTA bench there (``signoff sim
benches/crossings/crossings.toml ota --corner fs_hot_res_low_cap_high --at
vdd=1.62,1.8,1.98``) gave a residual input offset, the part that chopping
leaves, of -3.39 mV at 1.62 V, -2.60 mV at 1.8 V and -2.24 mV at 1.98 V, with
a loop gain of 62 to 65 dB. The first-stage mirror (w=8 l=4) ran at a third
of the second-stage devices' current density, so its diode sat 67 to 100 mV
above stage1, and where the first stage's gain fell at fs and 85 C that
step came back to the input as an offset that moved with the supply.

Fix: the mirror at the gain devices' density, w=24 l=3 (``circuits/cedro_ota.sp``).
The same OTA bench gives +0.12, +0.11 and +0.11 mV at the three supplies,
at a cost of 1.1 dB of loop gain (61.2 dB at 1.62 V against 60), and the
integrator bench +0.16 mV settled, with 0.04 to 0.05 mV more at 30 ns. The
loop gain at fast_hot falls from 66.15 to 64.8 dB, below the plan's 66 dB
design target (ota bench at tt, slow_cold and fast_hot). A mirror at w=32
l=4 gave 65.4 dB there but 59.1 degrees at fast_hot_low, and an input pair
of the same gate area at l=1.5 gave 64.8 dB, since the gain at fast_hot is
set at an end of vint's range. The target stays listed in
``signoff/pending``.

Gate-level phase logic: one slow edge of the state flip-flop
-------------------------------------------------------------

The first run of the whole sign-off with the gate-level phase logic
(``signoff run signoff/cedro.toml``, uncommitted logic on 1b44e21) missed
model_period at slow_cold by -21.1%. The state flip-flop's slave stage was
drawn at the smallest widths and drives the seed device's gate and three
buffers, so at slow_cold and 1.62 V state rose 3.4 ns after a trip and fell
1.0 ns after one (logic block bench, ``trip_to_sample_a_ns`` and
``trip_to_sample_b_ns``). The model bench's logic deck fitted a first R Ct
of each ramp over a fixed 70 ns from the reset's fall, which with the late
edge reached into the next reset and gave 354 ns in place of 151 ns. The
driven core then ran at the wrong half period and its lag came out at
-6.1 ns. The oscillator itself met every row.

Fix: the state flip-flop's slave at wn=0.84 wp=2.5 (0.76 and 0.77 ns at
slow_cold), and the fit ends at the reset's next rise
(``first_ramp`` in ``cedro_meas/model_bench.py``, with a known-answer test).

Flip-flop keepers too strong at sf, 0 C and 1.62 V
---------------------------------------------------

With cmp stuck high, the toggle is low only while fire is high, and the
state flip-flop's master must flip within that pulse. After the slave above
was widened, the logic block bench at slow_cold no longer toggled on the
fire (``stuck_high_ok`` 0): the master flipped 2.4 ns into a 2.7 ns pulse
before, and later than the pulse after (a copy of the bench's deck with the
flip-flop's nodes saved). The retry delay went from l=1.3 to l=2.6, for a
6.2 ns pulse. ``make crossings`` on 7c0fa10 then found no clock at 1.62 V in
the supply bench at sf and 0 C with both passive sets: a toggle was lost as
the supply stepped down, and the watchdog's fires no longer flipped the
state. The logic bench at sf_cold_passives_low and 1.62 V (``signoff sim
benches/crossings/crossings.toml logic --corner sf_cold_passives_low --at
vdd=1.62``) stopped after three toggles. Each storage node's keeper, an l=1
inverter, held the master at 0.5 V against its two series 0.84 um pull-ups:
a DC sweep of the master alone shows the stall at sf at -40 and 0 C and at
ss and -40 C. The slow master was the same fight, not the pulse.

Fix: keepers at l=3 and the master's pull-ups at 1.68 um, which leaves 49 uA
or more of drive in hand in both directions at sf and fs at -40 and 0 C, at
ss and -40 C and at ff and 85 C (the same DC sweep). The master now flips 0.4 ns into
the fire pulse at slow_cold, and the logic bench meets every figure at sf
and fs, 0 and 85 C, at 1.62 V. ``make crossings`` also runs the logic bench
at 1.62 and 1.98 V at every crossing.

Transfer switch on while its track switch turned off
----------------------------------------------------

The logic bench at 1.62 and 1.98 V at every crossing (``signoff sim
benches/crossings/crossings.toml logic --at vdd=1.62,1.98`` on 46c7b10)
missed no_overlap_a at sf, 0 and 85 C with the passives high and 1.62 V,
and at ss, 85 C, passives low and 1.98 V. There the bench's first trip after
cmp was stuck high came 4 ns after a watchdog toggle. xa was NOR3(q, chop,
idle_a): chop had not yet moved for the toggle before, so xa rose as soon as
q fell, at the same time as tra fell, and both were on for about 0.2 ns.
The gate's break-before-make rested on chop's delay, which two close toggles
take away. Reading tra in place of q broke the early-window row instead,
because a toggle then ended an open transfer only when chop moved, later
than the bench's 4 ns.

Fix: xa = NOR4(tra, q, chop, idle_a), and the same for xb; the NOR3 gate is
gone with it. The transfer waits
for its own track switch to be off, and a toggle still ends it at once. The
logic bench meets every row at every crossing at 1.62, 1.8 and 1.98 V. The
logic holds 192 transistors, counted through its gate subcircuits; the
message of 7c0fa10 gave 171, a miscount (188 there).

Recover bench: a start from uic stopped at 6 ps
-----------------------------------------------

With the gate-level phase logic, the recover bench's start with vint at vdd
stopped on a time step too small 6 ps into the run (``signoff run
signoff/cedro.toml``, row recover_vint at tt rail=1), because from uic
every node that the deck does not set starts at 0 V with the supply already
up. The dead start had already solved an operating point with its nodes held.

Fix: all three starts solve that operating point first. On the same circuit
(``signoff sim signoff/cedro.toml recover --corner tt``) vint from 0 settles
in 0.52 us, from vdd in 1.17 us and the dead start in 0.85 us, against 0.86,
1.02 and 0.85 us from uic with the logic before.

make sim stopped at its plot on a fresh machine
-----------------------------------------------

On a clean clone of 4b1a81c with an empty HOME, ``make sim`` ran the
oscillator and then stopped with "No module named 'matplotlib'", because
only ``.ci/run`` installed the Python packages.

Fix: ``make packages`` installs numpy, pytest and matplotlib with pip where
one is missing, and ``make sim``, ``make test`` and ``make datasheet`` run it
first. Into a new virtual environment with an empty HOME (``make packages
PYTHON=<venv>/bin/python``) it installed all three on e2bb4ea.
