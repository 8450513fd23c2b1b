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
export PRE_FLOORPLAN_TCL      = $(BLOCK_DIR)/keep.tcl
export PRE_CTS_TCL            = $(BLOCK_DIR)/cts_before.tcl
export POST_CTS_TCL           = $(BLOCK_DIR)/cts_after.tcl

# The flow's own CTS arguments, less dummy loads, which CTS otherwise takes
# from any cell (an atr_inv_1 hanging on a leaf net).
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -buf_list $(CTS_BUF_LIST) \
                  -dont_use_dummy_load
export SKIP_REPAIR_TIE_FANOUT = 1
export REMOVE_ABC_BUFFERS     = 1
export GPL_TIMING_DRIVEN      = 0
export DONT_BUFFER_PORTS      = 1
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_GATE_CLONING      = 1
export SKIP_PIN_SWAP          = 1
export SKIP_LAST_GASP         = 1

# no diode cell in the library
export SKIP_ANTENNA_REPAIR          = 1
export SKIP_ANTENNA_REPAIR_PRE_GRT  = 1
export SKIP_ANTENNA_REPAIR_POST_DRT = 1

export OR_SEED = 1
