# Longest path from each register of the mapped calibration logic, on the
# kit's slow 1.08 V Liberty
#
#     tclsh records/logic_paths.tcl

source [file join [file dirname [info script]] .. benches logic.tcl]

set root [pwd]
set dir [file join $root build logic_paths]
file mkdir $dir
set mapped [logic::map $root $dir]
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib

# Ports at zero delay, so that the register-to-register paths lead
set script [file join $dir paths.tcl]
set handle [open $script w]
puts $handle "read_liberty $liberty"
puts $handle "read_verilog $mapped"
puts $handle "link_design calibration"
puts $handle "create_clock -name CLK -period 100 \[get_ports CLK\]"
puts $handle "set_input_delay 0 -clock CLK \[all_inputs -no_clocks\]"
puts $handle "set_output_delay 0 -clock CLK \[all_outputs\]"
puts $handle "set_false_path -from \[get_ports {BIASOK READY}\]"
puts $handle "set_load 0.005 \[all_outputs\]"
puts $handle {
foreach cell [get_cells *] {
  if {![string match sg13g2_dfrbpq* [get_property [get_property $cell liberty_cell] name]]} {
    continue
  }
  set name [get_full_name $cell]
  set register [get_full_name [get_nets -of_objects [get_pins $name/Q]]]
  puts "from $register ($name):"
  report_checks -from [get_pins $name/CLK] -path_delay max -format end
}
report_checks -path_delay max -group_path_count 3 -fields {fanout}
}
close $handle
exec sta -no_init -exit $script >@ stdout 2>@ stderr
