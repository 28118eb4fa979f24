# rx_logic through the stock ORFS flow, ihp-sg13g2; paths count from the project root
PROJECT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = rx_logic
export DESIGN_NICKNAME = rx_logic
export PLATFORM = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT)/rtl/rx_pkg.sv $(filter-out $(PROJECT)/rtl/rx_pkg.sv,$(sort $(wildcard $(PROJECT)/rtl/*.sv)))
export SDC_FILE = $(PROJECT)/flow/constraint.sdc
export RX_LOGIC_SDC = $(SDC_FILE)

# timing at both ends of the kit
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# fanout limit of 8 in the kit's Liberty binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# the tree is timed with the SDC read again after it is built
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT)/flow/post_cts.tcl

# tracks on the cells' own grid
export MAKE_TRACKS = $(PROJECT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT)/flow/fastroute.tcl

# decap cells break the spacing rules once routed
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# worst slack at each corner alone
export POST_FINAL_REPORT_TCL = $(PROJECT)/flow/corner_slack.tcl

# the net between the two flops of every synchroniser kept as written
export PRE_FLOORPLAN_TCL = $(PROJECT)/flow/keep_synchronisers.tcl
