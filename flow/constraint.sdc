# SAR logic constraints

current_design sar_logic

# Clock at 2 MHz
create_clock -name clk -period 500 [get_ports clk]

# Comparator output, settled within 100 ns of the falling edge
set_input_delay -max 100 -clock clk -clock_fall [get_ports comp]
set_input_delay -min 0 -clock clk -clock_fall [get_ports comp]
set_driving_cell -lib_cell sg13g2_buf_2 [get_ports {comp en}]

# EN resets every register at once and its release is taken through the
# two-flop synchroniser, so it is left untimed.
set_false_path -from [get_ports en]

# Kit buffers behind every output
set_output_delay -max 100 -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]
set_load 0.01 [all_outputs]

# Derate by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05
