# DESIGN
PROJECT_DIR := $(abspath $(dir $(DESIGN_CONFIG))/..)

export DESIGN_NAME = azocaldac_logic
export DESIGN_NICKNAME = azocaldac_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(filter-out %/azocaldac_cosim.sv,$(sort $(wildcard $(PROJECT_DIR)/rtl/*.sv)))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_DIR)/flow/constraint.sdc

# CORNERS
# The kit's own Liberty, which is newer than the copies in the platform folder
KIT_LIB_DIR = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES = $(TYP_LIB_FILES)

# FLOORPLAN
export DIE_AREA = 0 0 240 240
export CORE_AREA = 20 20 220 220

# The platform's tracks miss the cell grid
export MAKE_TRACKS = $(PROJECT_DIR)/flow/make_tracks.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# REPAIR
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# ROUTING
export FASTROUTE_TCL = $(PROJECT_DIR)/flow/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export POST_DETAIL_ROUTE_TCL = $(PROJECT_DIR)/flow/route_check.tcl
