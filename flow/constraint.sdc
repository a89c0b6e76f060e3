# kt_controller, clocked by the reference at the top of its range
current_design kt_controller

set clk_period 11.428
set io_budget [expr 0.3 * $clk_period]

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5 % on every cell and net, both ways, for the kit's on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# the register bus comes from a host on the same reference clock
set bus_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set_input_delay -max $io_budget -clock clk $bus_inputs
set_input_delay -min 0.5 -clock clk $bus_inputs

# every output goes to the host or the analog, which sample it on the reference
set_output_delay -max $io_budget -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]

# vunder and vover are asynchronous analog flags, which the controller synchronises in two flops
# rst_n is the asynchronous reset, released through its own two-flop synchroniser
# so each keeps only a bound on its wire to the first stage, and no hold check
set async_inputs [get_ports {vunder vover rst_n}]
set_input_delay 0 -clock clk $async_inputs
set_max_delay 2.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs
