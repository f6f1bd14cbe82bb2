export DESIGN_NAME = orcham_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(ORCHAM_RTL_FILES)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(ORCHAM_ROOT)/flow/orcham_logic.sdc

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(ORCHAM_SLOW_LIB)
export FAST_LIB_FILES = $(ORCHAM_FAST_LIB)
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0

# FLOORPLAN
export CORE_UTILIZATION = 50
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.65

# CLOCK TREE
# The stock tree buffered the free-running clock to the gate's latch and AND gate
# with clkbuf_16 cells, dummy loads and latency-balancing delay buffers, which drew
# about 20 uW at 10 MHz. Only the gated clocks get a tree, and the port drives the
# top gate directly. The group gates sit on the top tree. Every tree is built of
# clkbuf_1, because the builder puts at least three buffers on each net and the
# nets hold at most 33 sinks, where clkbuf_4 only added internal power.
export CTS_ARGS = -clk_nets {gate.gated_clk phases.schedule_clk registers.stored_clk registers.distance_clk \
  registers.live_clk registers.live_held_clk registers.match_clk} -sink_clustering_enable -repair_clock_nets \
  -buf_list {sky130_fd_sc_hd__clkbuf_1} -root_buf sky130_fd_sc_hd__clkbuf_1 -dont_use_dummy_load

# RUN
export NUM_CORES = 2
export SKIP_LAST_GASP = 1
