# Reading what records/runs.tcl kept of each signoff sim run

namespace eval logs {}

# A figure of RUN as FORMAT, or "-" where the run did not print it
proc logs::figure {run name {format %.3f}} {
    if {![dict exists $run figures $name]} {
        return "-"
    }
    return [format $format [dict get $run figures $name]]
}

proc logs::slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# One run as a dict: state (passed, failed or not run), exit, seconds, command,
# commit (of the tree it ran on, empty where the status file has none), reasons (why it failed), figures (name to value, in printed order),
# mismatch (the printed ranges over the samples) and rows (row to a dict of
# verdict, value, limit and state met, missed, reported or failed)
proc logs::run {dir bench corner} {
    set result [dict create state "not run" exit "" seconds "" command "" reasons {"no log, the run was not made"} \
        figures {} mismatch "" rows {} commit ""]
    set log [file join $dir $bench.$corner.log]
    set status [file join $dir $bench.$corner.status]
    if {![file exists $log] || ![file exists $status]} {
        return $result
    }
    set code [dict get [slurp $status] exit]
    dict set result exit $code
    dict set result seconds [dict get [slurp $status] seconds]
    if {[dict exists [slurp $status] command]} {
        dict set result command [dict get [slurp $status] command]
    }
    if {[dict exists [slurp $status] commit]} {
        dict set result commit [dict get [slurp $status] commit]
    }
    set text [slurp $log]
    set reasons {}

    # Nominal figures, the mismatch summary, or the line that says why neither came
    foreach line [split $text \n] {
        if {[string match "$bench $corner mismatch: *" $line]} {
            set body [string range $line [string length "$bench $corner mismatch: "] end]
            if {[regexp {^\d+ of \d+ runs failed} $body]} {
                lappend reasons "mismatch: $body"
            } else {
                dict set result mismatch $body
            }
        } elseif {[string match "$bench $corner: *" $line]} {
            set body [string range $line [string length "$bench $corner: "] end]
            if {[regexp {^[A-Za-z_]\w*=} $body]} {
                foreach item [split $body ,] {
                    if {[regexp {^\s*([A-Za-z_]\w*)=(\S+)\s*$} $item -> name value]} {
                        dict set result figures $name $value
                    }
                }
            } else {
                lappend reasons $body
            }
        }
    }

    # Judged rows
    set missed 0
    set unmeasured {}
    foreach {- name verdict detail} [regexp -all -inline -line {^row (\S+), ([^:]+): (.*)$} $text] {
        set limit ""
        set value $detail
        switch -glob -- $verdict {
            "met*" {set state met}
            "missed*" {set state missed; incr missed}
            "measured*" {set state reported}
            default {set state failed}
        }
        if {$state eq "failed"} {
            lappend unmeasured [list $name $verdict $detail]
        } else {
            regexp {\(([^)]*)\)} $detail -> limit
            regsub {\s*\([^)]*\)} $value {} value
            regsub " at $corner sample (\\d+)" $value { in sample \1} value
            regsub " at $corner\\M" $value {} value
        }
        dict set result rows $name [dict create verdict $verdict value [string trim $value] limit $limit state $state]
    }
    foreach item $unmeasured {
        lassign $item name verdict detail
        if {[llength $reasons] == 0} {
            lappend reasons "row $name $verdict: $detail"
        } else {
            lappend reasons "row $name $verdict"
        }
    }

    # Point at the copies of the logs, since the run folders are reused
    set reasons [lmap reason $reasons {
        regsub -all {see build/signoff/[^ ]*/spec/[^/ ]+/([^/ ]+)/([^/ ]+)} $reason "see $dir/$bench.\\1.\\2"
    }]

    # A bench whose rows at this corner all take mismatch samples prints only
    # the samples' summary
    if {[dict size [dict get $result figures]] == 0 && [dict get $result mismatch] eq "" &&
            [llength $reasons] == 0} {
        lappend reasons "no figures printed"
    }
    if {$code != 0 && $missed == 0 && [llength $reasons] == 0} {
        lappend reasons "signoff sim exited $code with no row missed"
    }
    if {[llength $reasons] > 0} {
        dict set result state failed
    } else {
        dict set result state passed
    }
    dict set result reasons $reasons
    return $result
}

# Write a record, then fail when any of its runs failed
proc logs::finish {output text failures what} {
    set handle [open $output w]
    puts -nonewline $handle $text
    close $handle
    if {[llength $failures] > 0} {
        puts stderr "$what record: [llength $failures] runs failed or were not made; written to $output"
        exit 1
    }
}
