PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM_OUT := build/sim

.PHONY: sim test pytest layout signoff long crossings clean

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

# One bench a block at the crossings of the specification ranges, outside CI
CROSS_BENCHES := bias_startup pwm_logic zcd_trip peak_delay vco_peak
CROSS_CORNERS := x_ss_cold_bcs x_ff_hot_22 x_ff_hot_wcs x_ss_hot_33 x_tt_cold_33

crossings:
	@for bench in $(CROSS_BENCHES); do for corner in $(CROSS_CORNERS); do \
		$(SIGNOFF) sim benches/crossings.toml $$bench --corner $$corner --out build/crossings/$${bench}_$${corner}; done; done

clean:
	rm -rf build
