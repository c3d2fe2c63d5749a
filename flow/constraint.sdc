# housnap control constraints

current_design housnap_control

# Conversion clock
create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty -setup 0.10 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derate cells and wires alike
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port groups
set chip_inputs [get_ports {rst_n start cell_mask[*] bank_cell[*]}]
set shifter_outputs [get_ports {sel[*] bus_rst ramp_rst}]
set chip_outputs [get_ports {code[*] code_cell[*] code_valid busy over under bank_code[*] bank_over bank_under bank_valid}]

# Drive and load
# A chip register's output buffer drives each input.
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
# Each shifter input is a 12 um high-voltage gate, about 12 fF, with the inverter for its complement and the wire.
set_load 0.020 $shifter_outputs
# A chip register's input and its wire
set_load 0.010 $chip_outputs

# Inputs from the chip's logic
# The chip's launching register and wiring take up to 4 ns of the cycle, and at least 0.2 ns.
set_input_delay -clock clk -max 4.0 $chip_inputs
set_input_delay -clock clk -min 0.2 $chip_inputs

# Outputs to the chip's logic
# The chip's wiring and capture register get 4 ns. The -0.1 ns holds the output past that register's hold time.
set_output_delay -clock clk -max 4.0 $chip_outputs
set_output_delay -clock clk -min -0.1 $chip_outputs

# Outputs to the level shifters
# The shifters take under 1 ns and hold nothing, so 2 ns of the cycle is kept for them and no hold time.
set_output_delay -clock clk -max 2.0 $shifter_outputs
set_output_delay -clock clk -min 0.0 $shifter_outputs

# Comparator input
# The comparator is asynchronous and enters through two synchronising registers. Its wire to the first one is
# bounded to 2 ns instead of timed against the clock, and it gets no hold check.
set_input_delay -clock clk 0.0 [get_ports comp]
set_max_delay 2.0 -ignore_clock_latency -from [get_ports comp]
set_false_path -hold -from [get_ports comp]
