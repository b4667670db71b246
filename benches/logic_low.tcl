# Mapped calibration logic on the kit's transistor cells at the lowest VSTORE, against the RTL

source [file join [file dirname [info script]] .. measure measure.tcl]
source [file join [file dirname [info script]] logic.tcl]

set root [pwd]
set dir $::env(SIGNOFF_DIR)
set cell_models $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

# Supply and clock
# The supply is not the corner's 0.8 V but the detector's falling threshold at
# ss_cold (0.9039 V rising less 138.8 mV of hysteresis in the detector bench),
# the lowest VSTORE at which READY stays high and the logic must still work.
set supply 0.765
set clock_hz 10e6
set period [expr {1.0 / $clock_hz}]
set edge 1e-9

proc fail {message} {
    puts stderr "error: $message"
    exit 1
}

proc simulate {name sources plusargs {options {}}} {
    global dir
    set image [file join $dir $name.vvp]
    set log [file join $dir ${name}_compile.log]
    if {[catch {exec iverilog -g2012 {*}$options -s calibration_low -o $image {*}$sources >& $log} message]} {
        fail "$name does not compile: $message (see $log)"
    }
    if {[catch {exec vvp -n $image {*}$plusargs 2>@1} output]} {
        fail "$name stopped: $output"
    }
    set handle [open [file join $dir $name.log] w]
    puts -nonewline $handle $output
    close $handle
    return $output
}

# Value of column X at time MOMENT, between the two nearest points
proc level_at {t x moment} {
    set index [lsearch -sorted -real -bisect $t $moment]
    if {$index < 0 || $index >= [llength $t] - 1} {
        fail "no simulated point around [expr {$moment * 1e9}] ns"
    }
    set t0 [lindex $t $index]
    set t1 [lindex $t $index+1]
    set x0 [lindex $x $index]
    set x1 [lindex $x $index+1]
    return [expr {$x0 + ($x1 - $x0) * ($moment - $t0) / ($t1 - $t0)}]
}

# Mapping
if {[catch {logic::map $root $dir} mapped]} {
    fail $mapped
}
if {[catch {logic::spice $mapped calibration_cells} result]} {
    fail $result
}
lassign $result subcircuit count
set cells [file join $dir logic_cells.spice]
set handle [open $cells w]
puts $handle $subcircuit
close $handle
puts "logic_cells = $count"

# RTL run
# The testbench ties the dwell up to 65536 cycles, which takes about 393000
# cycles, and prints one line a cycle from three cycles before the end of the
# second pair's longest dwell, through DONE, a stored code and a reset.
set period_ns [expr {$period * 1e9}]
set output [simulate low_rtl [list $root/benches/calibration_low.sv $root/rtl/calibration.sv] \
    [list +period=$period_ns]]
if {![regexp -line {^window = (\d+)$} $output - window]} {
    fail "the RTL run found no window"
}
set rows [regexp -all -inline -line {^cycle \d+(?: [01]){16}$} $output]
if {[llength $rows] < 10} {
    fail "the RTL run printed [llength $rows] cycles"
}

