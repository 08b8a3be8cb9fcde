PYTHON ?= python3
CONFIGS := signoff/cedro.toml signoff/cedro_core.toml
SIM_RUN := build/signoff/cedro.sim.osc/spec/osc/tt

.PHONY: sim test pytest signoff blocks clean

sim:
	signoff sim signoff/cedro.toml osc --corner tt
	$(PYTHON) -m cedro_meas.plot $(SIM_RUN)/osc.data doc/osc_tt.png

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Both configurations run whole and side by side. The verdicts are checked
# after the pending list is printed, so that a failed run still shows it.
signoff:
	@mkdir -p build
	@for config in $(CONFIGS); do \
	  signoff run $$config > build/$$(basename $$config .toml).log 2>&1 & \
	done; wait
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
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build

# Block design benches at tt, read by hand from their printed figures.
BLOCK_BENCHES := logic cmp cmpnoise window ramp bias_op currents dividers integrator
blocks:
	for bench in $(BLOCK_BENCHES); do signoff sim benches/blocks/blocks.toml $$bench --corner tt -j 1 || exit 1; done
