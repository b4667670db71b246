# Edges, peaks and slopes of sampled waveforms for the cold-start bench

namespace eval edges {}

proc edges::check {t values what} {
    if {[llength $t] < 2} {
        error "$what: fewer than two samples"
    }
    if {[llength $values] != [llength $t]} {
        error "$what: [llength $values] values against [llength $t] times"
    }
    foreach value [concat $t $values] {
        if {![string is double -strict $value] || $value != $value} {
            error "$what: \"$value\" is not a number"
        }
    }
}

# Largest value and its time, as {time value}
proc edges::peak {t x} {
    check $t $x peak
    set best_t [lindex $t 0]
    set best [lindex $x 0]
    foreach time $t value $x {
        if {$value > $best} {
            set best $value
            set best_t $time
        }
    }
    return [list $best_t $best]
}

# Value at TIME, linear between samples
proc edges::at {t x time} {
    check $t $x at
    if {$time < [lindex $t 0] || $time > [lindex $t end]} {
        error "at: $time outside [lindex $t 0] to [lindex $t end]"
    }
    set previous_t [lindex $t 0]
    set previous [lindex $x 0]
    foreach now_t $t now $x {
        if {$now_t >= $time} {
            if {$now_t == $previous_t} {
                return $now
            }
            return [expr {$previous + ($now - $previous) * ($time - $previous_t) / ($now_t - $previous_t)}]
        }
        set previous_t $now_t
        set previous $now
    }
}

# Slope over the last WINDOW seconds, per second
proc edges::slope {t x window} {
    check $t $x slope
    set end [lindex $t end]
    set start [expr {$end - $window}]
    if {$window <= 0 || $start < [lindex $t 0]} {
        error "slope: window of $window s does not fit the run"
    }
    return [expr {([lindex $x end] - [at $t $x $start]) / $window}]
}

# Time of the last rise of SIGNAL above half of SUPPLY, or "" when SIGNAL
# is not high at the end. A signal that is never low has no rise either.
proc edges::last_rise {t signal supply} {
    check $t $signal last_rise
    check $t $supply last_rise
    set rise ""
    set previous_t ""
    set previous ""
    foreach time $t level $signal node $supply {
        set margin [expr {$level - $node / 2.0}]
        if {$previous ne "" && $previous <= 0 && $margin > 0} {
            set rise [expr {$previous_t + ($time - $previous_t) * (-$previous) / ($margin - $previous)}]
        }
        set previous_t $time
        set previous $margin
    }
    if {$previous <= 0} {
        return ""
    }
    return $rise
}
