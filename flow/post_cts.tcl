# Six flops need one clock buffer. TritonCTS always builds an H-tree of three, so its branch buffers
# are taken out here and their flops moved onto the root buffer's net, before hold is repaired.
set block [ord::get_db_block]
set root [$block findInst clkbuf_0_clk]
if { $root == "NULL" } {
  error "the clock tree has no root buffer clkbuf_0_clk"
}
set root_net [[$root findITerm X] getNet]
foreach inst [$block getInsts] {
  set name [$inst getName]
  if { ![string match "clkbuf_*" $name] && ![string match "clkload*" $name] } {
    continue
  }
  if { $name == "clkbuf_0_clk" } {
    continue
  }
  set output [$inst findITerm X]
  if { $output != "NULL" && [$output getNet] != "NULL" } {
    set net [$output getNet]
    foreach iterm [$net getITerms] {
      if { [$iterm getInst] != $inst } {
        $iterm disconnect
        $iterm connect $root_net
      }
    }
    odb::dbNet_destroy $net
  }
  puts "flarix: removed clock buffer $name"
  odb::dbInst_destroy $inst
}
set sinks [llength [$root_net getITerms]]
puts "flarix: $sinks pins on [$root_net getName]"

set_propagated_clock [all_clocks]
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
