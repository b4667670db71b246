# Benches at corners through signoff sim, one run at a time
#
#     tclsh records/runs.tcl CONFIG OUTPUT_DIR "BENCH ..." "CORNER ..."
#
# Every run leaves BENCH.CORNER.log (what signoff sim printed) and
# BENCH.CORNER.status (exit code, wall seconds, command and the tree's commit)
# for the record scripts,
# which tell missed rows from failed runs. Exits non-zero when a run printed
# no figures.

if {$argc != 4} {
    puts stderr "usage: tclsh records/runs.tcl CONFIG OUTPUT_DIR \"BENCH ...\" \"CORNER ...\""
    exit 2
}
lassign $argv config output benches corners
set name [file rootname [file tail $config]]
file mkdir $output

# The commit that the run was made on, with a mark where the tree differs from it
if {[catch {exec git rev-parse --short HEAD} commit]} {
    set commit "unknown"
} elseif {![catch {exec git status --porcelain --untracked-files=no} changes] && $changes ne ""} {
    append commit " with changes"
}

set failed 0
foreach bench $benches {
    foreach corner $corners {
        set log [file join $output $bench.$corner.log]
        set status [file join $output $bench.$corner.status]
        file delete -force $log $status {*}[glob -nocomplain -directory $output $bench.$corner.*.log $bench.${corner}_sample_*.log]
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

        set handle [open $status w]
        puts $handle [list exit $code seconds $seconds command "signoff sim $config $bench --corner $corner" commit $commit]
        close $handle

        # signoff sim exits 1 on a missed row as well as on a failed run
        set handle [open $log]
        set text [read $handle]
        close $handle
        if {![regexp -line "^$bench ${corner}(?: mismatch)?: \[A-Za-z_\]\\w*=" $text]} {
            puts stderr "runs: $bench at $corner printed no figures (exit $code), see $log"
            incr failed
        } elseif {$code != 0} {
            puts stderr "runs: $bench at $corner exited $code, see $log"
        }

        # The run folders are emptied by the next run of the bench, so the logs
        # of a run that exited non-zero are kept beside its record
        if {$code != 0} {
            set runs [file join build signoff $name.sim.$bench spec $bench]
            foreach folder [glob -nocomplain -types d -directory $runs $corner ${corner}_sample_*] {
                foreach path [glob -nocomplain -directory $folder *.log] {
                    file copy -force $path [file join $output $bench.[file tail $folder].[file tail $path]]
                }
            }
        }
    }
}

if {$failed > 0} {
    puts stderr "runs: $failed of [expr {[llength $benches] * [llength $corners]}] runs printed no figures"
    exit 1
}