# Flop states at the window's start
# ngspice cannot run 393000 cycles, so the flops start where a zero-delay run
# of the same gate-level netlist in Icarus leaves them, in the middle of the
# window's first cycle with CLK low. The instances are numbered as in
# logic::spice, in the order of the netlist.
set handle [open $mapped]
set text [read $handle]
close $handle
set flops {}
set index 0
foreach {- type instance} [regexp -all -inline {\m(sg13g2_\w+)\s+(\S+)\s*\(} $text] {
    incr index
    if {[string match sg13g2_dfrbpq_* $type]} {
        lappend flops $index $instance
    }
}
if {$index != $count} {
    fail "found $index cells in $mapped against $count in the subcircuit"
}
foreach {index instance} $flops {
    if {![regexp -line "^X$index \\S+ .* sg13g2_dfrbpq_1\$" $subcircuit]} {
        fail "X$index is not the flop $instance"
    }
}
set handle [open [file join $dir low_flops.vh] w]
puts $handle "task automatic show_flops();"
foreach {index instance} $flops {
    puts $handle "  \$display(\"flop $index %b\", dut.$instance.Q);"
}
puts $handle "endtask"
close $handle
set output [simulate low_gates [list $root/benches/calibration_low.sv $mapped \
    $cell_models/sg13g2_stdcell.v $cell_models/sg13g2_udp.v] \
    [list +period=$period_ns +window=$window] [list -DGATE -I $dir]]
set states [regexp -all -inline -line {^flop (\d+) ([01])$} $output]
if {[llength $states] != 3 * [llength $flops] / 2} {
    fail "the gate-level run gave [expr {[llength $states] / 3}] flop states for [expr {[llength $flops] / 2}] flops"
}

# Deck
# The storage node of each flop's slave latch (net5, with net2 its inverse)
# is set before the operating point; the master and the clock-gate latch are
# open with CLK low and follow their inputs.
set pins {BIASOK READY ROSE CODE_IN0 CODE_IN1 CODE_IN2 CODE_IN3 CODE_LOAD}
set outputs {CODE0 CODE1 CODE2 CODE3 SAMPLE SWAP CMP_CLK DONE}
set cycles [llength $rows]
set stop [expr {($cycles - 0.5) * $period}]
set deck "Calibration logic on kit cells at $supply V\n"
append deck ".include $::env(SIGNOFF_HEADER)\n"
append deck ".include $cells\n"

# The corner's reltol of 1e-4 stays: at 1e-3 ngspice stopped with timestep
# too small at the first CLK edge
append deck ".option klu\n"
append deck "VDD vdd 0 $supply\n"
append deck "VCLK clk 0 pulse(0 $supply [expr {$period / 2 - $edge / 2}] $edge $edge [expr {$period / 2 - $edge}] $period)\n"

# Inputs change a quarter period after each CLK edge, as in the testbench
foreach pin $pins position [lsearch -all $pins *] {
    set previous [lindex [lindex $rows 0] [expr {$position + 2}]]
    set points "0 [expr {$previous * $supply}]"
    for {set row 1} {$row < $cycles} {incr row} {
        set value [lindex [lindex $rows $row] [expr {$position + 2}]]
        if {$value != $previous} {
            set moment [expr {$row * $period - $period / 4}]
            append points " $moment [expr {$previous * $supply}] [expr {$moment + $edge}] [expr {$value * $supply}]"
            set previous $value
        }
    }
    append deck "V$pin [string tolower $pin] 0 pwl($points)\n"
}
foreach pin $outputs {
    append deck "C$pin [string tolower $pin] 0 5f\n"
}
append deck "XLOGIC clk [string tolower [join [concat $pins $outputs] { }]] vdd 0 calibration_cells\n"
foreach {- index state} $states {
    append deck ".ic v(xlogic.x$index.net5)=[expr {$state * $supply}] v(xlogic.x$index.net2)=[expr {(1 - $state) * $supply}]\n"
}
set columns [concat clk [string tolower $outputs]]
append deck ".control\nset wr_singlescale\nset wr_vecnames\n"
append deck "save [join $columns { }]\n"
append deck "tran 10n $stop\n"
append deck "wrdata [file join $dir logic_low.dat] [join $columns { }]\n"
append deck ".endc\n.end\n"

set path [file join $dir logic_low.sp]
set log [file join $dir logic_low.log]
set handle [open $path w]
puts $handle $deck
close $handle
if {[catch {exec ngspice -b $path -o $log 2>@1} message]} {
    fail "ngspice failed: $message (see $log)"
}
set handle [open $log]
set text [read $handle]
close $handle
foreach pattern {{[Ee]rror} {doAnalyses} {[Tt]imestep too small} {simulation interrupted}} {
    if {[regexp -line "^.*$pattern.*$" $text line]} {
        fail "ngspice reported a problem: $line"
    }
}
if {[catch {measure::read_table [file join $dir logic_low.dat]} table]} {
    fail $table
}
set t [dict get $table time]
if {[lindex $t end] < $stop * 0.999} {
    fail "the transient ended at [lindex $t end] s, short of $stop s"
}

# Outputs 1 ns before each CLK edge, against the RTL; a level between 20%
# and 80% of the supply counts as a mismatch
set mismatches 0
set mismatch_cycles 0
for {set row 0} {$row < $cycles} {incr row} {
    set moment [expr {$row * $period + $period / 2 - 1e-9}]
    set line [lindex $rows $row]
    set missed 0
    foreach pin $outputs position [lsearch -all $outputs *] {
        set expected [lindex $line [expr {$position + 10}]]
        set level [level_at $t [dict get $table [string tolower $pin]] $moment]
        if {$level > 0.8 * $supply} {
            set read 1
        } elseif {$level < 0.2 * $supply} {
            set read 0
        } else {
            set read x
        }
        if {$read ne $expected} {
            puts "mismatch in cycle [lindex $line 1]: $pin reads $read ([format %.3f $level] V), RTL $expected"
            incr mismatches
            set missed 1
        }
    }
    incr mismatch_cycles $missed
}

# Latest output crossing after a CLK edge, before the inputs move
set latest 0.0
foreach pin $outputs {
    set x [dict get $table [string tolower $pin]]
    set above [expr {[lindex $x 0] > $supply / 2}]
    foreach time $t level $x {
        if {($level > $supply / 2) == $above} {
            continue
        }
        set above [expr {!$above}]
        set since [expr {fmod($time - $period / 2, $period)}]
        if {$time > $period / 2 && $since < $period / 4 && $since > $latest} {
            set latest $since
        }
    }
}

puts "window_start_cycle = $window"
puts "cycles = $cycles"
puts "supply_v = $supply"
puts [format "clock_mhz = %g" [expr {$clock_hz / 1e6}]]
puts [format "clock_to_output_ns = %.2f" [expr {$latest * 1e9}]]
puts "mismatch_cycles = $mismatch_cycles"
puts "mismatches = $mismatches"
