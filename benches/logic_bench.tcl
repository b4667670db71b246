# Calibration logic in Icarus, on the RTL and on the kit cells

source [file join [file dirname [info script]] logic.tcl]

set root [pwd]
set dir $::env(SIGNOFF_DIR)
set cell_models $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

proc fail {message} {
    puts stderr "error: $message"
    exit 1
}

# Compile SOURCES under the testbench TOP and run it, returning what the run
# printed. The kit's cell models draw "sorry" notes from Icarus on their
# specify blocks, so the compile is judged by its exit status alone, and its
# messages are kept in NAME_compile.log.
proc simulate {name top sources} {
    global dir
    set image [file join $dir $name.vvp]
    set log [file join $dir ${name}_compile.log]
    if {[catch {exec iverilog -g2012 -s $top -o $image {*}$sources >& $log} message]} {
        fail "$name does not compile: $message (see $log)"
    }
    if {[catch {exec vvp -n $image 2>@1} output]} {
        fail "$name stopped: $output"
    }
    set handle [open [file join $dir $name.log] w]
    puts -nonewline $handle $output
    close $handle
    return $output
}

# Figure NAME as printed by a testbench
proc figure {output name run} {
    if {![regexp -line "^$name = (\\d+)\$" $output - value]} {
        fail "$run printed no $name"
    }
    return $value
}

# Reset test
if {[catch {logic::map $root $dir} mapped]} {
    fail $mapped
}
set testbench $root/benches/calibration_reset.sv
set rtl [simulate reset_rtl calibration_reset [list $testbench $root/rtl/calibration.sv]]
set cells [simulate reset_cells calibration_reset [list $testbench $mapped \
    $cell_models/sg13g2_stdcell.v $cell_models/sg13g2_udp.v]]
set unknown_rtl [figure $rtl unknown_outputs reset_rtl]
set unknown_cells [figure $cells unknown_outputs reset_cells]

puts "unknown_outputs_rtl = $unknown_rtl"
puts "unknown_outputs_cells = $unknown_cells"
puts "unknown_outputs = [expr {$unknown_rtl + $unknown_cells}]"
