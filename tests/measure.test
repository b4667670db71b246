# Tests of the waveform measurements

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure measure.tcl]
set cases [file join $root tests cases]

# Helpers

# Expected results are written as values, then +- and an absolute tolerance.
proc within {expected actual} {
    set values [lrange $expected 0 end-2]
    set tolerance [lindex $expected end]
    if {[lindex $expected end-1] ne "+-" || [llength $values] != [llength $actual]} {
        return 0
    }
    foreach want $values got $actual {
        if {![string is double -strict $got] || abs($got - $want) > $tolerance} {
            return 0
        }
    }
    return 1
}
customMatch within within

proc case {name} {
    file join $::cases $name
}

proc column {file name} {
    global tables
    if {![info exists tables($file)]} {
        set tables($file) [measure::read_table [case $file]]
    }
    return [dict get $tables($file) $name]
}

set f0 5.8e9

# Reading tables

test read_table-1.1 {names of an ngspice wrdata table} -body {
    dict keys [measure::read_table [case table.dat]]
} -result {time v(in) v(out) i(v1)}

test read_table-1.2 {rows of an ngspice wrdata table} -body {
    set table [measure::read_table [case table.dat]]
    list [llength [dict get $table time]] [lindex [dict get $table i(v1)] 2]
} -result {5 -7.27756066e-05}

test read_table-2.1 {missing file fails} -body {
    measure::read_table [case missing.dat]
} -returnCodes error -match glob -result {no such table*}

test read_table-2.2 {empty file fails} -body {
    measure::read_table [case empty.dat]
} -returnCodes error -match glob -result {*is empty}

test read_table-2.3 {names without rows fail} -body {
    measure::read_table [case header_only.dat]
} -returnCodes error -match glob -result {*has no rows}

test read_table-2.4 {short row fails} -body {
    measure::read_table [case short_row.dat]
} -returnCodes error -match glob -result {*:4: 3 fields, expected 4}

test read_table-2.5 {garbled field fails} -body {
    measure::read_table [case garbled_field.dat]
} -returnCodes error -match glob -result {*:5: v(out) is not a finite number*}

test read_table-2.6 {nan field fails} -body {
    measure::read_table [case nan_field.dat]
} -returnCodes error -match glob -result {*:4: v(out) is not a finite number*}

test read_table-2.7 {table written without wr_vecnames fails} -body {
    measure::read_table [case no_names.dat]
} -returnCodes error -match glob -result {*not time}

test read_table-2.8 {table written without wr_singlescale fails} -body {
    measure::read_table [case repeated_time.dat]
} -returnCodes error -match glob -result {*repeated column names*}

# Windows

test window-1.1 {last cycles end at the last point} -body {
    measure::window {0 1 2 3 4 5 6 7 8 9 10} 3 0.5
} -result {4.0 10}

test window-1.2 {window as long as the data} -body {
    measure::window {0 1 2 3 4 5 6 7 8 9 10} 5 0.5
} -result {0.0 10}

test window-2.1 {window longer than the data fails} -body {
    measure::window {0 1 2 3 4 5 6 7 8 9 10} 6 0.5
} -returnCodes error -match glob -result {*longer than the data*}

test window-2.2 {empty time fails} -body {
    measure::window {} 1 0.5
} -returnCodes error -result {time is empty}

test window-2.3 {zero cycles fail} -body {
    measure::window {0 1 2} 0 0.5
} -returnCodes error -match glob -result {cycles must be*}

test window-2.4 {time going back fails} -body {
    measure::window {0 1 3 2 4} 1 0.5
} -returnCodes error -match glob -result {time does not increase*}

test window-2.5 {garbled time fails} -body {
    measure::window {0 1 2x 3 4} 1 0.5
} -returnCodes error -match glob -result {time is not a finite number*}

# Phasors and impedance

