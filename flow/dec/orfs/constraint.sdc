# ----------------------------------------------------------------------------------------------
# constraint.sdc       Decimation filter timing constraints
# ----------------------------------------------------------------------------------------------
current_design bomaz_dec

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

# bs moves after clk falls, so it may arrive late in the cycle.
set_input_delay  -clock clk -max [expr {$period * 0.6}]        [get_ports bs]
set_input_delay  -clock clk -min 0.0                            [get_ports bs]

# dv clears every flop; it leaves a flop on clk's rise, which bounds its recovery and removal.
set_input_delay  -clock clk -max [expr {$period * $io_fraction}] [get_ports dv]
set_input_delay  -clock clk -min 0.0                            [get_ports dv]

# outputs
set_output_delay -clock clk -max [expr {$period * $io_fraction}] [get_ports {pcm[*] strobe}]
set_output_delay -clock clk -min 0.0                            [get_ports {pcm[*] strobe}]

# derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05
