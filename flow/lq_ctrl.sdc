current_design lq_ctrl

# CLOCKS
create_clock -name ref_clk -period 4000 [get_ports ref_clk]
create_clock -name fb_clk  -period 2000 [get_ports fb_clk]   ;# top band over 12 during the search

# fb_clk reaches the reference domain only as Gray code through a synchroniser.
set_clock_groups -asynchronous -group ref_clk -group fb_clk

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# REGISTER BUS
set register_inputs [get_ports {reg_write reg_address[*] reg_write_data[*]}]
set_input_delay  800 -clock ref_clk $register_inputs
set_output_delay 800 -clock ref_clk [get_ports {reg_read_data[*]}]

# ANALOG CONTROLS
set analog_outputs [get_ports {enable band[*] div_sel[*] vc_hold[*] trim_i[*] trim_q[*] cmp_trim_i[*] cmp_trim_q[*]
                            duty_strobe duty_chop duty_zero}]
set_output_delay 800 -clock ref_clk $analog_outputs

# ASYNCHRONOUS INPUTS
# Each is taken through a two-flop synchroniser, and reset_n is released through one.
set asynchronous_inputs [get_ports {reset_n vc_low vc_high duty_i_hi duty_q_hi}]
set_input_delay 0 -clock ref_clk $asynchronous_inputs
set_false_path -from $asynchronous_inputs

# PORTS
set_input_transition 20 [all_inputs]
set_load 2 [all_outputs]