test phasor-1.1 {sine with offset and harmonic on a non-uniform grid} -body {
    measure::phasor [column port.dat time] [column port.dat v(rfin)] $f0 5
} -match within -result {0.389711 0.225 +- 2e-4}

test phasor-1.2 {minus sine is a quarter cycle ahead} -body {
    set t [column port.dat time]
    set v [lmap time $t {expr {-sin(2.0 * acos(-1.0) * $f0 * $time)}}]
    measure::phasor $t $v $f0 5
} -match within -result {0.0 1.0 +- 1e-3}

test phasor-2.1 {unequal lengths fail} -body {
    measure::phasor {0 1e-10 2e-10} {1 2} $f0 1
} -returnCodes error -match glob -result {signal has 2 points*}

test phasor-2.2 {window longer than the data fails} -body {
    measure::phasor [column port.dat time] [column port.dat v(rfin)] $f0 7
} -returnCodes error -match glob -result {*longer than the data*}

test impedance-1.1 {inductive load} -body {
    measure::impedance [column port.dat time] [column port.dat v(rfin)] \
        [column port.dat i(vind)] $f0 5
} -match within -result {30.0 40.0 +- 0.05}

test impedance-1.2 {capacitive load} -body {
    measure::impedance [column port.dat time] [column port.dat v(rfin)] \
        [column port.dat i(vcap)] $f0 5
} -match within -result {20.0 -15.0 +- 0.05}

test impedance-2.1 {zero current fails} -body {
    set t [column port.dat time]
    measure::impedance $t [column port.dat v(rfin)] [lmap time $t {expr {0.0}}] $f0 5
} -returnCodes error -result {current has no fundamental}

test impedance-2.2 {garbled current fails} -body {
    measure::impedance {0 1e-10 2e-10} {1 2 3} {1 - 3} $f0 1
} -returnCodes error -match glob -result {current is not a finite number*}

# Match and source

test return_loss_db-1.1 {50 ohm is matched} -body {
    expr {[measure::return_loss_db {50 0} 50] > 60.0}
} -result 1

test return_loss_db-1.2 {100 ohm} -body {
    measure::return_loss_db {100 0} 50
} -match within -result {9.5424 +- 1e-4}

test return_loss_db-1.3 {inductive 30 + j40 ohm} -body {
    measure::return_loss_db {30 40} 50
} -match within -result {6.0206 +- 1e-4}

test return_loss_db-1.4 {capacitive 20 - j15 ohm} -body {
    measure::return_loss_db {20 -15} 50
} -match within -result {6.5854 +- 1e-4}

test return_loss_db-2.1 {impedance without reactance fails} -body {
    measure::return_loss_db 50 50
} -returnCodes error -match glob -result {impedance must be a pair*}

test return_loss_db-2.2 {zero reference fails} -body {
    measure::return_loss_db {50 0} 0
} -returnCodes error -match glob -result {reference impedance must be positive*}

test available_power_w-1.1 {0 dBm and -12 dBm} -body {
    list [measure::available_power_w 0] [measure::available_power_w -12]
} -match within -result {1e-3 6.30957e-5 +- 1e-10}

test available_power_w-2.1 {garbled power fails} -body {
    measure::available_power_w 0dBm
} -returnCodes error -match glob -result {source power is not a finite number*}

test source_amplitude_v-1.1 {open-circuit peak of a 50 ohm source} -body {
    list [measure::source_amplitude_v 0 50] [measure::source_amplitude_v -12 50]
} -match within -result {0.632456 0.158866 +- 1e-6}

test source_amplitude_v-2.1 {empty resistance fails} -body {
    measure::source_amplitude_v 0 {}
} -returnCodes error -match glob -result {source resistance is not a finite number*}

# Averages and power

test mean-1.1 {edges interpolated on a non-uniform grid} -body {
    measure::mean {0 1 3 4} {0 2 2 6} 0.5 3.5
} -match within -result {2.083333 +- 1e-6}

