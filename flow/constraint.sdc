# CLOCK
create_clock -name clk -period 20 [get_ports clk]
# Jitter moves one edge against the next, so it counts against setup alone
set_clock_uncertainty -setup 0.1 [get_clocks clk]

# ON-CHIP VARIATION
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# INPUTS
# Every input reaches the logic through a kit buffer of the IP. Data and
# rst_n come from pads, so a fifth of the period is left for the pad and the
# wire. cmp comes from the latch, which resolves within 5 ns at slow after
# the level-shifted clock, so it gets 8 ns, and it cannot move before that
# clock has passed the clock buffer.
set data_inputs [get_ports {data[*] rst_n}]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_input_delay -clock clk -max 4.0 $data_inputs
set_input_delay -clock clk -min 0.5 $data_inputs
set_input_delay -clock clk -max 8.0 [get_ports cmp]
set_input_delay -clock clk -min 1.0 [get_ports cmp]

# OUTPUTS
# The driver latches take every output on the falling clk edge, through a
# kit buffer and the level shifter, so the budget counts from that edge and
# keeps 3 ns for them. The load is that buffer's input and its wire. The
# flags are read much later and share the budget.
set_output_delay -clock clk -clock_fall -max 3.0 [all_outputs]
set_output_delay -clock clk -clock_fall -min 0.0 [all_outputs]
set_load 0.01 [all_outputs]
