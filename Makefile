SIGNOFF ?= signoff
VENV := build/venv
PYTHON := $(VENV)/bin/python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM_OUT := build/sim
CORE := build/layout/power_core.spice

.PHONY: sim test pytest layout venv signoff long crossings sweep transients datasheet clean

sim: $(CORE) $(PYTHON)
	$(SIGNOFF) sim benches/long.toml load_30ma --corner tt --out $(SIM_OUT)
	$(PYTHON) -m measure.plot $(SIM_OUT)/spec/load_30ma doc/load_30ma_tt.png

test: pytest layout signoff
	@echo "open items (signoff/pending):"
	@cat signoff/pending

pytest: $(PYTHON)
	$(PYTHON) -m pytest -q tests

# PYTHON PACKAGES
# The benches' post steps call this interpreter, so the system python needs none of them.
venv: $(PYTHON)

$(PYTHON):
	/usr/bin/python3 -m venv $(VENV)
	PIP_DISABLE_PIP_VERSION_CHECK=1 $(VENV)/bin/pip install -q numpy scipy matplotlib pytest

# Power-stage core: GDS from the kit's PCells, then the merged extraction that the converter simulates.
# TM2.bR is checked here because the sign-off's drc does not report it (signoff/pending, tm2_wide_space).
layout: $(CORE)
	klayout -b -r layout/tm2_wide_space.drc -rd input=build/layout/power_core.gds

$(CORE): layout/power_core.py layout/extract.py
	klayout -zz -r layout/power_core.py
	klayout -zz -r layout/extract.py

signoff: $(CORE) $(PYTHON)
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

# Converter runs that CI holds at fewer corners, at every corner
LONG_BENCHES := loop_gain_5ma startup_en ccm_100ma
LONG_CORNERS := tt ss_cold ss_hot ff_hot

long: $(CORE) $(PYTHON)
	@for bench in $(LONG_BENCHES); do for corner in $(LONG_CORNERS); do \
		$(SIGNOFF) sim benches/long.toml $$bench --corner $$corner --out build/long_$${bench}_$${corner}; done; done

# One bench a block at the crossings of the specification ranges, outside CI
CROSS_BENCHES := bias_startup pwm_logic zcd_trip peak_delay vco_peak
CROSS_CORNERS := x_ss_cold_bcs x_ff_hot_22 x_ff_hot_wcs x_ss_hot_33 x_tt_cold_33

crossings: $(CORE) $(PYTHON)
	@for bench in $(CROSS_BENCHES); do for corner in $(CROSS_CORNERS); do \
		$(SIGNOFF) sim benches/crossings.toml $$bench --corner $$corner --out build/crossings/$${bench}_$${corner}; done; done

# Records on the model, characterised at each corner, from 0.1 to 100 mA and over 1 ms transients
MODEL_CORNERS := tt ss_cold ss_hot ff_hot
MODEL_OUT := build/model

sweep transients: $(CORE) $(PYTHON)
	@mkdir -p $(MODEL_OUT)
	@for corner in $(MODEL_CORNERS); do \
		$(SIGNOFF) sim benches/model.toml $@ --corner $$corner --out build/model_runs/$@_$$corner || exit 1; \
		cp build/model_runs/$@_$$corner/spec/$@/$$corner/*.csv $(MODEL_OUT)/ || exit 1; done
	awk 'FNR > 1 || NR == 1' $(MODEL_OUT)/$@_summary_*.csv > $(MODEL_OUT)/$@_summary.csv

# The datasheet from the last sign-off run in build/signoff and the model records in build/model
RUN_NAME ?= the sign-off run of make test in this tree

datasheet: $(PYTHON)
	$(PYTHON) doc/datasheet.py --signoff build/signoff/appvane --model $(MODEL_OUT) --run-name "$(RUN_NAME)"

clean:
	rm -rf build
