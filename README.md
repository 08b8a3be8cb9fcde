# CEDRO

CEDRO is an 8 MHz on-chip reference clock for microcontroller and implantable
SoCs on SKY130. It is a relaxation oscillator with switched-capacitor
integrated error feedback (IEF). Two grounded timing capacitors charge in turn
through res_high_po resistors, and one comparator (cmp1) ends each ramp at the
threshold vth. The active capacitor is sampled at the end of its ramp, and a
chopped integrator moves vth until the sampled voltage equals vref = 0.4 vdd.
The comparator's delay, offset and flicker noise then drop out of the period,
which follows T = 2 R Ct ln(1/(1 - a)) with a = 0.4 and holds against supply
without a crystal. Every block is a hand-written transistor-level SPICE
subcircuit on the sky130A PDK, with no behavioural or ideal element in
`circuits/`, and the frequency is not trimmed.

## Block diagram

```
                 vdd
                  |
   cedro_bias --- pbias ---------------------------------> every block
   cedro_vref --- vref (0.4 vdd), vlow (0.2 vdd)

   cedro_core (timing core)
   +--------------------------------------------------------------+
   |  cedro_ramp      cedro_mux          cedro_cmp (cmp1)         |
   |  R -> capa --+--[sela]--+          +------+                  |
   |  R -> capb --+--[selb]--+-- ramp --| +    |---- cmp ------+   |
   |  rsta, rstb  |          |    vth --| -    |               |   |
   |              |          |          +------+               |   |
   |  cedro_sampler: Cs_a, Cs_b track capa, capb              |   |
   |              and transfer to sum                          |   |
   +-------------------------|------------------------|------|---+
                             |                        |      |
   cedro_window (cmp2): ramp against vlow -> window   |      |
   cedro_integrator: OTA (chopped) and Ci, sum -> vint|      |
   cedro_threshold: R1, R2, R3 -> vth = 0.24 vdd + 0.4 vint  |
   cedro_logic: cmp, window, hold -> rsta rstb sela selb      |
                tra trb xa xb chop clk, watchdog  <-----------+
```

| Port | Direction | Use |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| clk | output | 8 MHz clock, about 50% duty, drives one kit inverter and 50 fF |
| hold | input | test only, tied to vss in use. High shorts Ci and stops the transfers, so vth = 0.4 vdd |
| vtst | input | test only, tied to vss in use. Bottom of the threshold divider |


## Phase logic

`circuits/cedro_logic.sp` is built from seven gate subcircuits (inverter,
NOR2, NOR4, OAI21, AOI21, AOI22 and a C2MOS flip-flop), 192
transistors in all.

```
 cmp --+                               +--> q, qd, qm  (delayed copies)
       XOR -- toggle --> state FF -----+--> clk buffer --> clk
 fire -+                (T, seeded high at power-up)

 q, qd    --> rstb = q.qd          qn, qdn --> rsta = qn.qdn
 q, xa     --> tra, xa = tra'.q'.chop'.idle_a'  (and the same for trb, xb)
 qm, chop  --> sela, selb, chop    each select waits for the other's delayed copy
 window    --> window FF (takes q) --> idle_a, idle_b, busy --> hold release
 q, qm     --> restart = q xor qm --> watchdog timer (about 220 ns) --> fire
```

- Toggle: cmp XOR fire clocks the state flip-flop, whose data is its own
  inverse. With cmp stuck high, a watchdog fire still gives a rising edge.
  A pfet on state lifts it with vdd, so the first ramp at power-up is capa's.
- Resets and track switches: the sampling edge (tra or trb falling) and the
  ramp start of the other side (rstb or rsta falling) leave one q or qn edge
  through the same gate input and the same output stage, so their skew is
  matched in all four paths. A reset rises one delay (qd) after its side's
  track switch has opened, 1.05 ns at tt in the logic block bench on d80a903
  (`signoff sim benches/blocks/blocks.toml logic --corner tt`).
- Transfers: xa opens once tra is off, q is low and chop has moved, and
  ends at the next toggle or when side a is marked idle. tra closes again
  only after xa has fallen.
