current_design ventap_seq

set period 3.90625
set port_delay [expr {0.2 * $period}]

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.1 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set_input_delay $port_delay -clock clk [get_ports {wake_cycles[*] pd}]
set_output_delay $port_delay -clock clk [all_outputs]

# pd may rise at any time and its fall passes the release synchronizer, so
# its removal checks are dropped and only recovery to the clock is held
set_false_path -hold -from [get_ports pd]