test mean-2.1 {window before the data fails} -body {
    measure::mean {0 1 3 4} {0 2 2 6} -0.5 3.5
} -returnCodes error -match glob -result {*outside the data*}

test mean-2.2 {reversed window fails} -body {
    measure::mean {0 1 3 4} {0 2 2 6} 3.5 0.5
} -returnCodes error -match glob -result {*not after its start*}

test mean-2.3 {empty signal fails} -body {
    measure::mean {0 1 3 4} {} 0.5 3.5
} -returnCodes error -result {signal is empty}

test average_power-1.1 {power keeps the sign of the current} -body {
    list [measure::average_power {0 1 2 3} {2 2 2 2} {0 1 1 0} 0.5 2.5] \
        [measure::average_power {0 1 2 3} {2 2 2 2} {0 -1 -1 0} 0.5 2.5]
} -match within -result {1.75 -1.75 +- 1e-9}

test average_power-2.1 {window after the data fails} -body {
    measure::average_power {0 1 2 3} {2 2 2 2} {0 1 1 0} 0.5 3.5
} -returnCodes error -match glob -result {*outside the data*}

# Efficiency

test efficiency_pct-1.1 {load alone at 1.0 V into 5 kohm} -body {
    measure::efficiency_pct [column storage.dat time] [column storage.dat v(load)] \
        [column storage.dat v(load)] 5e3 1e-9 1e-3 $f0 10
} -match within -result {20.0 +- 1e-9}

test efficiency_pct-1.2 {capacitor rising at 0.1 V/us adds its charge} -body {
    measure::efficiency_pct [column storage.dat time] [column storage.dat v(store_up)] \
        [column storage.dat v(load)] 5e3 1e-9 1e-3 $f0 10
} -match within -result {30.0 +- 0.2}

test efficiency_pct-1.3 {capacitor falling at 0.1 V/us lowers the figure} -body {
    measure::efficiency_pct [column storage.dat time] [column storage.dat v(store_down)] \
        [column storage.dat v(load)] 5e3 1e-9 1e-3 $f0 10
} -match within -result {10.0 +- 0.2}

test efficiency_pct-1.4 {capacitor feeding the load alone reads zero} -body {
    measure::efficiency_pct [column storage.dat time] [column storage.dat v(store_drain)] \
        [column storage.dat v(store_drain)] 5e3 1e-9 1e-3 $f0 10
} -match within -result {0.0 +- 0.2}

test efficiency_pct-2.1 {one cycle fails} -body {
    measure::efficiency_pct [column storage.dat time] [column storage.dat v(store_up)] \
        [column storage.dat v(load)] 5e3 1e-9 1e-3 $f0 1
} -returnCodes error -match glob -result {cycles must be*}

test efficiency_pct-2.2 {window longer than the data fails} -body {
    measure::efficiency_pct [column storage.dat time] [column storage.dat v(store_up)] \
        [column storage.dat v(load)] 5e3 1e-9 1e-3 $f0 13
} -returnCodes error -match glob -result {*longer than the data*}

test efficiency_pct-2.3 {zero available power fails} -body {
    measure::efficiency_pct [column storage.dat time] [column storage.dat v(store_up)] \
        [column storage.dat v(load)] 5e3 1e-9 0 $f0 10
} -returnCodes error -match glob -result {available power must be positive*}

# Rise of the storage node

test rise_mv_per_us-1.1 {0.5 nA net into 1 nF under large ripple} -body {
    measure::rise_mv_per_us [column current.dat time] [column current.dat i(vstore)] 1e-9 $f0 100
} -match within -result {0.0005 +- 1e-5}

test rise_mv_per_us-1.2 {leakage below the net current} -body {
    measure::rise_mv_per_us [column current.dat time] [column current.dat i(vstore)] 1e-9 $f0 100 0.3e-9
} -match within -result {0.0002 +- 1e-5}

