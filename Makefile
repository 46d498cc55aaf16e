PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
LANE_DIR := build/signoff/slice.sim.lane/spec/lane/tt

.PHONY: lane lane-short test pytest signoff plots channel-plot pending

lane:
	signoff sim signoff/slice.toml lane --corner tt
	$(PYTHON) doc/plots/eye.py $(LANE_DIR) doc/plots/eye_tt.png

lane-short:
	signoff sim signoff/slice.toml lane_short --corner tt

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

channel-plot:
	$(PYTHON) doc/plots/channel_loss.py

plots: lane channel-plot

pending:
	@cat signoff/pending