- Done flags: a second flip-flop takes q at each rising window edge, when
  cmp2 sees the new ramp cross vlow. The side in reset is then idle. An edge,
  not the window level, marks it, because the window stays high from the old
  ramp for up to one cmp2 delay after the multiplexer switches.
- Hold: hold_int rises with hold at once, and falls only while the side in
  reset is marked done, so a release never opens a track switch on a
  capacitor being emptied. The first sample after a release comes at the
  next toggle.
- Multiplexer and chopper: sela and selb are break-before-make (each waits
  for the other's delayed copy), and chop is sela delayed, so chop moves
  between the two selects and outside every transfer.
- Watchdog: 1.25 uA into 0.34 pF, cleared while q and qm differ, that is
  from each toggle until qm has followed q. It fires 222 ns after the last
  toggle at tt in the same bench, and clears itself a few nanoseconds after a fire,
  so a fire lost while the supply rises is sent again.

## Results

The table is generated by `make datasheet` (`python3 -m cedro_meas.datasheet`)
from the last clean-clone CI run of `make test`, together with the tables of
`doc/datasheet.md`, and is replaced whole each time. The source of each figure
is read from the netlist that its bench simulated, and the rows that are
still missed are listed in `signoff/pending`.

<!-- generated by python3 -m cedro_meas.datasheet: results table -->
Figures from the clean-clone CI run of af50499, each marked with what its bench simulated: the drawn core from its extraction (extracted), schematics only (schematic), or the real-number model (model). The Model column is the model bench's figure of the same quantity at tt.

| Figure | Limit | tt | slow_cold | fast_hot | Model, tt | From | Bench |
|---|---|---|---|---|---|---|---|
| Frequency, untrimmed, 1.8 V, 27 C (MHz) | 7.6 to 8.4, met | 7.964 |  |  |  | extracted | osc |
| Frequency at each corner's own supply and temperature (MHz) | 5.6 to 11.6, met | 7.964 | 6.479 | 9.897 | 7.95 | extracted | osc |
| Frequency change from 1.8 V to 1.62 V (%) | -0.25 to 0.25, met | -0.04431 | -0.05608 | -0.091 | 0.01931 | extracted | supply |
| Frequency change from 1.8 V to 1.98 V (%) | -0.25 to 0.25, met | 0.02907 | 0.02356 | 0.0742 | 0.03308 | extracted | supply |
| Supply current (uA) | at most 400 at tt, met | 152.7 | 118.9 | 214.3 |  | extracted | osc |
| clk duty cycle (%) |  | 49.95 | 49.92 | 49.97 |  | extracted | osc |
| clk rise time, 10 to 90% (ps) |  | 137.4 | 191.8 | 112.5 |  | extracted | osc |
| clk fall time, 90 to 10% (ps) |  | 98.15 | 118.1 | 89.42 |  | extracted | osc |
| Period against 2 R Ct ln(1/(1-a)), integrator running (%) | no limit (stretch) | 0.4939 | -0.2479 | 1.328 |  | extracted | osc |
| Transfer window margin (ns) | at least 5, met | 29.96 | 36.46 | 23.8 |  | extracted | osc |
| Error feedback residual 30 cycles after a 5 mV threshold step (%) | at most 10, met | 0.2142 | 0.2521 | 0.5841 |  | extracted | ief |
| Start-up from a 10 us supply ramp (us) | at most 5, met | 0 | 0 | 0 |  | extracted | startup |
| Start-up after 2 us at 1.0, 1.2 and 1.4 V (us) | at most 5, met | 0 | 0 |  |  | extracted | startup |
| First periods after hold is released, against the held period (%) | -20 to 1, met | -0.4245 | -0.5302 | -0.3635 |  | extracted | release |
| Recovery from vint at 0 (us) | at most 5, met | 0.5184 |  |  |  | extracted | recover |
| Recovery from vint at vdd (us) | at most 5, met | 1.168 |  |  |  | extracted | recover |
| Recovery from capa at vdd with cmp1 high (us) | at most 5, met | 0.846 |  |  |  | extracted | recover |
| Phase noise at 1 MHz offset, estimate from .noise (dBc/Hz) | at most -106, met | -119.6 |  |  | -131.8 | schematic | noise |
| Integrator OTA DC gain in its loop (dB) | at least 60, met | 66.06 | 65.7 | 64.78 |  | schematic | ota |
| Integrator OTA phase margin (deg) | at least 50, met | 68.26 | 69.42 | 65.38 |  | schematic | ota |
| Bias start-up after a 10 us supply ramp (us) | at most 5, met | 0 | 0 | 0 |  | schematic | bias |
| Bias start-up after a 1 ms supply ramp (us) | at most 5, met | 0 | 0 | 0 |  | schematic | bias |
| Model period against the transistor oscillator (%) | -0.5 to 0.5, met | 0.1746 | -0.0002383 | 0.2836 |  | model | model |
| Exponent of accumulated jitter against N | 0.4 to 0.6, missed (stretch) | 0.3393 | 0.3379 | 0.3182 |  | model | model |
| Frequency, untrimmed, 1.8 V, 27 C, 8 mismatch draws (MHz) | 7.6 to 8.4, met | 7.959 to 7.983 | | | | extracted | supply |
| Frequency change from 1.8 V to 1.62 V, 8 mismatch draws (%) | -0.25 to 0.25, met | -0.1126 to -0.01963 | | | | extracted | supply |
| Frequency change from 1.8 V to 1.98 V, 8 mismatch draws (%) | -0.25 to 0.25, met | 0.01225 to 0.04438 | | | | extracted | supply |
<!-- end of generated results table -->

The recovery, start-up plateau, phase noise and supply current rows run at
tt only, as their limits do. The runs outside CI are recorded in
`doc/crossings.rst` (the corner crossings), `doc/supply_budget.rst` (the
supply shift split into its terms, and `make mismatch`) and `doc/datasheet.md`
(frequency over temperature). The waveform plot `doc/osc_tt.png` was drawn by
`make sim` on da7719e (extracted timing core, every other block from its
schematic). It shows capa, capb, vth, vint and clk from the 1 us supply ramp
through the running loop to the hold at 5.2 us and the end at 7.8 us.

![oscillator at tt](doc/osc_tt.png)

## Real-number model

`model/cedro.sv` holds a real-number SystemVerilog model that steps one half
period at a time and runs in Icarus Verilog and Verilator with the same record
to the last bit. The `model` bench of `signoff/cedro.toml` takes its
parameters from block simulations at the run's corner, holds its period to the
transistor oscillator (model_period) and carries the long records, 10,000
periods of jitter with 1/f threshold noise and the supply sweep in 10 mV steps.
Its ports, parameter file, noise sources and decks are described in
[doc/model.md](doc/model.md). The loop bounds the time error of cmp1's white
threshold noise, turns its flicker into a phase error that grows slowly, and
leaves the ramp's noise, which cmp1 and the sample see alike, growing as the
square root of N. So the stretch row model_jitter_growth (0.4 to 0.6) is
missed at every corner, at 0.32 to 0.34 (clean-clone CI run of af50499,
model): the threshold noise alone gives 0.16 to 0.19, and the ramp's noise
alone 0.44, under 0.5 because a record of 10,000 periods holds few
independent spans at large N.

## Use

```
make sim         # the layout, then the oscillator at tt and its waveform plot build/osc_tt.png
make test        # unit tests, the model's testbenches, then signoff run on each configuration in signoff/, then signoff/pending
make datasheet   # the tables and plots of doc/datasheet.md and the table above, from build/signoff/cedro, build/crossings and build/temperature
make crossings   # block benches, the supply bench and the osc bench at the seventeen corner crossings, and the logic bench there at 1.62 and 1.98 V, outside CI
make model_crossings  # the model bench at the corner crossings, outside CI, about 8 CPU minutes a crossing
make temperature # the osc bench at tt and 1.8 V at 0, 27 and 85 C, outside CI, about 4 CPU minutes a corner
make mismatch    # the supply bench over 30 seeded mismatch draws at tt, outside CI
make supply_budget  # the supply shift split into its terms (doc/supply_budget.rst), outside CI; CORNER=NAME splits it at one corner or crossing
make model_test  # the real-number model's testbenches in Icarus Verilog and Verilator
make ramp_1ms    # the oscillator from a 1 ms supply ramp at tt against the 5 us start-up bound, outside CI, about 5 CPU hours
```

`make sim` and `make test` each install the Python packages that they import
(numpy, pytest and matplotlib, with pip, only where one is missing, through
the Makefile's `packages` target), so both run on a fresh machine that has
the tools below. `make test` is what CI runs (`.ci/run`, which also installs
the tools with apt where one is missing). It needs `signoff`, the project's
sign-off tool, on the PATH, together with ngspice and the sky130A PDK under
`$PDK_ROOT`, and Icarus Verilog and Verilator for the model. The last line
that `signoff run` prints is its verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`, which `make test` prints. It ends with the wall and CPU
time of each sign-off run, with its simulations, and their total. The
last clean-clone CI run, of 7973ecf (`.ci/run` with an empty HOME, the clone
beside shared/, so signoff's lock check applied), took 11.9 minutes on 8
cores and 83.3 CPU minutes in all, of which its two sign-off runs took 82.1
(cedro 11.2 minutes and 79.4 CPU minutes, cedro_core 3.1 and 2.7, side by
side). That of af50499, whose figures the tables above give and whose
circuits and benches are the same, took 19.5 minutes and 112.4 CPU minutes.
At 4b1a81c the same run took 29.9 minutes and 210 CPU minutes. A clean
clone of 98cb14e in a temporary folder (without shared/ beside it, so the
lock check did not apply) took 12.4 minutes and 86.3 CPU minutes, its
sign-off runs 85.0, and `make sim` then ran to its plot with an empty HOME. The same `signoff run signoff/cedro.toml -j 8` has taken from 75 to
108 CPU minutes with what else the machine ran (`doc/simulation_cost.rst`).

## Layout of the project

| Path | Contents |
|---|---|
| `circuits/` | one subcircuit a file, `cedro.sp` is the top cell |
| `benches/` | ngspice decks of the sign-off benches, `benches/blocks/` for block design benches, and the configurations of the runs outside CI (`crossings/`, `temperature/`, `ramp_1ms/`) |
| `cedro_meas/` | measurement code: edges, periods, jitter, worst case, the period equation, the bench post scripts, the model bench and the datasheet |
| `model/` | the real-number SystemVerilog model, its run top and its testbenches |
| `tests/` | unit tests of `cedro_meas` and the model runs, with their inputs in `tests/cases/` |
| `signoff/` | configurations, the locked limits and the pending list |
| `layout/` | the Magic script of the timing core and its picture script |
| `doc/` | datasheet, model, design review, design failures, corner crossings, supply budget, simulation cost, plots |

## Timing core layout

The timing core (`cedro_core`: cmp1, the multiplexer, the timing capacitors,
the charging resistors, the reset switches and the sampling network) is drawn
by one Magic Tcl script, `layout/cedro_core.tcl`, from the PDK's device
generators. `make layout` writes `build/layout/cedro_core.gds` in about a
second, and `signoff/cedro_core.toml` runs DRC, LVS and extraction
(capacitance only) on it. Every whole-oscillator bench in `signoff/cedro.toml`
simulates this extracted core. The picture is drawn from the GDS by
`make layout_png`.

![cedro_core layout](doc/cedro_core_layout.png)

- Floorplan. The A switches, cmp1 in its own guard ring, and the mirrored B
  switches sit along the bottom, each block a row of nfets and a row of pfets
  between metal 2 channels. The injection cancellation capacitors sit above
  their blocks.
- Matching. cmp1's lvt input pair and its nfet mirror are interdigitated
  A B B A between dummies. The eight timing capacitor units form two rows,
  A B B A over B A A B, closed by the sampling capacitors and two dummy units,
  so both sides share one centroid. The two charging resistors are sixteen
  interleaved segments with a dummy at each end. Extraction gives the two
  timing nets nearly the same wiring capacitance, 74.4 and 74.3 fF (the sum
  of the extracted capacitors on each net, from the extraction of the
  clean-clone CI run of 0421162).
- Coupling. sum, ramp and each sampling capacitor's top plate rise in metal 3
  straight from their own transistor strips, with vss lines between sensitive
  tracks, because each coupling to the timing node or its held sample moves
  the period once a half period (`doc/failures.rst`). sum couples 2.4 fF to
  every signal net together on 2e5a193, from the netlist that signoff
  extracts.
- Area: 12,531 um2 (about 110 um by 114 um), signoff's figure
  cedro_core.area_um2 of the drawn layout in the clean-clone CI run of
  0cc5b8a.

The timing units are 8.93 um, sized on the extracted core, which runs at
7.999 MHz at tt in the core's own bench (`signoff sim signoff/cedro_core.toml
osc --corner tt` on b9b6b8c). The schematic alone runs fast, since it lacks
the wiring and plate-edge capacitance.

## Planted faults

Each planted fault is a patch under `tests/faults/`, applied by `signoff run`
to a copy of the project, whose named row must then fail.

| Fault | Slip | Row that catches it |
|---|---|---|
| bias_startup_off | the gate of the bias start-up pull-up on vdd in place of vss | bias_startup (signoff/cedro.toml) |
| watchdog_clear_inverted | the restart gate fed qmn in place of qm, so that the timer is cleared except just after a toggle | recover_dead (signoff/cedro.toml) |
| ota_mirror_short | the OTA's first-stage mirror drawn at 0.15 um in place of 3 um | ota_gain (signoff/cedro.toml) |
| layout_open_unit | a track of the layout script stopped one column short, which leaves one unit of capa unconnected | LVS (signoff/cedro_core.toml) |

The OTA fault also moves the model through the OTA deck's gain and offsets,
by -0.75% in frequency at tt (model; the model bench on a copy of 64efc84
with the patch applied, `signoff sim signoff/cedro.toml model --corner tt`,
[doc/model.md](doc/model.md)).

There is no synthesised logic, since the phase logic, the latch and the
non-overlapping clocks are transistor-level gates, so there is no OpenROAD
flow.

## Notes

- The phase noise figure is an estimate from `.noise` of cmp1 (at its trip
  point, held there by a 1 GOhm feedback path in the bench), the timing node
  with its resistor and the threshold node. Each voltage noise is divided by
  the ramp slope at vref, two independent crossings make a period, and
  L = 10 log10(f0^3 sigma_T^2 / df^2). It ignores the suppression that the
  loop gives below its bandwidth, so it is pessimistic there.
- The period equation takes R from a copy of the timing resistor held at
  0.4 vdd, and Ct from a copy of the core and cmp2 held with capa active, by
  small-signal runs at five levels from 0 to 0.4 vdd
  (`benches/timing_copy.inc`). The held equation adds twice cmp1's delay,
  measured on the same copy with a ramp at the nominal slope.
- CPU time. The osc bench runs 7.8 us of the whole oscillator with KLU, the
  0.5 ns maximum step and trtol=1, because longer steps lost toggles
  (`doc/failures.rst`). ngspice evaluates every MOS device at each Newton
  step, and the phase logic holds 192 of them (280 up to 4b1a81c). Side by
  side with 4b1a81c the osc bench takes 0.54 of its CPU time at tt and 0.48
  at fast_hot (`doc/simulation_cost.rst`).
- The 1 ms ramp of `make ramp_1ms` has not been run to its end. Its deck cut
  to 1 us and to 5 us (`benches/ramp_1ms/ramp_1ms.sp` with only the tran line
  changed, at tt, on a loaded machine) ran 11.6 simulated us per CPU minute
  while the supply is still near 0 V, and the osc bench at tt on d3abbf5 ran
  2.1 us per CPU minute with the clock running. The whole 1.0056 ms run
  therefore takes between 87 and 470 CPU minutes, and about 280 if the clock
  runs from about 0.9 V (0.5 ms) on.
- Block design benches live in `benches/blocks/` with their own
  configuration, `benches/blocks/blocks.toml`, and run with `make blocks`.
  They print figures that are read, not judged.
- Packages: numpy, pytest and matplotlib from PyPI, installed by `make
  packages`, which `make sim`, `make test` and `make datasheet` run first.
  The measurement code needs nothing beyond numpy, so scipy is not used.
