# Waveform measurements for the harvester testbenches

package require Tcl 8.6
package provide boxtide::measure 1.0

namespace eval measure {}

# Argument checks

proc measure::number {value what} {
    # Inf - Inf and any NaN raise an error in expr, so this also rejects them
    if {![string is double -strict $value] || [catch {expr {$value - $value}}]} {
        error "$what is not a finite number: \"$value\""
    }
    return $value
}

proc measure::positive {value what} {
    if {[number $value $what] <= 0} {
        error "$what must be positive: $value"
    }
    return $value
}

proc measure::count {value what minimum} {
    if {![string is entier -strict $value] || $value < $minimum} {
        error "$what must be a whole number of at least $minimum: \"$value\""
    }
    return $value
}

proc measure::numbers {values what} {
    if {[llength $values] == 0} {
        error "$what is empty"
    }
    foreach value $values {
        number $value $what
    }
}

proc measure::complex {value what} {
    if {[llength $value] != 2} {
        error "$what must be a pair {re im}: \"$value\""
    }
    numbers $value $what
    return $value
}

proc measure::series {t args} {
    numbers $t time
    if {[llength $t] < 2} {
        error "time has fewer than two points"
    }
    set previous [lindex $t 0]
    foreach time [lrange $t 1 end] {
        if {$time <= $previous} {
            error "time does not increase at $time s"
        }
        set previous $time
    }

    foreach {values what} $args {
        numbers $values $what
        if {[llength $values] != [llength $t]} {
            error "$what has [llength $values] points, time has [llength $t]"
        }
    }
}

proc measure::span {t t0 t1} {
    number $t0 "window start"
    number $t1 "window end"
    if {$t1 <= $t0} {
        error "window end $t1 s is not after its start $t0 s"
    }
    if {$t0 < [lindex $t 0] || $t1 > [lindex $t end]} {
        error "window $t0 to $t1 s is outside the data, [lindex $t 0] to [lindex $t end] s"
    }
}

# Trapezoid integration

# Time and window are checked by the caller. Both edges are interpolated
# linearly inside their sample interval.
proc measure::integral {t x t0 t1} {
    set sum 0.0
    for {set k 1} {$k < [llength $t]} {incr k} {
        set ta [lindex $t $k-1]
        set tb [lindex $t $k]
        if {$tb <= $t0} {
            continue
        }
        if {$ta >= $t1} {
            break
        }

        set xa [lindex $x $k-1]
        set slope [expr {([lindex $x $k] - $xa) / ($tb - $ta)}]
        set start [expr {max($ta, $t0)}]
        set end [expr {min($tb, $t1)}]
        set mid [expr {($start + $end) / 2.0}]
        set sum [expr {$sum + ($end - $start) * ($xa + $slope * ($mid - $ta))}]
    }
    return $sum
}

proc measure::average {t x t0 t1} {
    return [expr {[integral $t $x $t0 $t1] / ($t1 - $t0)}]
}

# Reading ngspice tables

# Expects wrdata output with wr_singlescale and wr_vecnames set: one line
# of names starting with time, then one row of numbers per time point.
proc measure::read_table {file} {
    if {![file isfile $file]} {
        error "no such table: $file"
    }
    set channel [open $file r]
    set text [string trim [read $channel]]
    close $channel
    if {$text eq ""} {
        error "$file is empty"
    }

    set lines [split $text \n]
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $names 0] ne "time"} {
        error "$file: first column is \"[lindex $names 0]\", not time"
    }
    if {[llength [lsort -unique $names]] != [llength $names]} {
        error "$file: repeated column names in \"$names\""
    }
    if {[llength $lines] < 2} {
        error "$file has no rows"
    }

    set table [dict create]
    foreach name $names {
        dict set table $name {}
    }
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "$file:$line_number: [llength $fields] fields, expected [llength $names]"
        }
        foreach name $names field $fields {
            number $field "$file:$line_number: $name"
            dict lappend table $name $field
        }
    }
    return $table
}

# Windows and phasors

