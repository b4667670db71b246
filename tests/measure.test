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

test package-1.1 {package version} -body {
    package present boxtide::measure
} -result 1.0

cleanupTests
