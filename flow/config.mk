FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
PDK_ROOT ?= /opt/pdk
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = capture_top
export DESIGN_NICKNAME = capture
export PLATFORM = sky130hd

export VERILOG_FILES = $(sort $(wildcard $(PROJECT_DIR)/rtl/*.sv))
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_CLOCK_PERIOD_IN_PS = 5000

# The half-adder map builds the counters' increments as ripple chains, which the slow
# corner can't pass in one rclk period, so abc maps them with the rest of the logic.
export ADDER_MAP_FILE :=

# corners
# The slice's slow corner is ss at 1.71 V and 100 C. ss_100C_1v60 is the nearest view that
# covers it (same temperature, lower supply). Its fast corner is ff at 1.89 V and 0 C, which
# ff_n40C_1v95 covers (higher supply, colder, so the fastest view for hold).
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.50

# repair
export HOLD_SLACK_MARGIN = 0.15
export SETUP_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100

# detailed routing seed
export OR_SEED = 1