proc measure::window {t ncycles f0} {
    series $t
    count $ncycles cycles 1
    positive $f0 "carrier frequency"
    set end [lindex $t end]
    set start [expr {$end - $ncycles / double($f0)}]
    if {$start < [lindex $t 0]} {
        error "$ncycles cycles at $f0 Hz are longer than the data, [lindex $t 0] to $end s"
    }
    return [list $start $end]
}

# Peak phasor {re im} of v(t) = re cos(wt) - im sin(wt), with t from zero
proc measure::phasor {t v f0 ncycles} {
    series $t $v signal
    lassign [window $t $ncycles $f0] t0 t1
    set omega [expr {2.0 * acos(-1.0) * $f0}]
    set inphase [lmap time $t value $v {expr {$value * cos($omega * $time)}}]
    set quadrature [lmap time $t value $v {expr {$value * sin($omega * $time)}}]
    set re [expr {2.0 * [average $t $inphase $t0 $t1]}]
    set im [expr {-2.0 * [average $t $quadrature $t0 $t1]}]
    return [list $re $im]
}

proc measure::impedance {t v i f0 ncycles} {
    series $t $v voltage $i current
    lassign [phasor $t $v $f0 $ncycles] vre vim
    lassign [phasor $t $i $f0 $ncycles] ire iim
    set norm [expr {$ire**2 + $iim**2}]
    if {$norm == 0} {
        error "current has no fundamental"
    }
    set r [expr {($vre * $ire + $vim * $iim) / $norm}]
    set x [expr {($vim * $ire - $vre * $iim) / $norm}]
    return [list $r $x]
}

# Match and source

# An exact match gives Inf, which is the true figure.
proc measure::return_loss_db {z z0} {
    lassign [complex $z impedance] r x
    positive $z0 "reference impedance"
    set reflected [expr {hypot($r - $z0, $x)}]
    set incident [expr {hypot($r + $z0, $x)}]
    if {$incident == 0} {
        error "impedance $z is the negative of the reference"
    }
    return [expr {-20.0 * log10($reflected / $incident)}]
}

proc measure::available_power_w {dbm} {
    number $dbm "source power"
    return [expr {1e-3 * 10.0**($dbm / 10.0)}]
}

proc measure::source_amplitude_v {dbm r0} {
    positive $r0 "source resistance"
    return [expr {sqrt(8.0 * $r0 * [available_power_w $dbm])}]
}

# Averages and power

proc measure::mean {t x t0 t1} {
    series $t $x signal
    span $t $t0 $t1
    return [average $t $x $t0 $t1]
}

proc measure::average_power {t v i t0 t1} {
    series $t $v voltage $i current
    span $t $t0 $t1
    set power [lmap voltage $v current $i {expr {$voltage * $current}}]
    return [average $t $power $t0 $t1]
}

proc measure::efficiency_pct {t vstore vload rload cstore pavail f0 ncycles} {
    series $t $vstore "storage voltage" $vload "load voltage"
    positive $rload "load resistance"
    positive $cstore "storage capacitance"
    positive $pavail "available power"
    count $ncycles cycles 2
    lassign [window $t $ncycles $f0] t0 t1
    set period [expr {1.0 / $f0}]

    # Load
    set power [lmap voltage $vload {expr {$voltage**2 / $rload}}]
    set load [average $t $power $t0 $t1]

    # Storage capacitor
    # The node is averaged over the first and the last cycle to cancel the
    # ripple. Those averages belong to the cycle centres, NCYCLES - 1 periods
    # apart, so that is the divisor, which keeps a linear ramp exact.
    set first [average $t $vstore $t0 [expr {$t0 + $period}]]
    set last [average $t $vstore [expr {$t1 - $period}] $t1]
    set storage [expr {$cstore * ($last**2 - $first**2) / 2.0 / (($ncycles - 1) * $period)}]

    return [expr {100.0 * ($load + $storage) / $pavail}]
}

