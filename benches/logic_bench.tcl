# Calibration logic in Icarus: reset on the RTL and on the kit cells, search on the harvester model

source [file join [file dirname [info script]] logic.tcl]

set root [pwd]
set dir $::env(SIGNOFF_DIR)
set cell_models $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

proc fail {message} {
    puts stderr "error: $message"
    exit 1
}

# Compile SOURCES under the testbench TOP into NAME.vvp. The kit's cell
# models draw "sorry" notes from Icarus on their specify blocks, so the
# compile is judged by its exit status alone, and its messages are kept in
# NAME_compile.log.
proc compile {name top sources} {
    global dir
    set image [file join $dir $name.vvp]
    set log [file join $dir ${name}_compile.log]
    if {[catch {exec iverilog -g2012 -s $top -o $image {*}$sources >& $log} message]} {
        fail "$name does not compile: $message (see $log)"
    }
    return $image
}

# Run IMAGE with PLUSARGS and return what it printed, kept in RUN.log
proc run {run image {plusargs {}}} {
    global dir
    if {[catch {exec vvp -n $image {*}$plusargs 2>@1} output]} {
        fail "$run stopped: $output"
    }
    set handle [open [file join $dir $run.log] w]
    puts -nonewline $handle $output
    close $handle
    return $output
}

proc simulate {name top sources} {
    return [run $name [compile $name $top $sources]]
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

# Search on the harvester model, at the typical plant and at the fast hot
# plant with LP and LS 8% low, where the reset code browns out. Each run is
# one plant table with its cases and the number of PASS or FAIL lines it must
# print.
set runs {
    search_nominal tt 2 {+dbm=0 +rload=5000 +release}
    search_low tt 3 {+dbm=0 +rload=5000 +lp_scale=0.92 +ls_scale=0.92 +release +brownout=32768}
    search_high tt 3 {+dbm=0 +rload=5000 +lp_scale=1.08 +ls_scale=1.08 +release +load=10e6 +stored=1}
    search_dwell tt 1 {+dbm=-12 +rload=1e6 +vstart=1.2 +dwell=10e6}
    search_coarse ff_hot 2 {+dbm=0 +rload=5000 +lp_scale=0.92 +ls_scale=0.92 +coarse}
}
set image [compile search calibration_search [list $root/benches/calibration_search.sv \
    $root/model/harvester.sv $root/rtl/calibration.sv]]
set failures 0
set started [clock milliseconds]
foreach {name corner expected plusargs} $runs {
    set plant +tables=$root/tests/cases/plant_$corner.txt
    set output [run $name $image [concat $plant $plusargs]]
    set lines [regexp -all -inline -line {^(?:PASS|FAIL) .*$} $output]
    if {[llength $lines] != $expected} {
        fail "$name printed [llength $lines] case lines instead of $expected"
    }
    foreach line $lines {
        puts $line
    }
    incr failures [figure $output failures $name]
}
puts [format "search_seconds = %.1f" [expr {([clock milliseconds] - $started) / 1000.0}]]
puts "failures = $failures"
