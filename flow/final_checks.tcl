# Reset reach and slack at each corner, after the flow's final report

# Resets
# Every flop must keep an asynchronous reset fed from BIASOK, and the clock
# gate's latch must be cleared from it too. A reset that synthesis folded away
# or tied off fails the flow here.
proc reached_from_biasok {pins} {
  foreach start [get_fanin -to $pins -startpoints_only -flat] {
    if {[get_full_name $start] eq "BIASOK"} {
      return 1
    }
  }
  return 0
}

set flops [all_registers -edge_triggered]
set latches [all_registers -level_sensitive]
if {[llength $flops] == 0} {
  error "the final netlist holds no flop"
}
foreach flop $flops {
  set name [get_full_name $flop]
  set resets [get_pins -quiet [list $name/RESET_B $name/SET_B]]
  if {[llength $resets] == 0} {
    error "flop $name has no asynchronous reset"
  }
  if {![reached_from_biasok $resets]} {
    error "the reset of flop $name is not driven from BIASOK"
  }
}
foreach latch $latches {
  set name [get_full_name $latch]
  if {![reached_from_biasok [get_pins -of_objects $latch -filter "direction == input"]]} {
    error "latch $name is not cleared from BIASOK"
  }
}
puts "Resets from BIASOK reach every register ([llength $flops] flops, [llength $latches] latches)"

# Slack
set slack_file [open $::env(RESULTS_DIR)/6_corner_slack.txt w]
foreach corner $::env(CORNERS) {
  set setup [worst_slack -corner $corner -max]
  set hold [worst_slack -corner $corner -min]
  puts $slack_file "$corner $setup $hold"
  puts "Corner $corner: worst setup slack $setup ns, worst hold slack $hold ns"
}
close $slack_file
