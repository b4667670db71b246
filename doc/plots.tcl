# Datasheet plots from a sign-off run's bench logs and values
# Usage: tclsh doc/plots.tcl ?RUN_FOLDER?   (default build/signoff/boxtide); needs gnuplot

set run [expr {$argc > 0 ? [lindex $argv 0] : "build/signoff/boxtide"}]
set out [file join [file dirname [info script]]]
set corners {tt ss_cold ff_hot}

proc bench_log {bench corner} {
    global run
    set log [file join $run spec $bench $corner command.log]
    if {![file exists $log]} {
        error "no log $log"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    return $text
}

# Pairs of numbers from the lines of a bench log that match PATTERN
proc points {bench corner pattern count} {
    set points {}
    foreach {- x y} [regexp -all -inline -line $pattern [bench_log $bench $corner]] {
        lappend points $x $y
    }
    if {[llength $points] < 2 * $count} {
        error "expected $count points or more in the $bench log at $corner, found [expr {[llength $points] / 2}]"
    }
    return $points
}

# One figure of the run's spec/values.csv
proc figure {row corner} {
    global run
    set handle [open [file join $run spec values.csv]]
    set text [read $handle]
    close $handle
    if {![regexp -line "^$row,$corner,(\[^,\]+)," $text -> value]} {
        error "no value of $row at $corner in values.csv"
    }
    return $value
}

# SERIES is a list of label, style and points
proc plot {name title xlabel ylabel xrange series} {
    global out
    set script "set terminal pngcairo size 640,400 font 'sans,10' noenhanced\n"
    append script "set output '[file join $out $name.png]'\n"
    append script "set title '$title'\nset xlabel '$xlabel'\nset ylabel '$ylabel'\nset grid\nset key below\n"
    if {$xrange ne ""} {
        append script "set xrange \[$xrange\]\n"
    }
    set plots {}
    set index 0
    foreach {label style points} $series {
        set data [file join $out $name.$index.dat]
        set handle [open $data w]
        foreach {x y} $points {
            puts $handle "$x $y"
        }
        close $handle
        lappend plots "'$data' using 1:2 with $style title '$label'"
        incr index
    }
    append script "plot [join $plots {, }]\n"
    set handle [open [file join $out $name.gp] w]
    puts $handle $script
    close $handle
    exec gnuplot [file join $out $name.gp]
    for {set index 0} {$index < [llength $series] / 3} {incr index} {
        file delete [file join $out $name.$index.dat]
    }
    file delete [file join $out $name.gp]
}

# Efficiency against source power: the model at each power's best code, and
# the settled front end on transistors at 0 dBm
set series {}
foreach corner $corners {
    lappend series "$corner, model" linespoints \
        [points model $corner {^power +([-+0-9]+) dBm: best code +\d+, node \S+ V, efficiency ([-0-9.]+) %} 11]
}
foreach corner $corners {
    lappend series "$corner, extracted core" points [list 0 [figure efficiency $corner]]
}
plot efficiency_by_power "Efficiency into 5 kohm at the best code of each power" "source power (dBm)" \
    "efficiency (%)" "-21:1" $series

# Efficiency and return loss against code at 0 dBm, from the model's settled node
set series {}
foreach corner $corners {
    set efficiencies {}
    foreach {code node} [points model $corner {^0 dBm sweep code (\d+) settled_v (\S+)} 16] {
        lappend efficiencies $code [expr {100 * $node * $node / 5.0}]
    }
    lappend series "$corner, model" linespoints $efficiencies
}
foreach corner $corners {
    lappend series "$corner, extracted core, 60 ns from 1.0 V" points \
        [points harvest $corner {^sweep code +(\d+): ([-0-9.]+) %} 6]
}
plot efficiency_by_code "Efficiency at 0 dBm into 5 kohm against the tuning code" "tuning code" "efficiency (%)" \
    "-0.5:15.5" $series

set series {}
foreach corner $corners {
    lappend series "$corner, model" linespoints \
        [points model $corner {^0 dBm sweep code (\d+) settled_v \S+ rise_mv_per_us \S+ amplitude_v \S+ pin_mw \S+ rl_db (\S+)} 16]
}
plot return_loss_by_code "Return loss at 0 dBm into 5 kohm against the tuning code (model)" "tuning code" \
    "return loss (dB)" "-0.5:15.5" $series

# Node rise at -12 dBm against code, front end on transistors
set series {}
foreach corner $corners {
    lappend series $corner linespoints [points sense $corner {^sweep code +(\d+): ([-+0-9.]+) mV/us} 16]
}
plot rise_by_code "Node rise at -12 dBm into 1 Mohm from 1.0 V, extracted core, 40 ns runs" "tuning code" \
    "node rise (mV/us)" "-0.5:15.5" $series

# Detector thresholds after trim at each corner
set rising {}
set falling {}
set index 0
foreach corner $corners {
    set threshold [figure detector_threshold $corner]
    lappend rising $index $threshold
    lappend falling $index [expr {$threshold - 1e-3 * [figure detector_hysteresis $corner]}]
    incr index
}
plot detector_thresholds "Detector thresholds after trim (0 tt, 1 ss_cold, 2 ff_hot)" "corner" "VSTORE (V)" \
    "-0.5:2.5" [list rising linespoints $rising falling linespoints $falling]
