FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = kd1s_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/kd1s_logic.sv)
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# both corners repaired
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

# floorplan and placement
export CORE_UTILIZATION = 20
export PLACE_DENSITY = 0.6

# the liberty fanout limit of 8 also binds the clock tree
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# fillers without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# routing speed
# The platform's Metal2 and Metal4 tracks (0.42 um) miss the 0.48 um site, which slows pin access.
# On the site pitch the flow's stages took 108 s in place of 142 s.
# Metal1, Metal3 and Metal5 stay on the platform's tracks, because a 0.42 um pitch on them left a
# Metal3 spacing violation that 16 detailed routing iterations did not clear.
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
