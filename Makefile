PYTHON ?= python3
JOBS ?= $(shell nproc)
CONFIGS := signoff/cedro.toml signoff/cedro_core.toml
SIM := build/osc_tt

.PHONY: packages sim test pytest model_test signoff blocks crossings model_crossings mismatch clean layout layout_png supply_budget datasheet ramp_1ms temperature

# The Python packages that the measurement code, its tests and the plots import, from PyPI,
# installed only where one is missing. Where pip refuses to touch the system's Python, the
# second line asks it to anyway.
PACKAGES := numpy pytest matplotlib
packages:
	@$(PYTHON) -c "import numpy, pytest, matplotlib" 2>/dev/null \
	  || $(PYTHON) -m pip install -q --disable-pip-version-check $(PACKAGES) \
	  || $(PYTHON) -m pip install -q --disable-pip-version-check --break-system-packages $(PACKAGES)

# The oscillator bench at tt and its waveform plot. A run that misses a row still gives its
# waveform, so the plot is drawn before the exit status is passed on.
sim: packages layout
	signoff sim signoff/cedro.toml osc --corner tt --out $(SIM); status=$$?; \
	$(PYTHON) -m cedro_meas.plot $(SIM)/spec/osc/tt/osc.data $(SIM).png && exit $$status

test: packages pytest model_test signoff

pytest: packages
	$(PYTHON) -m pytest -q tests

# The real-number model's testbenches, cedro_tb in Icarus and Verilator on both cases and the reset test in Icarus
MODEL := build/model
MODEL_SOURCES := model/cedro.sv
MODEL_CASE := +run=tests/cases/model_tt.par
MODEL_SIDES := +run=tests/cases/model_tt_sides.par
VERILATOR_FLAGS := --binary --timing -Wno-ZERODLY -j 2
model_test:
	@mkdir -p $(MODEL)
	iverilog -g2012 -o $(MODEL)/cedro_tb.vvp $(MODEL_SOURCES) model/cedro_tb.sv
	vvp -n $(MODEL)/cedro_tb.vvp $(MODEL_CASE)
	vvp -n $(MODEL)/cedro_tb.vvp $(MODEL_SIDES)
	verilator $(VERILATOR_FLAGS) -Mdir $(MODEL)/cedro_tb --top-module cedro_tb $(MODEL_SOURCES) model/cedro_tb.sv > $(MODEL)/verilator.log 2>&1 \
	  || { tail -n 20 $(MODEL)/verilator.log; exit 1; }
	$(MODEL)/cedro_tb/Vcedro_tb $(MODEL_CASE)
	$(MODEL)/cedro_tb/Vcedro_tb $(MODEL_SIDES)
	iverilog -g2012 -o $(MODEL)/cedro_reset_tb.vvp $(MODEL_SOURCES) model/cedro_reset_tb.sv
	vvp -n $(MODEL)/cedro_reset_tb.vvp $(MODEL_CASE)

