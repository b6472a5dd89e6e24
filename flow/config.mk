# ORFS design configuration of one logic block (FLOW_DESIGN) on sky130hd

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

FLOW_DESIGN ?= pixel_register
export DESIGN_NAME = $(FLOW_DESIGN)
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/$(FLOW_DESIGN).sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# ORFS reads the period from the SDC in the SDC's unit (ns here) and ABC wants ps.
export ABC_CLOCK_PERIOD_IN_PS = 20000
export ABC_AREA = 1

# Slow and fast corners bracket 1.7 to 1.9 V and 0 to 70 C
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan, and a power grid that fits a block a few rows high
export PDN_TCL = $(FLOW_DIR)/pdn.tcl
export IO_CONSTRAINTS = $(FLOW_DIR)/pins.tcl
export CORE_UTILIZATION = 40
# The pixel's register is long and low, to fit beside the LNA's op-amp rows
ifeq ($(FLOW_DESIGN),pixel_register)
export CORE_ASPECT_RATIO = 0.3
else
export CORE_ASPECT_RATIO = 1
endif
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.65

# Timing repair
# Magic's full rules mark licon.8a twice in every clkdlybuf4s15, at a 0.01 um poly jog beside its input
# contact, and the pixel's own DRC runs Magic over the register
export DONT_USE_CELLS += sky130_fd_sc_hd__clkdlybuf4s15_1 sky130_fd_sc_hd__clkdlybuf4s15_2
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# Clock tree of clkbuf_4 only. The default clkbuf_16 nearly doubles the tree's power at 500 kHz.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_4

# The tree's own repair is skipped, and post_cts.tcl repairs against the port budgets that
# the SDC sets from the built tree. ORFS unsets SDC_FILE before CTS, so the path goes under
# a name of our own.
export SKIP_CTS_REPAIR_TIMING = 1
export PIXEL_CONFIG_SDC = $(SDC_FILE)
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# conb_1 beside some cells breaks npc.2, so every legalisation pads it
export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)/padding.tcl
export PRE_CTS_TCL = $(FLOW_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/padding.tcl

# Worst slack of each corner after routing, for flow/slack.py
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
