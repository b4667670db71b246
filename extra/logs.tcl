# Reading what extra/runs.tcl kept of each signoff sim run

namespace eval logs {}

proc logs::slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# One run as a dict: state (passed, failed or not run), exit, seconds,
# reason, figures (name to value, in printed order) and rows (row to a dict
# of verdict, value, limit and state met, missed or reported)
proc logs::run {dir bench corner} {
    set result [dict create state "not run" exit "" seconds "" reason "no log; the run was not made" \
        figures {} rows {}]
    set log [file join $dir $bench.$corner.log]
    set status [file join $dir $bench.$corner.status]
    if {![file exists $log] || ![file exists $status]} {
        return $result
    }
    dict set result exit [dict get [slurp $status] exit]
    dict set result seconds [dict get [slurp $status] seconds]
    set text [slurp $log]

    # Figures line, or the line that says why there is none
    set reason ""
    foreach line [split $text \n] {
        if {![string match "$bench $corner: *" $line]} {
            continue
        }
        set body [string range $line [string length "$bench $corner: "] end]
        if {[regexp {^[A-Za-z_]\w*=} $body]} {
            foreach item [split $body ,] {
                if {[regexp {^\s*([A-Za-z_]\w*)=(\S+)\s*$} $item -> name value]} {
                    dict set result figures $name $value
                }
            }
        } else {
            set reason $body
        }
    }

    # Judged rows
    foreach {- name verdict value} [regexp -all -inline -line {^row (\S+), ([^:]+): (.*) at \S+$} $text] {
        set limit ""
        regexp {\(([^)]*)\)\s*$} $value -> limit
        regsub {\s*\([^)]*\)\s*$} $value {} value
        if {[string match "met*" $verdict]} {
            set state met
        } elseif {[regexp -nocase {stretch|reported|no limit} "$verdict $limit"]} {
            set state reported
        } else {
            set state missed
        }
        dict set result rows $name [dict create verdict $verdict value $value limit $limit state $state]
    }

    if {[dict get $result exit] == 0 && [dict size [dict get $result figures]] > 0} {
        dict set result state passed
        dict set result reason ""
    } else {
        dict set result state failed
        if {$reason eq ""} {
            set lines [lsearch -all -inline -regexp [split [string trim $text] \n] {\S}]
            set reason [lindex $lines end]
            if {$reason eq ""} {
                set reason "signoff sim printed nothing"
            }
        }
        dict set result reason "exit [dict get $result exit]: $reason"
    }
    return $result
}
