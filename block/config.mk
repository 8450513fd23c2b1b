# ---------------------------------------------------------------------------
# config.mk -- ORFS configuration of the block atr_sbox
# ---------------------------------------------------------------------------
BLOCK_DIR     := $(abspath $(dir $(DESIGN_CONFIG)))
ATRAIL_ROOT   := $(abspath $(BLOCK_DIR)/..)

export DESIGN_NAME  = atr_sbox
export PLATFORM     = atr130
export PLATFORM_DIR = $(ATRAIL_ROOT)/build/atr130

# structural netlist, no synthesis; make block writes it from block/atr_sbox.v
export VERILOG_FILES       = $(ATRAIL_ROOT)/build/block/atr_sbox.v
export SYNTH_NETLIST_FILES = $(VERILOG_FILES)
export SDC_FILE            = $(BLOCK_DIR)/constraint.sdc

# core of 33.6 by 33.3 um, ten rows, on whole sites and rows
export DIE_AREA  = 0 0 43.2 46.62
export CORE_AREA = 4.8 6.66 38.4 39.96
export PLACE_DENSITY = 0.45

# signal nets as written
# keep.tcl marks every signal net dont_touch, which repair_design and the
# port buffers respect. The settings below switch off the steps that would
# still change the netlist: tie fanout repair, the floorplan's timing repair
# (REMOVE_ABC_BUFFERS runs remove_buffers in its place), the buffer removal
# of timing-driven placement, port buffers, and the setup and hold repair
# after CTS and global routing, whose hold buffers would land on one rail.
export PRE_FLOORPLAN_TCL       = $(BLOCK_DIR)/keep.tcl
export SKIP_REPAIR_TIE_FANOUT  = 1
export REMOVE_ABC_BUFFERS      = 1
export GPL_TIMING_DRIVEN       = 0
export DONT_BUFFER_PORTS       = 1
export SKIP_CTS_REPAIR_TIMING  = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_GATE_CLONING       = 1
export SKIP_PIN_SWAP           = 1
export SKIP_LAST_GASP          = 1

# clock tree
# The flow's own CTS arguments, less dummy loads, which CTS otherwise takes
# from any cell (an atr_inv_1 hanging on a leaf net).
export PRE_CTS_TCL  = $(BLOCK_DIR)/cts_before.tcl
export POST_CTS_TCL = $(BLOCK_DIR)/cts_after.tcl
export CTS_ARGS     = -sink_clustering_enable -repair_clock_nets -buf_list $(CTS_BUF_LIST) \
                      -dont_use_dummy_load

# no diode cell in the library
export SKIP_ANTENNA_REPAIR          = 1
export SKIP_ANTENNA_REPAIR_PRE_GRT  = 1
export SKIP_ANTENNA_REPAIR_POST_DRT = 1

# detailed route
export OR_SEED = 1
