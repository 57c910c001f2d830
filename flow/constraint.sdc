current_design trim_sar

create_clock -name clk -period 1000 [get_ports clk]
set_clock_transition 0.2 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# cmp from ctrl's nand2_1, 0.04 to 0.16 ns behind g2
set_driving_cell -lib_cell sky130_fd_sc_hd__nand2_1 -pin Y [get_ports cmp]
set_input_delay -max 0.16 -clock clk [get_ports cmp]
set_input_delay -min 0.04 -clock clk [get_ports cmp]

# en is released through two flops inside, so its bound here is only the bench's
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [get_ports en]
set_input_delay 0 -clock clk [get_ports en]

# ctrl's buffer and inverter pairs, 0.05 to 0.35 ns into 10 to 20 fF of switch gates,
# and one buffer's input for ready in the readout domain
set_load 0.0062 [get_ports cal]
set_load 0.0044 [get_ports {eq trim[*]}]
set_load 0.0021 [get_ports ready]
set_output_delay -max 0.35 -clock clk [all_outputs]
set_output_delay -min 0.05 -clock clk [all_outputs]
