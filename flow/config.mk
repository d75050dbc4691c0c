# =============================================================================
# config.mk: tildar_ctrl in the stock ASAP7 flow
# =============================================================================

FLOW_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

ifeq ($(strip $(WORK_HOME)),)
  $(error WORK_HOME must name a folder outside the source tree)
endif

# -----------------------------------------------------------------------------
# Design
# -----------------------------------------------------------------------------
export PLATFORM           = asap7
export DESIGN_NAME        = tildar_ctrl
export DESIGN_NICKNAME    = tildar_ctrl
export VERILOG_FILES      = $(FLOW_ROOT)/rtl/tildar_pkg.sv \
                            $(filter-out %_cosim.sv,$(sort $(wildcard $(FLOW_ROOT)/rtl/tildar_ctrl*.sv)))
export SYNTH_HDL_FRONTEND = slang
export VERILOG_DEFINES    = -D TILDAR_ASAP7
export SDC_FILE           = $(FLOW_ROOT)/flow/constraint.sdc

# -----------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------
# Synthesis maps at the slow corner. Repair and the reports take both, with
# the kit's SS (0.63 V, 100 C) and FF (0.77 V, 25 C) Liberty.
export CORNER             = WC
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES     = $(BC_NLDM_LIB_FILES)

# -----------------------------------------------------------------------------
# Floorplan, placement and repair
# -----------------------------------------------------------------------------
export CORE_UTILIZATION                   = 40
export CORE_ASPECT_RATIO                  = 1
export CORE_MARGIN                        = 2
export PLACE_DENSITY                      = 0.65

# A site of padding on each side keeps cells from abutting, so pin access has
# no neighbouring pins to weigh and detailed routing settles before its slow
# stubborn-tile pass. The core is grown to hold the padding.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# in ps, above the 10 ps hold uncertainty of the SDC
export HOLD_SLACK_MARGIN                  = 20
