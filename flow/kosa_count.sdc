# kosa_count constraints

# Clock at 5 MHz
set period 200.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derate cells and nets by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load the ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Budget the clocked ports
set clocked_inputs [get_ports {count_en cfg_in cfg_shift cfg_load read_load read_shift}]
set_input_delay -clock clk -max [expr 0.4 * $period] $clocked_inputs
set_input_delay -clock clk -min 0.0 $clocked_inputs
set_output_delay -clock clk -max [expr 0.4 * $period] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# Bound the asynchronous inputs
# HIT and the reset release each enter through a two-flop synchroniser, so
# only their wire delay is bounded and they carry no hold check.
set async_inputs [get_ports {hit rst_n}]
set_input_delay -clock clk 0.0 $async_inputs
set_max_delay -ignore_clock_latency 10.0 -from $async_inputs
set_false_path -hold -from $async_inputs
