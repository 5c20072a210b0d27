# SAR logic of acabridge on the stock ihp-sg13g2 platform

PROJECT_DIR := $(abspath $(dir $(DESIGN_CONFIG))/..)

export DESIGN_NAME = sar_logic
export DESIGN_NICKNAME = sar_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/sar_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_DIR)/flow/constraint.sdc

# An LSB flop drives the two gates of a driver on one net, so synthesis must not buffer the ports
# that share it.
export SYNTH_INSBUF = 0

# SDC_FILE is unset by the time POST_CTS_TCL runs
export LOGIC_SDC_FILE = $(SDC_FILE)

# timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan and placement
export PRE_FLOORPLAN_TCL = $(PROJECT_DIR)/flow/pre_floorplan.tcl
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60

# Outputs leave straight from their registers, because a port buffer costs about 0.1 ns at the slow
# corner out of the 1 ns that the DAC leaves the logic.
export DONT_BUFFER_PORTS = 1

# clock tree
# The cells' fanout limit of 8 holds on the tree too. The clock pin drives the clock root's gates
# directly, and the root's NOR gates drive their clock pins directly, so only the branch behind
# the mode register's clock gate gets a tree. The tree builder would otherwise balance the start
# flop against the branches with delay buffers, which cost 0.5 ns of the switch gates' output
# budget: the start flop and the sleep latch talk to the branches across half a period. The result
# register's clock gate drives its eight flops directly, which saves the tree's three buffers and the
# hold buffers that their delay called for.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -sink_clustering_size 8 -distance_between_buffers 100 \
	-buf_list {sg13g2_buf_2 sg13g2_buf_4} -no_insertion_delay -clk_nets {clk_control}

# timing repair
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_DIR)/flow/post_cts.tcl
export SETUP_SLACK_MARGIN = 0.02
export HOLD_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100

# Hold repair takes plain buffers. A delay cell adds about 0.3 ns at the slow corner, more than the
# output budget leaves, so with delay cells allowed the resizer left top_reset_n early.
export DONT_USE_CELLS += sg13g2_dlygate4sd1_1 sg13g2_dlygate4sd2_1 sg13g2_dlygate4sd3_1

# routing
export MAKE_TRACKS = $(PROJECT_DIR)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_DIR)/flow/fastroute.tcl

# Decap cells left out, so the fill is plain fill cells.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
