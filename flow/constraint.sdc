# Averaging logic timing

current_design dwa

# chip clock at 40 MHz
create_clock -name clk -period 25.0 [get_ports clk]

# drive and load at the ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Comparator decisions arrive 3 ns after the rising edge, plus 0.5 ns of latch and wire.
set_input_delay -clock clk -max 3.5 [get_ports {therm[*]}]
set_input_delay -clock clk -min 0.5 [get_ports {therm[*]}]

# reset and enable from the chip
set_input_delay -clock clk -max 2.0 [get_ports {rst_n en}]
set_input_delay -clock clk -min 0.5 [get_ports {rst_n en}]

# The DAC latches sel on the falling edge and needs it 0.5 ns ahead, with 2.5 ns of margin.
set_output_delay -clock clk -clock_fall -max 3.0 [get_ports {sel[*]}]
set_output_delay -clock clk -clock_fall -min 0.0 [get_ports {sel[*]}]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
