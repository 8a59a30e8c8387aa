# Gavra correction logic constraints

# clock: q1 through shift_down, 10 MS/s
create_clock -name clk -period 100.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# ports: shift_down outputs in, the modem's input out
set data_inputs [get_ports {t1[*] t2[*] t3[*] rst_n}]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $data_inputs
set_load 0.01 [all_outputs]

# FLASH1 decides on the falling edge of q1 and FLASH3 on that of q1e, 1.5 ns
# earlier, and both hold their code until the next fall. With a decision and
# its shifter taken as 10 ns at most, t1 and t3 change between 1.5 ns before
# and 10 ns after the falling edge of clk.
set_input_delay -clock clk -clock_fall -min -1.5 [get_ports {t1[*] t3[*]}]
set_input_delay -clock clk -clock_fall -max 10.0 [get_ports {t1[*] t3[*]}]

# FLASH2 decides on the falling edge of q2, 2 ns ahead of the rise of q1, so t2
# changes within 2 ns before and 8 ns after the rising edge of clk. Its
# register captures on the falling edge, which times it over half a period.
set_input_delay -clock clk -min -2.0 [get_ports {t2[*]}]
set_input_delay -clock clk -max 8.0 [get_ports {t2[*]}]

# time the release of rst_n as if it left a register on the rising edge
set_input_delay -clock clk -min 0.0 [get_ports rst_n]
set_input_delay -clock clk -max 10.0 [get_ports rst_n]

# The modem reads dout in the middle of the period, so the code must settle
# within half a period of the rising edge.
set_output_delay -clock clk -min 0.0 [all_outputs]
set_output_delay -clock clk -max 50.0 [all_outputs]

# derate early and late paths by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05
