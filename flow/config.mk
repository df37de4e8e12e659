# ORFS design configuration for the sequencer on sky130hd; flow/flow.tcl runs it
PROJECT_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = wadi_seq
export PLATFORM = sky130hd

# Design
export VERILOG_FILES = $(PROJECT_DIR)/rtl/wadi_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_DIR)/flow/constraint.sdc

# ABC takes its period in ps, and ORFS would otherwise look for it in the SDC, which is in ns.
export ABC_CLOCK_PERIOD_IN_PS = 10000

# Corners
# Slow is ss at -40 C, which this library makes slower than ss at 100 C (a flop's clock to output
# takes 0.70 ns against 0.65 ns). Fast is ff at -40 C and 1.95 V, the kit's highest supply, a little
# below the macro's 1.98 V.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export CORE_UTILIZATION = 55
export PLACE_DENSITY = 0.70
export CORE_MARGIN = 2

# Timing repair
# The 100 ps of hold margin covers the step from the placement estimate to extracted parasitics.
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# The port delays count from the clock tree's mean arrival, so timing is repaired only after the
# tree is built and the SDC is read again (the hook comes from flow/flow.tcl).
export SKIP_CTS_REPAIR_TIMING = 1
