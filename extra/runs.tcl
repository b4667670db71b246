# Benches at corners through signoff sim, one run at a time
#
#     tclsh extra/runs.tcl CONFIG OUTPUT_DIR "BENCH ..." "CORNER ..."
#
# Every run leaves BENCH.CORNER.log (what signoff sim printed) and
# BENCH.CORNER.status (exit code and wall seconds) for the record scripts.
# Exits non-zero when any run fails.

if {$argc != 4} {
    puts stderr "usage: tclsh extra/runs.tcl CONFIG OUTPUT_DIR \"BENCH ...\" \"CORNER ...\""
    exit 2
}
lassign $argv config output benches corners
set name [file rootname [file tail $config]]
file mkdir $output

set failed 0
foreach bench $benches {
    foreach corner $corners {
        set log [file join $output $bench.$corner.log]
        set status [file join $output $bench.$corner.status]
        file delete -force $log $status
        puts "runs: $bench at $corner"

        set start [clock milliseconds]
        set code 0
        if {[catch {exec signoff sim $config $bench --corner $corner >& $log} message options]} {
            set code 1
            set error [dict get $options -errorcode]
            if {[lindex $error 0] eq "CHILDSTATUS"} {
                set code [lindex $error 2]
            }
        }
        set seconds [expr {([clock milliseconds] - $start) / 1000.0}]

        # signoff sim can exit 0 and still print no figures, which is a failure too
        set handle [open $log]
        set text [read $handle]
        close $handle
        if {$code == 0 && ![regexp -line "^$bench $corner: \[A-Za-z_\]\\w*=" $text]} {
            set code 1
        }

        set handle [open $status w]
        puts $handle [list exit $code seconds $seconds]
        close $handle
        # The run folder is emptied by the next run of the bench, so a failed
        # run's logs are kept beside its record
        if {$code != 0} {
            set folder [file join build signoff $name.sim.$bench spec $bench $corner]
            foreach path [glob -nocomplain -directory $folder *.log] {
                file copy -force $path [file join $output $bench.$corner.[file tail $path]]
            }
            puts stderr "runs: $bench at $corner failed (exit $code), see $log"
            incr failed
        }
    }
}

if {$failed > 0} {
    puts stderr "runs: $failed of [expr {[llength $benches] * [llength $corners]}] runs failed"
    exit 1
}
