PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM_OUT := build/sim

.PHONY: sim test pytest layout signoff long clean

sim:
	$(SIGNOFF) sim signoff/appvane.toml load_30ma --corner tt --out $(SIM_OUT)
	$(PYTHON) -m measure.plot $(SIM_OUT)/spec/load_30ma doc/load_30ma_tt.png

test: pytest layout signoff
	@echo "open items (signoff/pending):"
	@cat signoff/pending

pytest:
	$(PYTHON) -m pytest -q tests

# Power-stage core: GDS from the kit's PCells, then the merged extraction that the converter simulates
layout:
	klayout -zz -r layout/power_core.py
	klayout -zz -r layout/extract.py

signoff:
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

# Converter runs that CI holds at tt only, at every corner
LONG_BENCHES := loop_gain_5ma startup_en ccm_100ma
LONG_CORNERS := tt ss_cold ss_hot ff_hot

long:
	@for bench in $(LONG_BENCHES); do for corner in $(LONG_CORNERS); do \
		$(SIGNOFF) sim benches/long.toml $$bench --corner $$corner --out build/long_$${bench}_$${corner}; done; done

clean:
	rm -rf build
