# Lowest source power at which the node at 1.0 V still rises into 1 Mohm at
# the best code, in 0.5 dB steps, each power one run of the sense bench with
# its best code taken from settled runs (every even code, then the odd
# neighbours of the best), and the whole circuit at the best code

set root [pwd]
set dir $env(SIGNOFF_DIR)

# The model puts the sensitivity at -10 dBm to -9.5 dBm, and the front end on
# transistors delivers a little less than the model
set start -9.5
set step 0.5
set floor -20.0
set ceiling 0.0

proc fail {message} {
    puts stderr "sensitivity: $message"
    exit 1
}

# One run of the sense bench at DBM: its best code and the node's rise
proc sense_at {dbm} {
    global root dir
    set name [format "sense_%+.1f" $dbm]
    set log [file join $dir $name.out]
    set ::env(SENSE_DBM) $dbm
    set ::env(SENSE_SETTLED) 1
    set status [catch {exec tclsh [file join $root benches sense.tcl] > $log 2>@1} message]
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {$status} {
        fail "the sense bench stopped at $dbm dBm (see $log): $message"
    }
    if {![regexp -line {^best_code = (\d+)$} $text -> code] ||
            ![regexp -line {^rise_mv_per_us = (\S+)$} $text -> rise] ||
            ![regexp -line {^vmid_bound_mv_per_us = (\S+)$} $text -> bound]} {
        fail "the sense bench printed no result at $dbm dBm (see $log)"
    }
    puts [format "power %+.1f dBm: best code %d, rise %+.4f mV/us, VMID bound %.4f mV/us" $dbm $code $rise $bound]
    return [list $code $rise $bound]
}

# Step down from a rising start until the node falls, or up from a falling one
# until it rises, in steps of COARSE, then halve the last step down to 0.5 dB
# about the change of sign. The node's rise grows with the power at the best
# code, so one change of sign is all there is.
set coarse 0.5
if {[info exists ::env(SENSITIVITY_STEP)]} {
    set coarse $::env(SENSITIVITY_STEP)
}
set results [dict create]
proc rises {dbm} {
    global results
    if {![dict exists $results $dbm]} {
        dict set results $dbm [sense_at $dbm]
    }
    return [expr {[lindex [dict get $results $dbm] 1] > 0}]
}
set dbm $start
set up [expr {![rises $dbm]}]
while 1 {
    set next [expr {$up ? $dbm + $coarse : $dbm - $coarse}]
    if {$next < $floor || $next > $ceiling} {
        fail "no change of sign between $floor dBm and $ceiling dBm"
    }
    if {[rises $next] == $up} {
        break
    }
    set dbm $next
}
# Falling at low, rising at high
set low [expr {$up ? $dbm : $next}]
set high [expr {$up ? $next : $dbm}]
while {$high - $low > $step} {
    set middle [expr {$low + $step * round(($high - $low) / $step / 2.0)}]
    if {[rises $middle]} {
        set high $middle
    } else {
        set low $middle
    }
}

# The lowest rising power and the step below it
set lowest $high
set below $low
lassign [dict get $results $lowest] code rise bound
puts "sensitivity_dbm = $lowest"
puts "sensitivity_code = $code"
puts "sensitivity_rise_mv_per_us = $rise"
puts "sensitivity_vmid_bound_mv_per_us = $bound"
puts "below_dbm = $below"
puts "below_rise_mv_per_us = [lindex [dict get $results $below] 1]"
puts "runs = [dict size $results]"