test rise_mv_per_us-1.3 {leakage above the net current turns the rise negative} -body {
    measure::rise_mv_per_us [column current.dat time] [column current.dat i(vstore)] 1e-9 $f0 100 0.8e-9
} -match within -result {-0.0003 +- 1e-5}

test rise_mv_per_us-2.1 {window longer than the data fails} -body {
    measure::rise_mv_per_us [column current.dat time] [column current.dat i(vstore)] 1e-9 $f0 104
} -returnCodes error -match glob -result {*longer than the data*}

test rise_mv_per_us-2.2 {negative leakage fails} -body {
    measure::rise_mv_per_us [column current.dat time] [column current.dat i(vstore)] 1e-9 $f0 100 -1e-9
} -returnCodes error -match glob -result {leakage must not be negative*}

test rise_mv_per_us-2.3 {garbled leakage fails} -body {
    measure::rise_mv_per_us [column current.dat time] [column current.dat i(vstore)] 1e-9 $f0 100 0.3n
} -returnCodes error -match glob -result {leakage is not a finite number*}

# Settled supply current

test settled_mean-1.1 {slow ramp inside the tolerance} -body {
    set t [lmap k [lsearch -all [lrepeat 101 0] 0] {expr {0.1 * $k}}]
    set x [lmap time $t {expr {2.0 + 0.1 * $time}}]
    measure::settled_mean $t $x 2.0 8.0 0.5
} -match within -result {2.5 +- 1e-9}

test settled_mean-1.2 {ripple over whole cycles averages out} -body {
    measure::settled_mean [column current.dat time] [column current.dat i(vstore)] \
        [expr {3.0 / $f0}] [expr {103.0 / $f0}] 1e-9
} -match within -result {0.5e-9 +- 2e-11}

test settled_mean-2.1 {rising current fails} -body {
    measure::settled_mean {0 1 2 3 4} {1.0 1.2 1.4 1.6 1.8} 0 4 0.3
} -returnCodes error -match glob -result {not settled: the mean moves from 1.2 to 1.6*}

test settled_mean-2.2 {falling current fails} -body {
    measure::settled_mean {0 1 2 3 4} {1.8 1.6 1.4 1.2 1.0} 0 4 0.3
} -returnCodes error -match glob -result {not settled: the mean moves from 1.6 to 1.2*}

test settled_mean-2.3 {garbled current fails} -body {
    measure::settled_mean {0 1 2 3 4} {1.0 1.0 -nan 1.0 1.0} 0 4 0.3
} -returnCodes error -match glob -result {signal is not a finite number*}

test settled_mean-2.4 {zero tolerance fails} -body {
    measure::settled_mean {0 1 2 3 4} {1.0 1.0 1.0 1.0 1.0} 0 4 0
} -returnCodes error -match glob -result {tolerance must be positive*}

# Extra draw of the whole circuit

test extra_draw_a-1.1 {150 nA more drawn in the whole circuit, both orders} -body {
    set t [column current.dat time]
    set alone [column current.dat i(vstore)]
    set whole [lmap current $alone {expr {$current - 150e-9}}]
    list [measure::extra_draw_a $t $alone $t $whole $f0 100] \
        [measure::extra_draw_a $t $whole $t $alone $f0 100]
} -match within -result {150e-9 -150e-9 +- 2e-11}

test extra_draw_a-1.2 {each run keeps its own grid and window} -body {
    set t [column current.dat time]
    set alone [column current.dat i(vstore)]
    set whole [lmap current $alone {expr {$current - 150e-9}}]
    set half [expr {[llength $t] / 2}]
    set t_whole [lmap time [lrange $t $half end] {expr {$time + 1e-6}}]
    measure::extra_draw_a $t $alone $t_whole [lrange $whole $half end] $f0 40
} -match within -result {150e-9 +- 2e-11}

test extra_draw_a-2.1 {window longer than the whole-circuit run fails} -body {
    set t [column current.dat time]
    set alone [column current.dat i(vstore)]
    set half [expr {[llength $t] / 2}]
    measure::extra_draw_a $t $alone [lrange $t $half end] [lrange $alone $half end] $f0 100
} -returnCodes error -match glob -result {*longer than the data*}

