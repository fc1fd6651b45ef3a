# Sequencer constraints: 40 MHz clock, kit-buffer drivers, analog control loads

current_design dultra_seq

set period 25.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# EN, SEL, bias_ok and sw_ok are timed as if launched on CLK by the probe
# controller. SEL and the reset release pass two flops, and sw_ok releases
# a count whose first edge moves one bit, so a truly asynchronous edge only
# costs a cycle there.
set inputs [get_ports {en sel bias_ok sw_ok}]
set_input_delay [expr {0.2 * $period}] -clock clk $inputs
set_output_delay [expr {0.2 * $period}] -clock clk [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.03 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
