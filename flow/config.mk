# ==============================================================================
# config.mk                            ORFS design of the mode decoder
# ==============================================================================

PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)

export DESIGN_NAME     = sapdet_mode
export DESIGN_NICKNAME = sapdet_mode
export PLATFORM        = ihp-sg13g2

# ------------------------------------------------------------------------------
# Sources
# ------------------------------------------------------------------------------

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/sapdet_mode.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PROJECT_ROOT)/flow/constraint.sdc

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

# The kit's own Liberty is used at every corner, the revision that the
# mapping in rtl/sapdet_mode.tcl reads, not the older copy in the platform.
$(if $(PDK_ROOT),,$(error PDK_ROOT must point to the kit))
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib

export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

# The core is as small as the platform's grid allows. Its TopMetal1 and
# TopMetal2 straps need 53.6 um of core width and height (offset 13.6 um,
# then a pair 37.8 um apart), and the rings take the 17.5 um margin.
export DIE_AREA      = 0 0 94 94
export CORE_AREA     = 17.5 17.5 76.5 76.5
export PLACE_DENSITY = 0.6

# The platform's tracks miss the cell grid, so they are redrawn on the site
# pitch, and global routing is given a layer adjustment to match.
export MAKE_TRACKS   = $(PROJECT_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# ------------------------------------------------------------------------------
# Route and finish
# ------------------------------------------------------------------------------

# Decap cells inserted as fill after detailed routing are not clean on this
# kit, so the rows are filled with filler cells alone.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
