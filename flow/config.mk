# iselda_cal through the stock OpenROAD-flow-scripts flow (platform ihp-sg13g2).
# Run from the project's root as `make flow`, which calls $(FLOW_HOME)'s Makefile with this file as
# DESIGN_CONFIG, WORK_HOME=build/flow, NUM_CORES=2 and ISELDA_ROOT set to the project's root.

export DESIGN_NAME     = iselda_cal
export DESIGN_NICKNAME = iselda_cal
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(ISELDA_ROOT)/rtl/iselda_cal.sv
# SystemVerilog through yosys' built-in read_slang
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(ISELDA_ROOT)/flow/iselda_cal.sdc
# ORFS unsets SDC_FILE after synthesis: the post-tree hook reads the SDC again under this name
export ISELDA_SDC         = $(ISELDA_ROOT)/flow/iselda_cal.sdc

# The kit's own Liberty, slow (1.08 V, 125 C) and fast (1.32 V, -40 C): the stock flow repairs one corner
# unless both are given. Synthesis maps on the slow view.
STDCELL_LIB     = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES      = $(SLOW_LIB_FILES)

# Floorplan: a few dozen cells; a low utilisation leaves room for the 26 pins and the ring's 17.5 um margin.
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# Tracks on the cells' grid (site 0.48 um wide, rows 9 x 0.42 um high) on Metal1..Metal5; global routing
# with 30 % of each layer's capacity held back.
export MAKE_TRACKS   = $(ISELDA_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(ISELDA_ROOT)/flow/fastroute.tcl

# Clock tree: the Liberty's fanout limit of 8 binds the tree too, so leaves of 8 sinks at most and a root
# buffered every 100 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing repair after the tree: the stock step would repair with port budgets taken before the tree. It is
# skipped, and the hook sets the tree as built, reads the SDC again, repairs and legalises.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(ISELDA_ROOT)/flow/post_cts.tcl
# Hold repaired to 0.1 ns beyond zero, so that the 5 % early derate and the extracted wires keep it positive.
export HOLD_SLACK_MARGIN      = 0.1

# Fill without decap cells, placed before detailed routing so that the router's DRC sees them.
export FILL_CELLS          = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(ISELDA_ROOT)/flow/fill.tcl

# Pins: the analog macro's side east, the microcontroller's west (flow/pins.tcl).
export IO_CONSTRAINTS = $(ISELDA_ROOT)/flow/pins.tcl
