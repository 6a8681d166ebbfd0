current_design flarix_seq

create_clock -name clk -period 5.0 [get_ports clk]

# rst_n is asynchronous to clk in both directions, which the synchroniser handles.
set_false_path -from [get_ports rst_n]

# States to the generator slices, with about 40 um of wire each
set_output_delay 0.0 -clock clk [all_outputs]
set_load 0.008 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
