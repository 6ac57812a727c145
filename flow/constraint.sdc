# lp_counter constraints

# reference clock, 50 MHz
create_clock -name clk_ref -period 20.0 [get_ports clk_ref]
set_clock_uncertainty 0.1 [get_clocks clk_ref]
set_clock_transition 0.15 [get_clocks clk_ref]

# Budget every input and output for a synchronous neighbour on clk_ref. en, test_en and out
# are asynchronous and each enters a two-flop synchronizer, so these budgets only keep the
# wire to the first stage short.
set inputs [all_inputs -no_clocks]
set_input_delay -max 4.0 -clock clk_ref $inputs
set_input_delay -min 0.5 -clock clk_ref $inputs
set_output_delay -max 4.0 -clock clk_ref [all_outputs]
set_output_delay -min 0.0 -clock clk_ref [all_outputs]

# neighbour cells and the macro's select inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.02 [all_outputs]

# on-chip variation, 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05
