# ORFS design configuration of the library's routed block
export WEFT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
export PLATFORM = ihp-sg13g2
export PLATFORM_DIR = $(WEFT_ROOT)/flow/platform
export DESIGN_NAME = weft_block
export DESIGN_NICKNAME = weft_block

export SYNTH_NETLIST_FILES = $(WEFT_ROOT)/flow/weft_block.v
export VERILOG_FILES = $(WEFT_ROOT)/flow/weft_block.v
export SDC_FILE = $(WEFT_ROOT)/flow/weft_block.sdc

# Four rows of 360 sites, wide enough for weft_dff_dyn (316 sites) between the columns
# that its strap sites stand in for; the core origin is on the Metal2 grid and one row
# height up, which the floorplan requires and which is also on the Metal1 grid
export DIE_AREA = 0 0 192.0 45.36
export CORE_AREA = 9.6 7.56 182.4 37.8
export PLACE_DENSITY = 0.60

export OR_SEED = 1
export PRE_FLOORPLAN_TCL = $(WEFT_ROOT)/flow/dont_touch.tcl
export REMOVE_ABC_BUFFERS = 1
export DONT_BUFFER_PORTS = 1
export PRE_RESIZE_TCL = $(WEFT_ROOT)/flow/no_repair.tcl
export PRE_DETAIL_PLACE_TCL = $(WEFT_ROOT)/flow/no_mirroring.tcl
export PRE_CTS_TCL = $(WEFT_ROOT)/flow/no_cts.tcl
export GPL_TIMING_DRIVEN = 0
export POST_PDN_TCL = $(WEFT_ROOT)/flow/vbn_straps.tcl
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_LAST_GASP = 1
export SKIP_ANTENNA_REPAIR = 1
export DETAILED_ROUTE_END_ITERATION = 64
