# Tuning bank on the core: capacitance between SECP and SECN by code, with the
# rectifier at rest, whose cross-coupled pairs give the conductance either sign

source [file join [file dirname [info script]] harvester.tcl]

set rows [harvester::bank_admittance]
set steps {}
set previous ""
foreach row $rows {
    lassign $row code g c
    puts [format "code %2d: %.2f fF, %.2f uS" $code [expr {$c * 1e15}] [expr {$g * 1e6}]]
    if {$previous ne ""} {
        lappend steps [expr {($c - $previous) * 1e15}]
    }
    set previous $c
}

# The search climbs from code to code, so the capacitance must rise with it
puts [format "c_code0_ff = %.3f" [expr {[lindex $rows 0 2] * 1e15}]]
puts [format "c_code15_ff = %.3f" [expr {[lindex $rows end 2] * 1e15}]]
puts [format "step_min_ff = %.3f" [tcl::mathfunc::min {*}$steps]]
puts [format "step_max_ff = %.3f" [tcl::mathfunc::max {*}$steps]]
