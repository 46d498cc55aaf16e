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

# magic, which draws the blocks and which signoff runs for extraction, crashes when HOME is unset
export HOME := $(or $(HOME),$(CURDIR)/build)

.PHONY: venv layout layout-plots lane lane-short lane-margin lane-long lane-short-record test pytest signoff plots channel-plot sweep sweep-ss sweep-tt sweep-ff ckb-study training-trace flow logic-layout pending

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

# every configuration runs even after one fails, and each one's verdict is repeated at the end
signoff: venv layout
	@mkdir -p build; rm -f build/signoff-verdicts.txt; failed=0; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "signoff run $$config"; \
	  { signoff run $$config; echo $$? >build/signoff-$$name.status; } 2>&1 | tee build/signoff-$$name.log; \
	  status=$$(cat build/signoff-$$name.status); \
	  echo "$$config: exit $$status, $$(tail -n 1 build/signoff-$$name.log)" >>build/signoff-verdicts.txt; \
	  test "$$status" = 0 || failed=1; \
	done; \
	echo "signoff verdicts:"; cat build/signoff-verdicts.txt; \
	test $$failed = 0

channel-plot: venv
	$(PYTHON) doc/plots/channel_loss.py

# not in CI: about 800 CPU seconds a slice, on the nominal slice and on its pulse through a 520 ps pole
sweep: venv
	$(PYTHON) model/sweep.py --out doc/plots/jtol_nominal
	$(PYTHON) model/sweep.py --pole-ps 520 --out doc/plots/jtol_pole

# not in CI: the blocks bench at the corner writes the slice, which is kept in build/model because the
# next blocks run empties the bench's folder; the sweeps run even when a row was missed
sweep-ss sweep-tt sweep-ff: sweep-%: venv layout
	rm -f build/signoff/slice.sim.blocks/spec/blocks/$*/slice_long.json
	status=0; signoff sim signoff/slice.toml blocks --corner $* || status=$$?; \
	slice=build/signoff/slice.sim.blocks/spec/blocks/$*/slice_long.json; \
	test -s $$slice || { echo "sweep-$*: $$slice was not written"; exit 1; }; \
	mkdir -p build/model && cp $$slice build/model/slice_$*_long.json && \
	$(PYTHON) model/sweep.py --params build/model/slice_$*_long.json --out doc/plots/jtol_$* && exit $$status

# not in CI: tolerances at tt, ss and ff with and without a second early/late pair on ckb, about
# 230 CPU seconds, on the slices that sweep-C keeps in build/model and the lane's power split at tt
CKB_SLICES ?= build/model/slice_tt_long.json build/model/slice_ss_long.json build/model/slice_ff_long.json
CKB_SOURCES ?= $(CKB_SLICES)
CKB_LANE ?= build/signoff/slice/spec/lane/tt/command.log
CKB_LANE_SOURCE ?= $(CKB_LANE)
ckb-study: venv
	$(PYTHON) model/ckb_study.py --slices $(CKB_SLICES) --sources $(CKB_SOURCES) --lane $(CKB_LANE) \
	  --lane-source "$(CKB_LANE_SOURCE)" --out doc/plots/ckb_study

# the logic bench's drift cases with their trace, about 40 CPU seconds
training-trace: venv
	$(PYTHON) doc/plots/training_trace.py --case drift_up
	$(PYTHON) doc/plots/training_trace.py --case drift_down

# not in CI: five long-channel lanes at tt one after another, about 85 CPU minutes
lane-margin: venv layout
	$(PYTHON) doc/plots/lane_runs.py margin

# not in CI: one long-channel lane of 1,091 bits at tt, about 50 CPU minutes
lane-long: venv layout
	$(PYTHON) doc/plots/lane_runs.py long

# not in CI: about 17 CPU minutes
lane-short-record: venv layout
	$(PYTHON) doc/plots/lane_runs.py short

# klayout's python draws each built layout with the kit's layer colours
layout-plots: layout
	@for gds in $(LAYOUTS); do \
	  name=$$(basename $$gds .gds); \
	  $(PYTHON_EXE) doc/plots/layout.py $$gds doc/plots/layout_$$name.png || exit 1; \
	done

# the logic through the stock OpenROAD flow into build/flow, about 35 minutes on 4 cores
flow:
	bash flow/run.sh build/flow

# the flow's own picture of the routed logic, scaled down
logic-layout: venv
	test -s build/flow/results/sky130hd/capture/base/6_final.odb || $(MAKE) flow
	$(PYTHON) doc/plots/logic_layout.py build/flow doc/plots/layout_logic.png

plots: lane channel-plot layout-plots training-trace

pending:
	@cat signoff/pending
