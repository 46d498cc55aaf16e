VENV := build/venv
BASE_PYTHON := $(shell command -v python3)
PYTHON ?= $(CURDIR)/$(VENV)/bin/python
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
LANE_DIR := build/signoff/slice.sim.lane/spec/lane/tt
LANE_WAVES := $(LANE_DIR)/lane_long.txt
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))
PYTHON_EXE ?= /opt/eda/bin/python3

# benches run by signoff call python3 from PATH
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: venv layout layout-plots lane lane-short test pytest signoff plots channel-plot sweep pending

venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	test -x $(VENV)/bin/python || $(BASE_PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# each script in layout/ draws one block and writes build/layout/NAME.gds
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >build/layout/$*.log 2>&1 \
	  || { tail -20 build/layout/$*.log; exit 1; }
	@test -s $@ || { tail -20 build/layout/$*.log; echo "layout: $@ was not written"; exit 1; }

# A missing row makes signoff sim exit 1 while the lane ran, so the plot is drawn
# whenever the lane wrote its waveform, and signoff's status is returned after it.
lane: venv layout
	rm -f $(LANE_WAVES)
	status=0; signoff sim signoff/slice.toml lane --corner tt || status=$$?; \
	test -s $(LANE_WAVES) || { echo "lane: $(LANE_WAVES) was not written"; exit 1; }; \
	$(PYTHON) doc/plots/eye.py $(LANE_DIR) doc/plots/eye_tt.png && exit $$status

lane-short: venv layout
	signoff sim signoff/slice.toml lane_short --corner tt

test: pytest signoff

pytest: venv
	$(PYTHON) -m pytest -q tests

signoff: venv layout
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

channel-plot: venv
	$(PYTHON) doc/plots/channel_loss.py

# not in CI: about 300 CPU seconds; PARAMS names a slice that the blocks bench wrote
sweep: venv
	$(PYTHON) model/sweep.py $(if $(PARAMS),--params $(PARAMS))

# klayout's python draws each built layout with the kit's layer colours
layout-plots: layout
	@for gds in $(LAYOUTS); do \
	  name=$$(basename $$gds .gds); \
	  $(PYTHON_EXE) doc/plots/layout.py $$gds doc/plots/layout_$$name.png || exit 1; \
	done

plots: lane channel-plot layout-plots

pending:
	@cat signoff/pending
