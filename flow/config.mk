# Range control flow configuration

# Name the design
export DESIGN_NAME = fusra_ctrl
export DESIGN_NICKNAME = fusra_ctrl
export PLATFORM = sky130hd

# Read the RTL with slang
FUSRA_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
export VERILOG_FILES = $(FUSRA_ROOT)/rtl/fusra_clock_gate.sv \
                       $(FUSRA_ROOT)/rtl/fusra_range_flop.sv \
                       $(FUSRA_ROOT)/rtl/fusra_ctrl.sv
export SDC_FILE = $(FUSRA_ROOT)/flow/fusra_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# Repair at both Liberty corners
# The kit has no slow file at 1.70 V or fast file at 1.90 V, so the corners are
# taken one step outside the range. At 1.60 V the cells are slower cold than hot
# (the asynchronous set to Q is 0.95 ns at -40 C against 0.83 ns at 100 C),
# and at 1.95 V a flop-to-flop hold margin is smallest cold, so both files are
# the -40 C ones.
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05

# Place on a small core
# The core must hold at least one pair of the grid's met4 straps (27 um pitch).
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5 5 55 55
export PLACE_DENSITY = 0.4

# Keep the ports unbuffered
# A port buffer would add about 0.2 ns at the slow corner to hit and to range,
# the path that sets the gain.
export DONT_BUFFER_PORTS = 1
