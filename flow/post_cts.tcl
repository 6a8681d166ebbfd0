# Six flops need one clock buffer. TritonCTS always builds an H-tree of three, splits the flops from the
# synchroniser's clock gate with a buffer of their own, balances the two with delay buffers, and builds a
# second tree below the gate. Every clock buffer but the root is taken out here and its loads moved onto the
# net that fed it, and the root then takes every load of the clock pin, before hold is repaired. The
# synchroniser's flops stay on the gate's output.
set block [ord::get_db_block]
set root [$block findInst clkbuf_0_clk]
if { $root == "NULL" } {
  error "the clock tree has no root buffer clkbuf_0_clk"
}
foreach inst [$block getInsts] {
  set name [$inst getName]
  if { ![string match "clkbuf_*" $name] && ![string match "clkload*" $name] && ![string match "delaybuf*" $name] } {
    continue
  }
  if { $name == "clkbuf_0_clk" } {
    continue
  }
  set input [$inst findITerm A]
  if { $input == "NULL" || [$input getNet] == "NULL" } {
    error "clock buffer $name has no input net"
  }
  set feed [$input getNet]
  set output [$inst findITerm X]
  if { $output != "NULL" && [$output getNet] != "NULL" } {
    set net [$output getNet]
    foreach iterm [$net getITerms] {
      if { [$iterm getInst] != $inst } {
        $iterm disconnect
        $iterm connect $feed
      }
    }
    odb::dbNet_destroy $net
  }
  $input disconnect
  puts "flarix: removed clock buffer $name, its loads on [$feed getName]"
  odb::dbInst_destroy $inst
}
# The pin drives the root buffer alone, so that the flops and the gate load it and not the clock source.
set root_input [$root findITerm A]
set root_net [[$root findITerm X] getNet]
set port_net [$root_input getNet]
foreach iterm [$port_net getITerms] {
  if { $iterm != $root_input } {
    $iterm disconnect
    $iterm connect $root_net
  }
}
foreach net [$block getNets] {
  set flops 0
  foreach iterm [$net getITerms] {
    if { [[$iterm getMTerm] getName] == "CLK" } {
      incr flops
    }
  }
  if { $flops > 0 } {
    set driver "none"
    foreach iterm [$net getITerms] {
      if { [$iterm isOutputSignal] } {
        set driver [[$iterm getInst] getName]
      }
    }
    puts "flarix: $flops flop clock pins on [$net getName], driven by $driver"
  }
}

set_propagated_clock [all_clocks]
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
