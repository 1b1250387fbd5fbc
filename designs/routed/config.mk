export DESIGN_NAME     = long_nets
export DESIGN_NICKNAME = routed
export PLATFORM        = sky130hd

# The netlist is structural, so synthesis is skipped and the cells stay as written.
export SYNTH_NETLIST_FILES = $(DESIGN_DIR)/long_nets.v
export VERILOG_FILES       = $(DESIGN_DIR)/long_nets.v
export SDC_FILE            = $(DESIGN_DIR)/long_nets.sdc

# FLOORPLAN
export DIE_AREA  = 0 0 440 440
export CORE_AREA = 10 10 430 430

# KEEPING THE LONG NETS
# dont_touch covers the floorplan and placement repairs, which have no switch of
# their own. The later repairs and the antenna diodes are switched off.
export PRE_FLOORPLAN_TCL             = $(DESIGN_DIR)/dont_touch.tcl
export PRE_GLOBAL_PLACE_SKIP_IO_TCL  = $(DESIGN_DIR)/anchors.tcl
export PRE_PDN_TCL                   = $(DESIGN_DIR)/release_cells.tcl
export POST_PDN_TCL                  = $(DESIGN_DIR)/keep_cells.tcl
export PRE_CTS_TCL                   = $(DESIGN_DIR)/release_cells.tcl
export POST_CTS_TCL                  = $(DESIGN_DIR)/keep_cells.tcl
export GPL_TIMING_DRIVEN             = 0
export DONT_BUFFER_PORTS             = 1
export SKIP_CTS_REPAIR_TIMING        = 1
export SKIP_INCREMENTAL_REPAIR       = 1
export SKIP_ANTENNA_REPAIR           = 1
export SKIP_ANTENNA_REPAIR_POST_DRT  = 1
