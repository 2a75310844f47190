# ORFS configuration of the self-test logic

here := $(abspath $(dir $(DESIGN_CONFIG)))
root := $(abspath $(here)/../..)

export DESIGN_NAME = self_test
export DESIGN_NICKNAME = self_test
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(root)/rtl/self_test.sv
export SDC_FILE = $(here)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ABC maps with the typical Liberty, which is about 1.6 times faster than the slow one, so it
# gets half the period as its target.
export ABC_CLOCK_PERIOD_IN_PS = 1000

# Corners
# The stock flow repairs one corner unless it is given both.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export SETUP_SLACK_MARGIN = 0.10
export HOLD_SLACK_MARGIN = 0.05

# Floorplan
export CORE_UTILIZATION = 45
export PLACE_DENSITY = 0.75
export MAKE_TRACKS = $(here)/make_tracks.tcl

# Pins on the top and bottom edges only. On the left and right edges a Metal3 pin can land beside
# the Metal3 pad of the ring's via stack at a row, which the router could not clear for ten minutes.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# Clock tree
# Liberty's fanout limit of 8 binds the tree's leaves as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The SDC is sourced again once the tree is built, so that port paths are repaired with its
# latency. SDC_FILE is no longer set at that stage, hence a name of its own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(here)/post_cts.tcl
export SELF_TEST_SDC = $(here)/constraint.sdc

# Routing
export FASTROUTE_TCL = $(here)/fastroute.tcl

# Decap cells placed by the filler step break the kit's rules, so only fill cells are used.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