test extra_draw_a-2.2 {garbled current fails} -body {
    measure::extra_draw_a {0 1e-10 2e-10} {1 2 3} {0 1e-10 2e-10} {1 x 3} $f0 1
} -returnCodes error -match glob -result {current in the whole circuit is not a finite number*}

# Picking results

test worst-1.1 {smaller of two, both orders} -body {
    list [measure::worst {3.5 1.25}] [measure::worst {1.25 3.5}]
} -result {1.25 1.25}

test worst-1.2 {larger of two, both orders} -body {
    list [measure::worst {3.5 1.25} max] [measure::worst {1.25 3.5} max]
} -result {3.5 3.5}

test worst-1.3 {negative values} -body {
    list [measure::worst {-2 5 -7} min] [measure::worst {-2 5 -7} max]
} -result {-7 5}

test worst-2.1 {empty list fails} -body {
    measure::worst {}
} -returnCodes error -result {values is empty}

test worst-2.2 {non-numeric entry fails} -body {
    measure::worst {1.0 n/a}
} -returnCodes error -match glob -result {values is not a finite number*}

test worst-2.3 {unknown sense fails} -body {
    measure::worst {1.0 2.0} mean
} -returnCodes error -match glob -result {sense must be min or max*}

test best_index-1.1 {largest of two, both orders} -body {
    list [measure::best_index {10.5 22.0}] [measure::best_index {22.0 10.5}]
} -result {1 0}

test best_index-1.2 {largest in the middle} -body {
    measure::best_index {2 7 4}
} -result 1

test best_index-2.1 {empty list fails} -body {
    measure::best_index {}
} -returnCodes error -result {values is empty}

test best_index-2.2 {non-numeric entry fails} -body {
    measure::best_index {1.0 {}}
} -returnCodes error -match glob -result {values is not a finite number*}

test best_code-1.1 {largest of two, both orders} -body {
    list [measure::best_code {4 10.5 9 22.0}] [measure::best_code {4 22.0 9 10.5}]
} -result {9 4}

test best_code-1.2 {lower code on a tie, in any order} -body {
    list [measure::best_code {7 1.5 3 1.5 5 0.5}] [measure::best_code {3 1.5 7 1.5}]
} -result {3 3}

test best_code-2.1 {empty dict fails} -body {
    measure::best_code {}
} -returnCodes error -result {values is empty}

test best_code-2.2 {non-numeric value fails} -body {
    measure::best_code {3 1.0 4 n/a}
} -returnCodes error -match glob -result {values is not a finite number*}

# Hill climb over the codes

# Climb over EFFICIENCY, a list of values by code from 0. Returns the best
# code, the codes run in order and the number of rounds; a code asked for
# twice fails.
proc climb {efficiency} {
    set results {}
    set runs {}
    set rounds 0
    while {[llength [set codes [measure::climb_codes $results]]] > 0} {
        incr rounds
        foreach code $codes {
            if {[dict exists $results $code]} {
                error "code $code asked for twice"
            }
            dict set results $code [lindex $efficiency $code]
            lappend runs $code
        }
    }
    return [list [measure::best_code $results] $runs $rounds]
}

# Problems with one climb whose best code should be PEAK: an empty list when
# it ended there with both neighbours run in fewer than ten runs
proc climb_problems {efficiency peak} {
    lassign [climb $efficiency] best runs
    set problems {}
    if {$best != $peak} {
        lappend problems "ended at $best"
    }
    foreach code [list [expr {$peak - 1}] [expr {$peak + 1}]] {
        if {$code >= 0 && $code < [llength $efficiency] && $code ni $runs} {
            lappend problems "neighbour $code not run"
        }
    }
    if {[llength $runs] >= 10} {
        lappend problems "[llength $runs] runs"
    }
    if {[llength $problems] > 0} {
        return [list "peak $peak at {$efficiency}: [join $problems {, }]"]
    }
    return {}
}

