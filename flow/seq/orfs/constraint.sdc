# ----------------------------------------------------------------------------------------------
# constraint.sdc       Sequencer timing constraints
# ----------------------------------------------------------------------------------------------
current_design bomaz_seq

set period      195.3125
set io_fraction 0.2

# clock
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load         0.01 [all_outputs]
set_max_fanout   8    [current_design]

# pd is asynchronous to clk; it resets every flop and, inverted, feeds the synchroniser.
# Its delay bounds both the recovery and removal checks and the first flop's setup and hold.
set_input_delay  -clock clk -max [expr {$period * $io_fraction}] [get_ports pd]
set_input_delay  -clock clk -min 0.0                            [get_ports pd]

# outputs
set_output_delay -clock clk -max [expr {$period * $io_fraction}] [get_ports {rst rstb dv}]
set_output_delay -clock clk -min 0.0                            [get_ports {rst rstb dv}]

# derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05
