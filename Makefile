SIGNOFF ?= signoff
SIMFLAGS ?=
CONFIG := signoff/docara.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
STAGE_BENCHES := transfer step accuracy loop vref_loop startup clocks noise sine
BLOCK_BENCHES := ota pmos_lvt vref
CORNERS := tt ss_hot ss_cold ff_cold
MODEL_BENCHES := docara_tb docara_reset_tb

PYTHON_EXE ?= python3

.PHONY: typical blocks gains sine sweep test bench-tests model-test signoff caps gds layout-check layout-png signoff-core plots \
	logic flow ctrl-spice ctrl

# the whole stage at tt with the extracted core, no mismatch
typical: gds
	@for bench in $(STAGE_BENCHES); do \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner tt --samples 0 || exit 1; \
	done

# the whole-stage benches that the gain changes, at gains two and eight, tt and ss_hot
GAIN_BENCHES := transfer step accuracy loop
GAIN_CORNERS := tt ss_hot
# A missed row does not stop the sweep, but the target fails at its end.
gains: gds
	@status=0; for bench in $(GAIN_BENCHES); do for corner in $(GAIN_CORNERS); do for gain in 2 8; do \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner $$corner --samples 0 --at gain=$$gain $(SIMFLAGS) \
	    --out build/sim/$$bench-$$corner-$$gain || status=1; \
	done; done; done; exit $$status

# the sine bench at every corner and gain, two runs at a time, one folder each
sine: gds
	@for corner in $(CORNERS); do for gain in 2 4 8; do echo $$corner $$gain; done; done | \
	  xargs -P 2 -n 2 sh -c '$(SIGNOFF) sim $(CONFIG) sine --corner $$0 --samples 0 --at gain=$$1 $(SIMFLAGS) \
	    --out build/sim/sine-$$0-$$1 > build/sim/sine-$$0-$$1.log 2>&1; status=$$?; \
	    grep "^sine" build/sim/sine-$$0-$$1.log; exit $$status'

# The full mismatch sweep: the accuracy bench on 20 samples at every corner and gain,
# one corner and gain at a time on two cores. A missed row does not stop the sweep.
sweep: gds
	@mkdir -p build/sweep; status=0; for corner in $(CORNERS); do for gain in 2 4 8; do \
	  $(SIGNOFF) sim $(CONFIG) accuracy --corner $$corner --samples 20 --at gain=$$gain -j 2 $(SIMFLAGS) \
	    --out build/sweep/accuracy-$$corner-$$gain > build/sweep/accuracy-$$corner-$$gain.log 2>&1 || status=1; \
	  grep "mismatch\|^row" build/sweep/accuracy-$$corner-$$gain.log; \
	done; done; exit $$status

# the block benches, which no row runs, at every corner (schematic OTA)
blocks:
	@for bench in $(BLOCK_BENCHES); do for corner in $(CORNERS); do \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner $$corner --samples 0 || exit 1; \
	done; done

test: bench-tests layout-check signoff

bench-tests:
	python3 -m pytest -q tests

# the real-number model's testbenches under Icarus Verilog
model-test:
	@mkdir -p build/model
	@for bench in $(MODEL_BENCHES); do \
	  iverilog -g2012 -o build/model/$$bench.vvp model/$$bench.sv model/docara.sv || exit 1; \
	  vvp -n build/model/$$bench.vvp || exit 1; \
	done

# every configuration in signoff/, each ending on its own verdict line
signoff: gds
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

caps:
	python3 spice/gen_caps.py

# the drawn core, written to build/gds (never committed)
gds:
	$(PYTHON_EXE) layout/docara_core.py

# licon.15, npc 0.1 um around every poly contact: the kit's KLayout deck has no such rule, and Magic
# ignores the drawn npc and makes its own, so signoff's DRC does not check it on this layout
layout-check: gds
	$(PYTHON_EXE) layout/npc_check.py build/gds/docara_core.gds

# DRC, LVS, extraction and the phase-margin row of the drawn core
signoff-core: gds
	$(SIGNOFF) run signoff/docara_core.toml

# the layout picture in doc/
layout-png: gds
	$(PYTHON_EXE) layout/plot_layout.py build/gds/docara_core.gds doc/docara_core_layout.png

# the datasheet plots in doc/, from the transfer, step and loop benches at tt
plots: gds
	@$(PYTHON_EXE) -c "import matplotlib" 2>/dev/null || $(PYTHON_EXE) -m pip install --quiet matplotlib
	SIGNOFF=$(SIGNOFF) $(PYTHON_EXE) doc/plot_datasheet.py

# select logic: testbench and reset test in Icarus, then the stock OpenROAD flow
logic:
	python3 benches/logic.py

flow:
	python3 benches/flow.py

# the gate netlist in spice/, synthesised from the RTL
ctrl-spice:
	python3 rtl/gen_spice.py

# the gate netlist at transistor level, at tt and the two cold corners
ctrl:
	@for corner in tt ss_cold ff_cold; do \
	  $(SIGNOFF) sim $(CONFIG) ctrl --corner $$corner --samples 0 --out build/sim/ctrl_$$corner || exit 1; \
	done
