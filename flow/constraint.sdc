current_design flarix_seq

create_clock -name clk -period 5.0 [get_ports clk]

# rst_n is asynchronous to clk in both directions, which the synchroniser handles.
set_false_path -from [get_ports rst_n]

# bw is a static setting from a pin, asynchronous to clk. A late change gives a state of one clock or two,
# never a code outside the count, since a Johnson step moves one bit.
set_false_path -from [get_ports bw]

# States to the generator slices, with about 40 um of wire each
set_output_delay 0.0 -clock clk [all_outputs]
set_load 0.008 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
