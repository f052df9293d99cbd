PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM_OUT := build/sim

.PHONY: sim test pytest signoff clean

sim:
	$(SIGNOFF) sim signoff/appvane.toml load_30ma --corner tt --out $(SIM_OUT)
	$(PYTHON) -m measure.plot $(SIM_OUT)/spec/load_30ma doc/load_30ma_tt.png

test: pytest signoff
	@echo "open items (signoff/pending):"
	@cat signoff/pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

clean:
	rm -rf build
