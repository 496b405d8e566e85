export DESIGN_NAME = tobera_logic
export DESIGN_NICKNAME = tobera_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(TOBERA_ROOT)/rtl/tobera_logic.sv
export SDC_FILE = $(TOBERA_ROOT)/flow/constraint.sdc

# CORNERS
# The stock flow repairs one corner unless both are named.
KIT_LIB = $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# The block needs about 300 um2 of cells, but the kit's power grid needs a core wider than
# its met5 strap pitch, so the core is set by hand.
export DIE_AREA = 0 0 100 100
export CORE_AREA = 10 10 90 90
export PLACE_DENSITY = 0.3
