# Controller through the OpenROAD flow, ihp-sg13g2

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
PROJECT_ROOT := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export DESIGN_NAME = taiga_ctrl
export DESIGN_NICKNAME = taiga_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/taiga_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Repair at the slow and the fast corner, not at typical alone, with the kit's
# Liberty rather than the platform's older copy
KIT_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib

# Floorplan, with the small grid of flow/pdn.tcl in place of the stock rings
export CORE_UTILIZATION = 35
export CORE_MARGIN = 2
export PDN_TCL = $(FLOW_DIR)/pdn.tcl
export PLACE_DENSITY = 0.60

# The platform's tracks miss the cells' grid
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Repair hold to 0.1 ns, because the routed parasitics differ from the estimates that the repair sees
export HOLD_SLACK_MARGIN = 0.1

# Fillers go in after routing, and decap cells carry Metal1 that the router never saw
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
