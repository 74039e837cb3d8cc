# Canter controller, 50 MHz
current_design canter_ctrl

set period 20.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# interface cells
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# inputs
# REP_Q comes from the replica's sense latch, which resolves after SAE: no earlier than 1 ns after the
# edge and within the 8 ns read access limit.
set_input_delay -clock clk -max 8.0 [get_ports rep_q]
set_input_delay -clock clk -min 1.0 [get_ports rep_q]

# RST_N is asynchronous at the pin and only its release is synchronised. Until AWAKE rises the other
# flops load nothing that is used, so a removal check against the clock means nothing here. We drop it, to keep the flow from padding the reset tree with hold buffers, and keep
# recovery with the budget of an ordinary input so the reset tree stays bounded.
set_input_delay -clock clk -max 4.0 [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# outputs to the interface's muxes and code latches
set_output_delay -clock clk -max 4.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# 5% on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