# Both configurations run whole and side by side, the core's on one core, where its 6.5 CPU
# minutes still end long before the oscillator's, and the oscillator's on all, so that few runs
# share a core: 14 copies of one deck on 8 cores took 103.6 CPU seconds each, against 84 with 8
# copies. The verdicts are checked after the pending list is printed, so that a failed run
# still shows it.
CORE_JOBS := 1
signoff: layout
	@mkdir -p build
	@/usr/bin/time -f "%e %U %S" -o build/cedro_core.time signoff run signoff/cedro_core.toml -j $(CORE_JOBS) \
	  > build/cedro_core.log 2>&1 & \
	/usr/bin/time -f "%e %U %S" -o build/cedro.time signoff run signoff/cedro.toml -j $(JOBS) \
	  > build/cedro.log 2>&1 & \
	wait
	@status=0; \
	for config in $(CONFIGS); do \
	  log=build/$$(basename $$config .toml).log; \
	  cat $$log; echo; \
	  verdict=$$(tail -n 1 $$log); \
	  case "$$verdict" in \
	    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; \
	    *) echo "$$config: $$verdict"; status=1 ;; \
	  esac; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; echo; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  awk -v name=$$name 'NF == 3 {printf "%s: %.1f minutes, %.1f CPU minutes\n", name, $$1/60, ($$2+$$3)/60}' build/$$name.time; \
	done; \
	cat build/*.time | awk 'NF == 3 {cpu += $$2 + $$3} END {printf "signoff runs: %.1f CPU minutes in total\n", cpu/60}'; \
	exit $$status

clean:
	rm -rf build

# The timing core's layout from the kit's device generators, and its picture for the README
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout:
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/cedro_core.tcl < /dev/null > build/layout.log 2>&1 \
	  || { tail -n 20 build/layout.log; exit 1; }
	@grep -i "error" build/layout.log && exit 1 || true

layout_png: layout
	klayout -zz -r layout/cedro_core_png.py -rd gds=build/layout/cedro_core.gds -rd png=doc/cedro_core_layout.png

# The whole oscillator from a 1 ms supply ramp at tt, outside CI, measured by the startup post
ramp_1ms: layout
	signoff sim benches/ramp_1ms/ramp_1ms.toml ramp_1ms --corner tt --out build/ramp_1ms

# Block design benches at tt, read by hand from their printed figures.
BLOCK_BENCHES := logic cmp cmpnoise window ramp bias_op currents dividers integrator chopcharge otacurrent
blocks:
	for bench in $(BLOCK_BENCHES); do signoff sim benches/blocks/blocks.toml $$bench --corner tt -j 1 || exit 1; done

# The osc bench at tt and 1.8 V at 0, 27 and 85 C, outside CI, for the datasheet
temperature: layout
	signoff sim benches/temperature/temperature.toml osc -j $(JOBS) --out build/temperature

# Block benches, the supply bench and the osc bench at the corner crossings, outside CI, and the
# logic bench again at both ends of the supply, where the supply bench's plateaus take the logic.
# The figures are recorded in doc/crossings.rst.
crossings:
	status=0; \
	signoff sim benches/crossings/crossings.toml logic cmp window ota bias supply osc -j $(JOBS) --out build/crossings || status=1; \
	signoff sim benches/crossings/crossings.toml logic --at vdd=1.62,1.98 -j $(JOBS) --out build/crossings_logic || status=1; \
	exit $$status

# The model bench at the corner crossings, outside CI, about 8 CPU minutes a crossing. The figures
# are recorded in doc/crossings.rst.
model_crossings: layout
	signoff sim benches/crossings/crossings.toml model -j $(JOBS) --out build/model_crossings

# The supply bench over 30 seeded mismatch draws at tt, outside CI.
mismatch:
	signoff sim signoff/cedro.toml supply --corner tt --samples 30 -j $(JOBS) --out build/mismatch

# The supply shift split into its terms at each corner and in the mismatch draw of the supply
# bench at tt that lies furthest from zero, outside CI (doc/supply_budget.rst). signoff numbers
# the draws from 1, so the probe runs every draw up to the chosen one. A supply bench run that
# misses its row still gives its figures, so its exit status is ignored.
# CORNER=NAME splits it at one corner of benches/probe/probe.toml instead (tt, slow_cold,
# fast_hot or a crossing), without mismatch, with the supply bench and the probe of that file,
# into build/budget/NAME.
BUDGET := build/budget
BUDGET_JOBS ?= 2
BUDGET_SUPPLIES := vdd=1.62,1.8,1.98
CORNER ?=
ifneq ($(CORNER),)
supply_budget:
	-signoff sim benches/probe/probe.toml supply --corner $(CORNER) --samples 0 -j $(BUDGET_JOBS) \
	  --out $(BUDGET)/$(CORNER)/supply
	signoff sim benches/probe/probe.toml supply_terms --corner $(CORNER) --samples 0 --at $(BUDGET_SUPPLIES) \
	  -j $(BUDGET_JOBS) --out $(BUDGET)/$(CORNER)/probe
	$(PYTHON) -m cedro_meas.terms report $(BUDGET)/$(CORNER)/probe $(BUDGET)/$(CORNER)/supply $(CORNER)
else
supply_budget:
	-signoff sim signoff/cedro.toml supply --corner tt --samples 8 -j $(BUDGET_JOBS) --out $(BUDGET)/supply_tt
	-signoff sim signoff/cedro.toml supply --corner fast_hot,slow_cold --samples 0 -j $(BUDGET_JOBS) --out $(BUDGET)/supply_corners
	signoff sim benches/probe/probe.toml supply_terms --corner tt,fast_hot,slow_cold --at $(BUDGET_SUPPLIES) \
	  -j $(BUDGET_JOBS) --out $(BUDGET)/probe
	sample=$$($(PYTHON) -m cedro_meas.terms worst $(BUDGET)/supply_tt tt) && \
	signoff sim benches/probe/probe.toml supply_terms --corner tt --samples $$(( sample < 2 ? 2 : sample )) \
	  --at $(BUDGET_SUPPLIES) -j $(BUDGET_JOBS) --out $(BUDGET)/probe_sample
	@status=0; \
	for corner in tt fast_hot slow_cold; do \
	  echo "$$corner:"; $(PYTHON) -m cedro_meas.terms report $(BUDGET) $(BUDGET) $$corner || status=1; echo; \
	done; \
	sample=$$($(PYTHON) -m cedro_meas.terms worst $(BUDGET)/supply_tt tt); \
	echo "tt, mismatch draw $$sample:"; $(PYTHON) -m cedro_meas.terms report $(BUDGET) $(BUDGET) tt $$sample || status=1; \
	exit $$status
endif

# The datasheet's tables and curves and the README's results table, from a whole sign-off run of
# signoff/cedro.toml, the crossings run and the temperature run. RUN, CROSSINGS_RUN and
# TEMPERATURE_RUN name the runs in both documents.
RUN ?= a sign-off run of signoff/cedro.toml
CROSSINGS_RUN ?= make crossings
TEMPERATURE_RUN ?= make temperature
datasheet: packages
	$(PYTHON) -m cedro_meas.datasheet build/signoff/cedro "$(RUN)" --crossings build/crossings \
	  --crossings-name "$(CROSSINGS_RUN)" --temperature build/temperature --temperature-name "$(TEMPERATURE_RUN)"
