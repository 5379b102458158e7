# ==============================================================================
# config.mk   stock OpenROAD flow settings for rx_ctrl
# ==============================================================================

export DESIGN_NAME     = rx_ctrl
export DESIGN_NICKNAME = rx_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(wildcard $(IROSCAN_ROOT)/rtl/*.sv)
export SDC_FILE           = $(IROSCAN_ROOT)/flow/rx_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

# The slow library is the nearest to the transistor benches' ss corner (1.71 V,
# 125 C) and the fast one to their ff corner (1.89 V, -40 C).
KIT_LIB               = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60
