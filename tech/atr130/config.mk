# ---------------------------------------------------------------------------
# config.mk -- ORFS platform atr130, Atrail rows on sky130
# ---------------------------------------------------------------------------
export PROCESS = 130

# technology, cells and layer map
export TECH_LEF      = $(PLATFORM_DIR)/lef/atr130.tlef
export SC_LEF        = $(PLATFORM_DIR)/lef/atr130_merged.lef
export LIB_FILES     = $(PLATFORM_DIR)/lib/atr__tt_025C_1v80.lib $(ADDITIONAL_LIBS)
export GDS_FILES     = $(wildcard $(PLATFORM_DIR)/gds/*.gds) $(ADDITIONAL_GDS)
export GDS_LAYER_MAP = $(PLATFORM_DIR)/sky130A.map

# cells by role
export TAP_CELL_NAME          = atr_tap_1
export TIEHI_CELL_AND_PORT    = atr_conb_1 HI
export TIELO_CELL_AND_PORT    = atr_conb_1 LO
export MIN_BUF_CELL_AND_PORTS = atr_clkbuf_4 A X
export ABC_DRIVER_CELL        = atr_clkbuf_4
export CTS_BUF_LIST          ?= atr_clkbuf_4
export FILL_CELLS            ?= atr_fill_1
export DONT_USE_CELLS        +=
export ABC_LOAD_IN_FF         = 5

# floorplan
export PLACE_SITE   = atr_core
export IO_PLACER_H ?= met3
export IO_PLACER_V ?= met2
export MAKE_TRACKS  = $(PLATFORM_DIR)/make_tracks.tcl
export PDN_TCL     ?= $(PLATFORM_DIR)/pdn.tcl
export TAPCELL_TCL ?= $(PLATFORM_DIR)/tapcell.tcl
export PLACE_DENSITY ?= 0.50

# steps that look for a buffer
export PRE_RESIZE_TCL ?= $(PLATFORM_DIR)/buffers.tcl
export PRE_CTS_TCL    ?= $(PLATFORM_DIR)/buffers.tcl

# route
export MIN_ROUTING_LAYER     = met1
export MIN_CLK_ROUTING_LAYER = met3
export MAX_ROUTING_LAYER     = met5
export ROUTING_LAYER_ADJUSTMENT ?= 0.2

# extraction and views
export SET_RC_TCL        = $(PLATFORM_DIR)/setRC.tcl
export RCX_RULES         = $(PLATFORM_DIR)/rcx_patterns.rules
export KLAYOUT_TECH_FILE = $(PLATFORM_DIR)/sky130hs.lyt

# supplies
export PWR_NETS_VOLTAGES ?= VPWR 1.8
export GND_NETS_VOLTAGES ?= VGND 0.0
export IR_DROP_LAYER     ?= met1
