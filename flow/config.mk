export DESIGN_NAME = leoslope_seq
export PLATFORM = ihp-sg13g2

LEOSLOPE_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export VERILOG_FILES = $(LEOSLOPE_FLOW)/../rtl/leoslope_seq.sv
export SDC_FILE = $(LEOSLOPE_FLOW)/leoslope_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# repair at both ends of the logic supply, 1.08 V and 1.32 V
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Liberty's fanout limit of 8 binds the clock tree, so leaves stay at 8 and
# the root is split by distance
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# the platform's tracks miss the cells' grid, which leaves the detailed
# router on one Metal3 spacing violation for many iterations
export MAKE_TRACKS = $(LEOSLOPE_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(LEOSLOPE_FLOW)/fastroute.tcl

# fill without the platform's decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# The sequencer instantiates the kit's clock gate, which the platform appends
# to its don't-use list after this file is read. The list is therefore set here
# with override, which that append cannot change, and repeats the platform's
# other two entries.
override export DONT_USE_CELLS = sg13g2_sighold sg13g2_dfrbp_2
