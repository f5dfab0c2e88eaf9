# tmctl through the stock sky130hd flow
# flow/run.sh passes this file as DESIGN_CONFIG; paths count from this file's folder.

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = tmctl
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/tmctl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/tmctl.sdc
# abc takes ps; the SDC's period is in ns
export ABC_CLOCK_PERIOD_IN_PS = 100000

# timing at both ends: the slowest and the fastest of the kit's Liberty near 1.62 to 1.98 V, -40 to 85 C
# (ss at 1.60 V is slower cold than hot; no Liberty is made at 1.98 V, ff at 1.95 V is the nearest)
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
# hold repaired to 0.1 ns above zero, so that the extracted design keeps a positive slack
export HOLD_SLACK_MARGIN = 0.1

# a few dozen cells: a small core, modest utilisation
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.5
