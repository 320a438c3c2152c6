current_design sac_ctrl

# in = {sac_en, rst, bit, lclk}, out = {sgn3, en3, en1}
set lclk [get_ports {in[0]}]
set bit [get_ports {in[1]}]
set rst [get_ports {in[2]}]
set sac_en [get_ports {in[3]}]
set en1 [get_ports {out[0]}]

create_clock -name lclk -period 2000 $lclk
set_clock_uncertainty -setup 0.2 [get_clocks lclk]
set_clock_uncertainty -hold 0.05 [get_clocks lclk]

# 5 % on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# kit buffers on both sides
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.012 [all_outputs]

# The comparator decides as lclk falls, and bit is timed from that edge alone. Its own
# delay of 1 to 2 ns is left out so that the bound on en1 counts from bit itself.
set_input_delay -clock lclk -clock_fall 0 $bit
set_output_delay -clock lclk 0 [all_outputs]

# The enables are due 5 ns after lclk rises, and en1 also within 5 ns of bit.
set_max_delay 5 -from [get_clocks lclk] -to [all_outputs]
set_max_delay 5 -from $bit -to $en1

# sac_en is held for a whole conversion
set_false_path -from $sac_en
# rst is released at any phase of lclk, and either outcome of the next edge is a legal debt
set_false_path -from $rst
