# ----------------------------------------------------------------------------
# config.mk   OpenROAD flow settings for the calibration controller
# ----------------------------------------------------------------------------
LACT_FLOW := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
LACT_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------
export DESIGN_NAME     = lact_ctrl
export DESIGN_NICKNAME = lact_ctrl
export PLATFORM        = sky130hd
export VERILOG_FILES   = $(LACT_FLOW)/../rtl/lact_ctrl.sv
export SDC_FILE        = $(LACT_FLOW)/constraint.sdc

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LACT_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LACT_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# The core spans more than two met5 straps of the power grid, which a
# utilisation target would not give for so few cells.
export DIE_AREA      = 0 0 80 80
export CORE_AREA     = 10 10 70 70
export PLACE_DENSITY = 0.50

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------
export NUM_CORES = 2
