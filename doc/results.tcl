# Results tables for README.md and the datasheet from a sign-off run's spec/values.csv and the rows' limits
# Usage: tclsh doc/results.tcl ?NAME? ?by_view?   (boxtide or harvester_core; reads build/signoff/NAME)
# With by_view, one table for each view (extracted core, schematic, model, logic) under its own heading.

set name [expr {$argc > 0 ? [lindex $argv 0] : "boxtide"}]
set by_view [expr {$argc > 1 && [lindex $argv 1] eq "by_view"}]
set run build/signoff/$name

# Benches that simulate the drawn core, whose rows come from its extraction
set drawn {}
set handle [open signoff/$name.toml]
set text [read $handle]
close $handle
foreach block [lrange [split [regsub -all {\[\[bench\]\]} $text "\x01"] "\x01"] 1 end] {
    if {[regexp {name = "(\w+)"} $block -> bench] && [regexp {cell = \[[^\]]*"harvester_core"} $block]} {
        lappend drawn $bench
    }
}

# Limits of every [[spec]] row in the configuration and the locked file
set limits {}
set benches {}
foreach config [list signoff/$name.limits.toml signoff/$name.toml] {
    set handle [open $config]
    set text [read $handle]
    close $handle
    foreach block [lrange [split [regsub -all {\[\[spec\]\]} $text "\x01"] "\x01"] 1 end] {
        regexp {name = "(\w+)"} $block -> row
        regexp {figure = "(\w+)\.} $block -> bench
        dict set benches $row $bench
        set bound {}
        if {[regexp -line {^min = (\S+)} $block -> low]} {
            lappend bound ">= $low"
        }
        if {[regexp -line {^max = (\S+)} $block -> high]} {
            lappend bound "<= $high"
        }
        if {[regexp -line {^stretch = true} $block]} {
            lappend bound "(stretch)"
        }
        dict set limits $row [join $bound ", "]
    }
}

# Figures by row and place
set handle [open [file join $run spec values.csv]]
gets $handle header
if {$header ne "row,where,value,unit,netlist"} {
    error "unexpected header in values.csv: $header"
}
set order {}
set values {}
while {[gets $handle line] >= 0} {
    lassign [split $line ,] row where value unit netlist
    if {![dict exists $values $row]} {
        lappend order $row
    }
    set place [expr {[string match "*sample*" $where] ? "samples" : $where}]
    dict lappend values $row $place $value
    dict set units $row $unit
    dict set netlists $row $netlist
}
close $handle

proc show {value} {
    return [format %.4g $value]
}

set lines {}
foreach row $order {
    set cells {}
    set samples {}
    foreach {place value} [dict get $values $row] {
        if {$place eq "samples"} {
            lappend samples $value
        } else {
            dict set cells $place [show $value]
        }
    }
    set columns {}
    foreach corner {tt ss_cold ff_hot} {
        lappend columns [expr {[dict exists $cells $corner] ? [dict get $cells $corner] : "-"}]
    }
    if {[llength $samples] > 0} {
        set samples [lsort -real $samples]
        lappend columns "[show [lindex $samples 0]] to [show [lindex $samples end]] ([llength $samples])"
    } else {
        lappend columns "-"
    }
    set limit [expr {[dict exists $limits $row] ? [dict get $limits $row] : ""}]
    set from [dict get $netlists $row]
    set bench [expr {[dict exists $benches $row] ? [dict get $benches $row] : ""}]
    switch -- $bench {
        model { set from "model, tables from the extracted core" }
        logic { set from "RTL and mapped kit cells" }
        logic_low { set from "mapped kit cells on transistors" }
        flow { set from "routed logic" }
        default {
            if {$bench in $drawn} {
                set from "extracted core"
            }
        }
    }
    dict lappend lines $from "| $row | $limit | [join $columns { | }] | [dict get $units $row] | $from |"
}

set head "| Row | Limit | tt | ss_cold | ff_hot | Mismatch samples | Unit | From |\n|---|---|---|---|---|---|---|---|"
if {$by_view} {
    foreach {view title} {"extracted core" "Extracted core" schematic "Schematic transistors"
            "model, tables from the extracted core" "Harvester model" "RTL and mapped kit cells" "Calibration logic"
            "mapped kit cells on transistors" "Calibration logic on transistors"
            "routed logic" "Calibration logic, routed"} {
        if {[dict exists $lines $view]} {
            puts "### $title\n\n$head"
            puts [join [dict get $lines $view] \n]
            puts ""
        }
    }
} else {
    puts $head
    foreach row $order {
        dict for {view rows} $lines {
            foreach line $rows {
                if {[string match "| $row |*" $line]} {
                    puts $line
                }
            }
        }
    }
}
