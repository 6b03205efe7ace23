# ORFS platform for WEFT rows: the kit's technology LEF and RC data from the
# ihp-sg13g2 platform of $(FLOW_HOME), with our own cells, site, tracks, taps and PDN.
KIT_PLATFORM = $(FLOW_HOME)/platforms/ihp-sg13g2
WEFT_FLOW = $(WEFT_ROOT)/flow

export PROCESS = ihp-sg13g2

# views
export TECH_LEF = $(KIT_PLATFORM)/lef/sg13g2_tech.lef
export SC_LEF = $(WEFT_ROOT)/lef/weft.lef
export LIB_FILES = $(WEFT_ROOT)/lib/weft_tt.lib
export GDS_FILES = $(sort $(wildcard $(WEFT_ROOT)/build/gds/weft_*.gds))

# rows, tracks, taps and supplies
export PLACE_SITE = WeftSite
export MAKE_TRACKS = $(WEFT_FLOW)/tracks.tcl
export TAPCELL_TCL = $(WEFT_FLOW)/tapcell.tcl
export PDN_TCL = $(WEFT_FLOW)/pdn.tcl
export TAP_CELL_NAME = weft_tap
export FILL_CELLS = weft_fill_4 weft_fill_2 weft_fill_1

# The netlist is structural and the cells are MCML, which no tie cell,
# buffer insertion or footprint swap of the flow may touch
export SKIP_REPAIR_TIE_FANOUT = 1
export DONT_USE_CELLS = weft_buf_1 weft_buf_2 weft_bias weft_latch_ms weft_tap weft_fill_1 weft_fill_2 weft_fill_4
export MATCH_CELL_FOOTPRINT = 0

# routing
export MIN_ROUTING_LAYER = Metal2
export MAX_ROUTING_LAYER = Metal5
export IO_PLACER_V = Metal2
export IO_PLACER_H = Metal3

# the kit's parasitics and KLayout technology
export RCX_RULES = $(KIT_PLATFORM)/rcx_patterns.rules
export KLAYOUT_TECH_FILE = $(KIT_PLATFORM)/sg13g2.lyt
export PWR_NETS_VOLTAGES = VDD 1.2
export GND_NETS_VOLTAGES = VSS 0.0
export IR_DROP_LAYER = Metal1
