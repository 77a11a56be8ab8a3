# PUF controller constraints

# Define the clock
create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Group the ports
set soc_inputs [get_ports {rst_n enroll_start lock read_start read_address[*] read_code_sign read_code_magnitude[*]}]
set soc_outputs [get_ports {enroll_busy enroll_done enroll_fail enrolled mask[*] step[*] request_refused read_ready read_valid read_data read_address_error}]
set block_outputs [get_ports {row[*] col[*] pre_n trig psel_sign psel_mag[*] pd}]

# Model the drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $soc_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports dout]
set_load 0.010 $soc_outputs
set_load 0.005 $block_outputs
set_load 0.005 [get_ports capture]

# Budget the SoC interface
set_input_delay -clock clk -max 3.0 $soc_inputs
set_input_delay -clock clk -min 0.5 $soc_inputs
set_output_delay -clock clk -max 3.0 $soc_outputs
set_output_delay -clock clk -min 0.0 $soc_outputs

# Budget the selects and phases to the block, each settled within 3 ns of its edge
set_output_delay -clock clk -max 7.0 $block_outputs
set_output_delay -clock clk -min 0.0 $block_outputs

# Capture rises with trig, so its rise has the budget of the other phases
set_output_delay -clock clk -rise -max 7.0 [get_ports capture]
set_output_delay -clock clk -rise -min 0.0 [get_ports capture]

# Capture falls from the falling-edge register trig_late, so its check
# against the next rising edge covers half a cycle. The latch then closes
# within 3 ns of the falling edge, 2 ns before trig falls and the next
# precharge starts.
set_output_delay -clock clk -fall -max 2.0 [get_ports capture]
set_output_delay -clock clk -fall -min 0.0 [get_ports capture]

# Capture is trig and not trig_late, and trig_late falls half a cycle after
# trig has fallen, so a fall of trig_late never raises capture. Cut that arc,
# which would otherwise be checked as a half-cycle path against the 7 ns rise.
set_false_path -from [get_cells -hier *trig_late*] -rise_to [get_ports capture]

# The bit settles within 8 ns of the edge that raises trig (3 ns to the
# block, the 5 ns regeneration limit), and changes only when capture opens
# again on a later read.
set_input_delay -clock clk -max 8.0 [get_ports dout]
set_input_delay -clock clk -min 0.5 [get_ports dout]

# Derate for on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
