#------------------------------------------------------------------------------
# config.mk  -  ORFS settings of the sinc3 decimator
#------------------------------------------------------------------------------
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))

#---- design --------------------------------------------------------------------
export DESIGN_NAME        = sinc3_dec
export DESIGN_NICKNAME    = sinc3_dec
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(FLOW_DIR)/../rtl/sinc3_dec.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

#---- corners -------------------------------------------------------------------
# Repair against both libraries at once. With the typical library alone the
# flow leaves hold at the fast corner unrepaired.
export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

#---- Liberty -------------------------------------------------------------------
# The platform carries an older copy of the cell Liberty (revision 0.1.3), so
# every library, synthesis included, is read from the installed kit (0.1.4).
# Both have the same cells, pins and units, but their footprint names differ,
# so none may be mixed in from the platform. The LEF, GDS and extraction rules
# stay the platform's. Its cell LEF differs from the kit's only in the bus bit
# characters, and its GDS is the same file.
KIT_LIB_DIR               = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export SLOW_LIB_FILES     = $(KIT_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(KIT_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES      = $(KIT_LIB_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES          = $(TYP_LIB_FILES)

#---- floorplan -----------------------------------------------------------------
export DIE_AREA           = 0 0 250 250
export CORE_AREA          = 30 30 220 220
export PLACE_DENSITY      = 0.60

#---- clock tree ----------------------------------------------------------------
# The Liberty fanout limit of 8 also binds the tree, so leaves are kept to
# clusters of 8 and the root is buffered every 100 um.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

#---- routing -------------------------------------------------------------------
# The platform's tracks miss the cell grid, so they are laid again on the
# 0.48 um site pitch and the 0.42 um pin rows.
export MAKE_TRACKS        = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL      = $(FLOW_DIR)/fastroute.tcl
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

#---- run -----------------------------------------------------------------------
export NUM_CORES          = 2
