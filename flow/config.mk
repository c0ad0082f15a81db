export DESIGN_NAME = hoamod_ctrl
export DESIGN_NICKNAME = hoamod_ctrl
export PLATFORM = sky130hd

HOAMOD_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
HOAMOD_HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export VERILOG_FILES = $(HOAMOD_FLOW_DIR)/../rtl/hoamod_ctrl.sv
export SDC_FILE = $(HOAMOD_FLOW_DIR)/constraint.sdc

# CORNERS
# The stock flow repairs one corner unless it is given both. The slow library (1.60 V) lies below the
# ss_cold supply and the fast one (1.95 V) above the ff_hot supply. At -40 C both time worse on this
# layout than the kit's 100 C libraries at the same supplies.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(HOAMOD_HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(HOAMOD_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# The core spans two met4 and met5 straps of the stock power grid.
export DIE_AREA = 0 0 70 70
export CORE_AREA = 5.52 5.44 64.4 64.6
export PLACE_DENSITY = 0.4
