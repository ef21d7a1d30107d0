SIGNOFF ?= signoff
CONFIG := signoff/docara.toml
STAGE_BENCHES := transfer step accuracy loop vref_loop startup clocks noise
BLOCK_BENCHES := ota pmos_lvt vref
CORNERS := tt ss_hot ss_cold ff_cold

.PHONY: typical blocks test bench-tests signoff caps

# the whole stage at tt on the schematic, no mismatch
typical:
	@for bench in $(STAGE_BENCHES); do \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner tt --samples 0 || exit 1; \
	done

# the block benches, which no row runs, at every corner
blocks:
	@for bench in $(BLOCK_BENCHES); do for corner in $(CORNERS); do \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner $$corner --samples 0 || exit 1; \
	done; done

test: bench-tests signoff

bench-tests:
	python3 -m pytest -q tests

signoff:
	$(SIGNOFF) run $(CONFIG)

caps:
	python3 spice/gen_caps.py
