# ORFS configuration of the calibration logic on ihp-sg13g2
THEMBS_FLOW := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
THEMBS_ROOT := $(patsubst %/,%,$(dir $(THEMBS_FLOW)))

export DESIGN_NAME = thembs_cal
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(THEMBS_ROOT)/rtl/thembs_cal.sv
export SDC_FILE = $(THEMBS_FLOW)/thembs_cal.sdc

# synthesis through read_slang, the clock gate onto the kit's cell
export SYNTH_HDL_FRONTEND = slang
export SYNTH_CANONICALIZE_TCL = $(THEMBS_FLOW)/clock_gate.tcl
# abc aims at the oscillator's period, the tighter clock
export ABC_CLOCK_PERIOD_IN_PS = 3500

# both corners repaired in one session
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid, global routing held back
export MAKE_TRACKS = $(THEMBS_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(THEMBS_FLOW)/fastroute.tcl

# fillers without decaps, placed before detailed routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(THEMBS_FLOW)/fill_before_route.tcl

export NUM_CORES = 2
