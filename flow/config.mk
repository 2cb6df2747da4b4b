# The calibration logic (trim search, logic/sar.sv) through the stock ORFS flow on ihp-sg13g2.
# flow/run.sh sets SAR_ROOT to the project's root; by hand, it is the folder above this file.
SAR_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
SAR_ROOT ?= $(abspath $(SAR_FLOW)/..)

export DESIGN_NAME     = sar
export DESIGN_NICKNAME = sar
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(SAR_ROOT)/logic/sar.sv
export SDC_FILE      = $(SAR_ROOT)/flow/constraint.sdc
# CTS drops SDC_FILE; the post-tree script finds the SDC under this name
export SAR_SDC       = $(SDC_FILE)
# yosys-abc's target, the SDC's period (1000 ns) in ps: the platform's parse can't read the SDC
export ABC_CLOCK_PERIOD_IN_PS = 1000000

# Repair at both corners of the kit (the platform's SLOW_LIB_FILES and FAST_LIB_FILES)
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100

# Under 100 cells (1,800 um2 placed, 19 %) in a 100 um core, the least that the stock power ring fits, 20 um inside the die
export DIE_AREA      = 0 0 140 140
export CORE_AREA     = 20 20 120 120
export PLACE_DENSITY = 0.6

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Port budgets follow the tree: no repair inside CTS, but after the SDC is read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(SAR_ROOT)/flow/post_cts.tcl

# Tracks on the cells' grid, and the global router's layer adjustment to match
export MAKE_TRACKS   = $(SAR_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(SAR_ROOT)/flow/fastroute.tcl

# Fill cells only: the decap cells break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
