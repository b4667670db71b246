# Datasheet plots from a sign-off run's bench logs: efficiency and node rise against the tuning code
# Usage: tclsh doc/plots.tcl ?RUN_FOLDER?   (default build/signoff/boxtide); needs gnuplot

set run [expr {$argc > 0 ? [lindex $argv 0] : "build/signoff/boxtide"}]
set out [file join [file dirname [info script]]]

# Sweep lines of one bench at one corner
proc sweep {run bench corner pattern} {
    set log [file join $run spec $bench $corner command.log]
    if {![file exists $log]} {
        error "no log $log"
    }
    set handle [open $log]
    set points {}
    foreach line [split [read $handle] \n] {
        if {[regexp $pattern $line -> code value]} {
            lappend points $code $value
        }
    }
    close $handle
    if {[llength $points] != 32} {
        error "expected 16 sweep points in $log, found [expr {[llength $points] / 2}]"
    }
    return $points
}

proc plot {name title ylabel series} {
    global out
    set script "set terminal pngcairo size 640,400 font 'sans,10' noenhanced\n"
    append script "set output '[file join $out $name.png]'\n"
    append script "set title '$title'\nset xlabel 'tuning code'\nset ylabel '$ylabel'\nset grid\nset xrange \[-0.5:15.5\]\nset key bottom center\n"
    set plots {}
    foreach {label points} $series {
        set data [file join $out $name.$label.dat]
        set handle [open $data w]
        foreach {code value} $points {
            puts $handle "$code $value"
        }
        close $handle
        lappend plots "'$data' using 1:2 with linespoints title '$label'"
    }
    append script "plot [join $plots {, }]\n"
    set handle [open [file join $out $name.gp] w]
    puts $handle $script
    close $handle
    exec gnuplot [file join $out $name.gp]
    foreach {label points} $series {
        file delete [file join $out $name.$label.dat]
    }
    file delete [file join $out $name.gp]
}

set corners {tt ss_cold ff_hot}
set series {}
foreach corner $corners {
    lappend series $corner [sweep $run harvest $corner {^sweep code +(\d+): ([-0-9.]+) %}]
}
plot efficiency_by_code "Front end with the extracted core at 0 dBm into 5 kohm, 60 ns runs from 1.0 V" "efficiency (%)" $series

set series {}
foreach corner $corners {
    lappend series $corner [sweep $run sense $corner {^sweep code +(\d+): ([-+0-9.]+) mV/us}]
}
plot rise_by_code "Front end with the extracted core at -12 dBm into 1 Mohm, node at 1.0 V, VMID from 0.56 V, 60 ns runs" "node rise (mV/us)" $series