# Single peak at PEAK falling by LEFT a code below it and RIGHT a code above
proc peak {peak left right} {
    set efficiency {}
    for {set code 0} {$code < 16} {incr code} {
        lappend efficiency [expr {20.0 - ($code < $peak ? $left * ($peak - $code) : $right * ($code - $peak))}]
    }
    return $efficiency
}

test climb_codes-1.1 {first round is the start codes} -body {
    list [measure::climb_codes {}] [measure::climb_codes {} {9 2 9}]
} -result {{3 7 11} {2 9}}

test climb_codes-1.2 {single peak at every code, even and lopsided} -body {
    set problems {}
    for {set peak 0} {$peak < 16} {incr peak} {
        foreach {left right} {1.0 1.0 0.2 3.0 3.0 0.2 0.05 0.07} {
            lappend problems {*}[climb_problems [peak $peak $left $right] $peak]
        }
    }
    set problems
} -result {}

test climb_codes-1.3 {peak at the bank's ends, rising or falling over every code} -body {
    set rising [peak 15 1.0 1.0]
    set falling [lreverse $rising]
    list [lindex [climb $rising] 0] [lindex [climb $falling] 0] \
        {*}[climb_problems $rising 15] {*}[climb_problems $falling 0]
} -result {15 0}

test climb_codes-1.4 {every order of the values of a single peak} -body {
    # The climb sees only comparisons, so these 2^15 orders cover every single
    # peak over 16 codes. Bit k of MASK says whether the k-th smallest value
    # goes to the next code up from 0 or the next code down from 15.
    set problems {}
    set worst 0
    for {set mask 0} {$mask < 1 << 15} {incr mask} {
        set efficiency [lrepeat 16 15]
        set low 0
        set high 15
        for {set bit 0} {$bit < 15} {incr bit} {
            if {$mask >> $bit & 1} {
                lset efficiency $low $bit
                incr low
            } else {
                lset efficiency $high $bit
                incr high -1
            }
        }
        lappend problems {*}[climb_problems $efficiency $low]
        set worst [expr {max($worst, [llength [lindex [climb $efficiency] 1]])}]
    }
    list [lrange $problems 0 4] $worst
} -result {{} 8}

test climb_codes-1.5 {top two values on neighbouring codes, both orders} -body {
    set problems {}
    for {set code 0} {$code < 15} {incr code} {
        set efficiency [peak $code 1.0 1.0]
        lset efficiency [expr {$code + 1}] 19.99
        lappend problems {*}[climb_problems $efficiency $code]
        lset efficiency $code 19.99
        lset efficiency [expr {$code + 1}] 20.0
        lappend problems {*}[climb_problems $efficiency [expr {$code + 1}]]
    }
    set problems
} -result {}

test climb_codes-1.6 {two peaks: ends at one with both neighbours run} -body {
    set efficiency {1 5 2 1 1 1 1 1 1 1 1 1 2 6 2 1}
    lassign [climb $efficiency] best runs
    list $best [expr {[expr {$best - 1}] in $runs && [expr {$best + 1}] in $runs}]
} -result {1 1}

test climb_codes-2.1 {code outside the bank fails} -body {
    measure::climb_codes {3 1.0 16 2.0}
} -returnCodes error -result {code must be a whole number from 0 to 15: "16"}

test climb_codes-2.2 {non-numeric efficiency fails} -body {
    measure::climb_codes {3 1.0 7 {}}
} -returnCodes error -match glob -result {values is not a finite number*}

test climb_codes-2.3 {start code outside the bank fails} -body {
    measure::climb_codes {} {-1 7}
} -returnCodes error -result {code must be a whole number from 0 to 15: "-1"}

test package-1.1 {package version} -body {
    package present boxtide::measure
} -result 1.0

cleanupTests
