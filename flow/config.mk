export DESIGN_NAME = band_select
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/band_select.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/band_select.sdc
export SYNTH_HDL_FRONTEND = slang

# ABC would otherwise take the first period in the SDC, the slow clk_ref
export ABC_CLOCK_PERIOD_IN_PS = 6000

# FLOORPLAN
export CORE_UTILIZATION = 60
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.72

# Tracks on the cells' 0.48 by 0.42 um grid, since the platform's miss it and
# slow the router down
export MAKE_TRACKS = $(PROJECT_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# CLOCK TREE
# Liberty's fanout limit of 8 binds the clock tree too. At 100 um between
# buffers the root of clk_ref drove 16 leaf buffers.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# FILL
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
