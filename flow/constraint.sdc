# sinc3 decimator, 20.48 MHz modulator clock

current_design sinc3

create_clock -name clk -period 48.83 [get_ports clk]

# bs leaves the modulator's falling-edge flip-flop up to a few ns after the
# falling edge, so it is timed from that edge with half a period either side.
set_input_delay -clock clk -clock_fall -max 3.0 [get_ports bs]
set_input_delay -clock clk -clock_fall -min 0.1 [get_ports bs]

# Microcontroller side, same clock
set_input_delay -clock clk -max 10.0 [get_ports {rst_n osr[*]}]
set_input_delay -clock clk -min 0.5 [get_ports {rst_n osr[*]}]
set_output_delay -clock clk -max 10.0 [get_ports {data[*] valid}]
set_output_delay -clock clk -min 0.0 [get_ports {data[*] valid}]

# Port drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk rst_n osr[*] bs}]
set_load 0.01 [all_outputs]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
