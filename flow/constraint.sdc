current_design fritfold_logic

set clk_period 100.0
create_clock -name clk -period $clk_period [get_ports clk]
# jitter and skew margin for setup; hold gets the flow's HOLD_SLACK_MARGIN on top of 50 ps
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# decisions launch on clk's rising edge and the registers read them on the falling edge; the
# latest is g6: comparator 6 strobes 43.6 ns after clk rises at ss (model bench, worst of 30
# samples; 41.5 nominal) and 45.0 ns at ff_rc_high, and decides in 1.74 ns at ss and 0.4 ns at
# ff_rc_high with 1 mV in (comp_offset), so 45.4 ns at the latest; decisions hold until the next
# rising edge
set_input_delay -max 46.0 -clock clk [get_ports {g[*] det}]
set_input_delay -min 0.0 -clock clk [get_ports {g[*] det}]

# rst_n asserts asynchronously and is released through the two-flop synchroniser
set_false_path -from [get_ports rst_n]

# outputs launch on the falling edge and must be ready 10 ns before the next strobe
set_output_delay -max 10.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
set_load 0.01 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs -no_clocks]

# 5% on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
