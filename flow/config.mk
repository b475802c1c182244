#------------------------------------------------------------------------------
# config.mk  robrail sequencer through the stock ORFS flow
#------------------------------------------------------------------------------
# FLOW_DIR is the work folder that flow/flow.py fills with these sources.
export DESIGN_NAME        = robrail_seq
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(FLOW_DIR)/robrail_seq.sv
export SDC_FILE           = $(FLOW_DIR)/robrail_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# floorplan
export CORE_UTILIZATION   = 35
export PLACE_DENSITY      = 0.60

# both Liberty corners repaired, not the typical one alone
export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Liberty fanout of 8 binds the clock tree
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# tracks on the cells' grid
export MAKE_TRACKS        = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL      = $(FLOW_DIR)/fastroute.tcl

# no decaps among the fillers
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