proc measure::rise_mv_per_us {t icap cstore f0 ncycles {leak 0.0}} {
    series $t $icap "capacitor current"
    positive $cstore "storage capacitance"
    if {[number $leak leakage] < 0} {
        error "leakage must not be negative: $leak"
    }
    lassign [window $t $ncycles $f0] t0 t1
    set net [expr {[average $t $icap $t0 $t1] - $leak}]

    # V/s to mV/us
    return [expr {$net / $cstore * 1e-3}]
}

# Mean of a current that should have settled. The two halves of the window
# must agree within TOLERANCE, or the state was still moving.
proc measure::settled_mean {t x t0 t1 tolerance} {
    series $t $x signal
    span $t $t0 $t1
    positive $tolerance tolerance
    set middle [expr {($t0 + $t1) / 2.0}]
    set first [average $t $x $t0 $middle]
    set second [average $t $x $middle $t1]
    if {abs($second - $first) > $tolerance} {
        error "not settled: the mean moves from $first to $second over the window"
    }
    return [expr {($first + $second) / 2.0}]
}

# Extra current drawn from the 1 nF by the rest of the circuit: the mean
# current into it over the last NCYCLES of a run without the rest, less the
# same in a run with it. Each run keeps its own time grid.
proc measure::extra_draw_a {t_alone i_alone t_whole i_whole f0 ncycles} {
    series $t_alone $i_alone "current alone"
    series $t_whole $i_whole "current in the whole circuit"
    lassign [window $t_alone $ncycles $f0] start end
    set alone [average $t_alone $i_alone $start $end]
    lassign [window $t_whole $ncycles $f0] start end
    set whole [average $t_whole $i_whole $start $end]
    return [expr {$alone - $whole}]
}

# Picking results

proc measure::worst {values {sense min}} {
    numbers $values values
    switch -- $sense {
        min {return [tcl::mathfunc::min {*}$values]}
        max {return [tcl::mathfunc::max {*}$values]}
        default {error "sense must be min or max: \"$sense\""}
    }
}

proc measure::best_index {values} {
    numbers $values values
    return [lsearch -exact -real $values [tcl::mathfunc::max {*}$values]]
}

# Code of the largest value in a dict of code to value, the lower code on a tie
proc measure::best_code {values} {
    numbers [dict values $values] values
    set best ""
    foreach code [lsort -integer [dict keys $values]] {
        if {$best eq "" || [dict get $values $code] > [dict get $values $best]} {
            set best $code
        }
    }
    return $best
}

# Hill climb over the codes 0 to LAST

# Next round of codes to run, given RESULTS, a dict of each code run so far to
# its efficiency, or an empty list once the climb is done. The first round is
# START. Later rounds step 4, then 2, then 1 either side of the best code, but
# only into the gap between the nearest codes run below and above it, because
# with one peak over the codes the peak lies inside that gap. After a step
# finds a better code, the same step is tried again beyond it, and the step
# halves once both sides are worse. The climb always stops with both
# neighbours of the best code run, even on a curve with two peaks.
proc measure::climb_codes {results {start {3 7 11}} {last 15}} {
    count $last "last code" 1
    foreach code [concat $start [dict keys $results]] {
        if {![string is entier -strict $code] || $code < 0 || $code > $last} {
            error "code must be a whole number from 0 to $last: \"$code\""
        }
    }
    if {[dict size $results] == 0} {
        if {[llength $start] == 0} {
            error "no start codes"
        }
        return [lsort -integer -unique $start]
    }
    set best [best_code $results]

    # Gap around the best code
    set low -1
    set high [expr {$last + 1}]
    foreach code [dict keys $results] {
        if {$code < $best} {
            set low [expr {max($low, $code)}]
        } elseif {$code > $best} {
            set high [expr {min($high, $code)}]
        }
    }

    foreach step {4 2 1} {
        set codes {}
        foreach code [list [expr {$best - $step}] [expr {$best + $step}]] {
            if {$code > $low && $code < $high} {
                lappend codes $code
            }
        }
        if {[llength $codes] > 0} {
            return $codes
        }
    }
    return {}
}
