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

# Synchroniser's clock gate, clk OR sync2_q
# sync2_q must settle while clk is high, before clk falls at the gate, or the gate passes a late rising edge.
# A data check pairs a launch with the reference edge before it, so the check to the fall of clk is moved on
# by one cycle. sync2_q rises only after a rising edge has passed through the gate itself and falls only with
# rst_n, which is a false path, so no hold check is written.
set gate_output [get_pins -of_objects [get_nets sync_clk] -filter "direction == output"]
set gate [get_cells -of_objects $gate_output]
foreach pin [get_pins -of_objects $gate -filter "direction == input"] {
  if { [get_full_name [get_nets -of_objects $pin]] == "sync2_q" } {
    set gate_enable $pin
  } else {
    set gate_clock $pin
  }
}
set_data_check -fall_from $gate_clock -to $gate_enable -setup 0.0
set_multicycle_path -setup 1 -to $gate_enable
