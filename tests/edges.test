# Tests of records/edges.tcl, the edge and peak measures of the cold-start record

package require tcltest 2.5
namespace import ::tcltest::test

source [file join [file dirname [info script]] .. records edges.tcl]

# Peak
test peak-known "largest value and its time" -body {
    edges::peak {0 1 2 3} {0.2 1.4 0.9 1.1}
} -result {1 1.4}

test peak-order "the peak is found wherever it sits" -body {
    list [edges::peak {0 1 2} {3.0 2.0 1.0}] [edges::peak {0 1 2} {1.0 2.0 3.0}]
} -result {{0 3.0} {2 3.0}}

# Value at a time and slope
test at-between "linear between samples" -body {
    edges::at {0 1e-6 2e-6} {0.0 1.0 3.0} 1.5e-6
} -result 2.0

test at-outside "a time outside the run fails" -body {
    edges::at {0 1 2} {0 1 2} 3
} -returnCodes error -match glob -result {at: 3 outside*}

test slope-sign "a falling node gives a negative slope" -body {
    format "%.1f %.1f" [edges::slope {0 1e-6 2e-6} {1.0 1.2 1.4} 1e-6] [edges::slope {0 1e-6 2e-6} {1.4 1.2 1.0} 1e-6]
} -result {200000.0 -200000.0}

test slope-window "a window longer than the run fails" -body {
    edges::slope {0 1e-6} {0 1} 2e-6
} -returnCodes error -match glob -result {slope: window*}

# Last rise above half of the supply
test rise-known "crossing interpolated between samples" -body {
    edges::last_rise {0 1 2 3} {0.0 0.2 0.8 1.0} {1.0 1.0 1.0 1.0}
} -result 1.5

test rise-last "a glitch before the real rise is passed over" -body {
    edges::last_rise {0 1 2 3 4 5} {0.0 0.9 0.1 0.1 0.9 1.0} {1.0 1.0 1.0 1.0 1.0 1.0}
} -result 3.5

test rise-supply "the threshold follows the supply" -body {
    edges::last_rise {0 1 2} {0.4 0.4 0.4} {1.0 1.0 0.6}
} -result 1.5

test rise-low-end "a signal low at the end has no rise" -body {
    edges::last_rise {0 1 2 3} {0.0 1.0 1.0 0.0} {1.0 1.0 1.0 1.0}
} -result {}

test rise-falling "a falling edge is not a rise" -body {
    edges::last_rise {0 1 2} {1.0 0.2 0.0} {1.0 1.0 1.0}
} -result {}

# Missing and garbled input
test garbled-value "a value that is not a number fails" -body {
    edges::peak {0 1 2} {0.1 abc 0.3}
} -returnCodes error -match glob -result {peak: "abc" is not a number}

test garbled-nan "NaN fails" -body {
    edges::last_rise {0 1} {0 NaN} {1 1}
} -returnCodes error -match glob -result {*"NaN" is not a number}

test missing-samples "columns of unequal length fail" -body {
    edges::peak {0 1 2} {0.1 0.2}
} -returnCodes error -match glob -result {peak: 2 values against 3 times}

test missing-run "an empty run fails" -body {
    edges::peak {} {}
} -returnCodes error -match glob -result {peak: fewer than two samples}

# Run alone (make coldstart), a failure must stop the target
set failed $::tcltest::numTests(Failed)
tcltest::cleanupTests
if {$failed > 0 && [file normalize [info script]] eq [file normalize $::argv0]} {
    exit 1
}
