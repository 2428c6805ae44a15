current_design selquad_cal

# cal_clk, 100 MHz
create_clock -name cal_clk -period 10.0 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks cal_clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# sleep, cal_req and ana_ok are synchronised inside; rst_n is released away from the clock edge
set_input_delay 2.0 -clock cal_clk [get_ports {rst_n sleep cal_req ana_ok code_ovr_en code_ovr[*]}]

# cmp settles within 2 ns of the strobing edge, behind the strobe gate
set_input_delay 3.0 -clock cal_clk [get_ports cmp]

set_output_delay 2.0 -clock cal_clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [delete_from_list [all_inputs] [get_ports clk]]

# the trim DAC's level-shifter inputs and the route to them
set_load 0.02 [all_outputs]
