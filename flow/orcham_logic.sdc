current_design $::env(DESIGN_NAME)

# CLOCK
# The gates' outputs need no clocks of their own, because clk passes through their
# AND cells with its latency propagated, and the flow reads the netlist flat.
create_clock -name clk -period 100 [get_ports clk]

# DERATE
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -late 1.05 -net_delay

# PORT ENVIRONMENT
set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.05 [all_outputs]

# Host flops and the row share clk, so the far side gets a fifth of the period (20 ns, above the row's match_in delay after sw4) and the near side a fast kit flop's clock-to-output (0.2 ns).
set_input_delay -clock clk -max 20 $inputs
set_input_delay -clock clk -min 0.2 $inputs
set_output_delay -clock clk -max 20 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

