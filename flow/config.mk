# lp_counter on sky130hd

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME     = lp_counter
export DESIGN_NICKNAME = lp_counter
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(FLOW_DIR)/../rtl/lp_counter.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# Repair at both sign-off corners, because the stock flow repairs only the one it is given.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

# repair margins
export SETUP_SLACK_MARGIN = 0.5
export HOLD_SLACK_MARGIN  = 0.1
export TNS_END_PERCENT    = 100

# Buffer clk_ref alone with small clock buffers, without latency balancing or
# dummy loads. Each gated clock is driven by its own gate cell, sized in the
# RTL. The default tree put ten clkbuf_16 and a chain of delay buffers on the
# 50 MHz clock.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -no_insertion_delay -dont_use_dummy_load \
  -clk_nets clk_ref -buf_list sky130_fd_sc_hd__clkbuf_1
