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

# Place the DAC pins together
export IO_CONSTRAINTS = $(PHENDA_ROOT)/flow/pins.tcl

# Size a small die
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60

# Repair past zero slack
# The figures are taken on extracted parasitics scaled to each corner, which the flow's estimates do not see.
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# Build a clock tree behind the state gate only
# The DAC gate drives its 8 flops itself, within the fanout limit of 8, and clk reaches both gates
# straight from the port. Trees on those two nets put the DAC outputs 1.28 ns after the clock edge
# at the slow corner, against a budget of 0.95 ns. The state tree keeps the same fanout limit.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -distance_between_buffers 100 \
  -sink_clustering_size 8 -clk_nets state_clk

# Route on the cells' grid with spare capacity
export MAKE_TRACKS = $(PHENDA_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PHENDA_ROOT)/flow/fastroute.tcl

# Buffer the inputs only
# With output buffers the DAC outputs came 0.94 ns after the clock edge at the slow corner, within
# 10 ps of their budget, against 0.84 ns without them. The 10 fF port load needs no buffer.
export BUFFER_PORTS_ARGS = -inputs

# Fill without the platform's decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Fix the router's seed and the cores
export OR_SEED = 7
export NUM_CORES = 2
