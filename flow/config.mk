# Phenda calibration logic, ORFS settings

export DESIGN_NAME = phenda_cal
export DESIGN_NICKNAME = phenda_cal
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PHENDA_ROOT)/rtl/phenda_cal.sv
export SDC_FILE = $(PHENDA_ROOT)/flow/constraints.sdc

# Read the kit's Liberty, typical for synthesis
KIT_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib

# Size a small die
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60

# Repair past zero slack
# The figures are taken on extracted parasitics scaled to each corner, which the flow's estimates do not see.
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# Keep the clock tree within the fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Route on the cells' grid with spare capacity
export MAKE_TRACKS = $(PHENDA_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PHENDA_ROOT)/flow/fastroute.tcl

# Fill without the platform's decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Fix the router's seed and the cores
export OR_SEED = 7
export NUM_CORES = 2
