# housnap control for the stock flow

HOUSNAP_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
KIT_STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = housnap_control
export DESIGN_NICKNAME = housnap_control
export PLATFORM = ihp-sg13g2

# The kit's clock gate stands in for the behavioural one of logic/housnap_clock_gate.sv.
export VERILOG_FILES = $(HOUSNAP_ROOT)/logic/housnap_control.sv $(HOUSNAP_ROOT)/flow/clock_gate.v
export SDC_FILE = $(HOUSNAP_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Time and repair both stdcell corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_STDCELL)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_STDCELL)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES = $(KIT_STDCELL)/sg13g2_stdcell_typ_1p20V_25C.lib
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN = 0.1

# Floorplan and placement
# The chip's logic meets the bottom edge and the analog blocks the top edge.
export IO_CONSTRAINTS = $(HOUSNAP_ROOT)/flow/pins.tcl
# The die comes out as wide as the sample array (274.5 um), so the control can sit along its long edge.
export CORE_UTILIZATION = 55
export CORE_ASPECT_RATIO = 0.4
export PLACE_DENSITY = 0.7

# The decap cells are left out of the fill, which otherwise breaks the routing check.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Clock tree
# The Liberty fanout limit of 8 applies to the clock tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# The tree is built from sg13g2_buf_2 alone. Left to choose, the tree builder took sg13g2_buf_8 and sg13g2_buf_16,
# and the clock network drew 550 uW instead of 230 uW at typical, with slack to spare either way.
export CTS_BUF_LIST = sg13g2_buf_2

# Routing grid
# The platform's tracks miss the cells' grid, which triples the routing time.
export MAKE_TRACKS = $(HOUSNAP_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(HOUSNAP_ROOT)/flow/fastroute.tcl

# Repeatable runs
export OR_SEED = 1
