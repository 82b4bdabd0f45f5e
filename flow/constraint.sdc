current_design kavga_ctrl

set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]

# on-chip variation
set_timing_derate -late -cell_delay -net_delay 1.05
set_timing_derate -early -cell_delay -net_delay 0.95

# drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
# about 20 fF: the gates of the first sw_drv inverter (4u/2u at 0.13 um) and the line to them
set_load 0.02 [all_outputs]
# about 70 fF at mid-swing: the sleep switches and inverters of the sensing chain and the line to them
set_load 0.07 [get_ports sense_en]

# cmp_sa decides on the falling edge and is valid 1 ns later; its SR latch holds the
# decision until the next fall, and the controller samples it on the rising edge between
set_input_delay -clock clk -clock_fall -max 1.0 [get_ports cmp_out]
set_input_delay -clock clk -clock_fall -min 0.0 [get_ports cmp_out]

# rst_n is asserted asynchronously and its release is taken through reset_sync, so removal
# is not checked. the bound of one period lets reset_sync and cal_en_sync leave reset within
# a cycle of each other.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_max_delay -ignore_clock_latency -from [get_ports rst_n] $clk_period
set_false_path -hold -from [get_ports rst_n]

# cal_en is asynchronous and taken through cal_en_sync, so it has no hold check, and its
# delay is bounded to one period
set_input_delay -clock clk 0.0 [get_ports cal_en]
set_max_delay -ignore_clock_latency -from [get_ports cal_en] $clk_period
set_false_path -hold -from [get_ports cal_en]

# code_in is asynchronous and quasi-static, and reaches code only while cal_en is 0. its
# bits can be caught in different cycles, and the mixed code that then shows for one cycle
# is a momentary gain setting. the bound of one period keeps it to that one cycle.
set_input_delay -clock clk 0.0 [get_ports {code_in[*]}]
set_max_delay -ignore_clock_latency -from [get_ports {code_in[*]}] $clk_period
set_false_path -hold -from [get_ports {code_in[*]}]

# cmp_sa decides 15 ns after each write, and the switch gates and the detectors take most of
# that, so the code must leave the block within 1.5 ns of the clock edge. tone_en, sense_en
# and cal_done are held to the same bound, because sense_en starts the 35 ns in which the
# sensing chain wakes before its first decision.
set_output_delay -clock clk -max 8.5 [get_ports {code[*] tone_en sense_en cal_done}]
set_output_delay -clock clk -min 0.0 [get_ports {code[*] tone_en sense_en cal_done}]
