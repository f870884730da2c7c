# ------------------------------------------------------------------
# constraint.sdc  --  10 MHz clock, port budgets, 5% derate
# ------------------------------------------------------------------
current_design nowsem_capture

set period  100.0
set io_late [expr {0.2 * $period}]

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# ports
# The flags are asynchronous and enter two-stage synchronisers. They are
# timed as ordinary inputs, which only adds checks.
set inputs [all_inputs -no_clocks]
set_input_delay  -clock clk -max $io_late $inputs
set_input_delay  -clock clk -min 0.0      $inputs
set_output_delay -clock clk -max $io_late [all_outputs]
set_output_delay -clock clk -min 0.0      [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 $inputs
set_load 0.01 [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late  1.05
