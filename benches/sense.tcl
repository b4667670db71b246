# Sensitivity: -12 dBm into 1 Mohm from 1.0 V, code sweep on the front end,
# VMID settled at the best code and its neighbours, then the whole circuit at
# the best code

source [file join [file dirname [info script]] harvester.tcl]
source [file join [file dirname [info script]] logic.tcl]

# make sensitivity runs this bench at other powers through SENSE_DBM, and
# with SENSE_SETTLED set it picks the best code from settled runs
set dbm -12
if {[info exists ::env(SENSE_DBM)]} {
    set dbm $::env(SENSE_DBM)
}
set settled_pick [info exists ::env(SENSE_SETTLED)]
set rload 1e6
set vstart 1.0
set vmid_guess 0.56

# Sweep every code on the front end
if {!$settled_pick} {
    set cases {}
    for {set code 0} {$code < 16} {incr code} {
        lappend cases [list sweep$code $code $vstart $vmid_guess]
    }
    set tables [harvester::front_end_runs sweep $cases $dbm $rload 40e-9]
    set rises {}
    for {set code 0} {$code < 16} {incr code} {
        set figures [harvester::figures [dict get $tables sweep$code] $dbm $rload]
        lappend rises [dict get $figures rise]
        puts [format "sweep code %2d: %+.4f mV/us" $code [dict get $figures rise]]
    }
    set best [measure::best_index $rises]
}

# VMID settled at the best code and its neighbours. The last pass of each
# code is its front-end run alone.
set stop 300e-9
proc neighbours {code} {
    set codes {}
    foreach neighbour [list [expr {$code - 1}] $code [expr {$code + 1}]] {
        if {$neighbour >= 0 && $neighbour <= 15} {
            lappend codes $neighbour
        }
    }
    return $codes
}
proc settled_rise {result} {
    set table [dict get $result table]
    return [measure::rise_mv_per_us [harvester::column $table time] [harvester::column $table i(vistore)] \
        $harvester::cstore $harvester::f0 100]
}

# The short sweep ranks codes by the start of VMID's settling as much as by
# the node, so the record settles every even code and then the odd neighbours
# of the best of them, and takes the best code from the settled runs
if {$settled_pick} {
    set codes {}
    for {set code 0} {$code < 16} {incr code 2} {
        dict set codes $code $vmid_guess
    }
    set settled [harvester::settle_vmid even $codes $dbm $rload $vstart $stop]
    set rises {}
    dict for {code result} $settled {
        dict set rises $code [settled_rise $result]
    }
    set codes {}
    foreach code [neighbours [measure::best_code $rises]] {
        if {![dict exists $settled $code]} {
            dict set codes $code $vmid_guess
        }
    }
    if {[dict size $codes] > 0} {
        set settled [dict merge $settled [harvester::settle_vmid odd $codes $dbm $rload $vstart $stop]]
    }
    set rises {}
    dict for {code result} $settled {
        dict set rises $code [settled_rise $result]
    }
    set best [measure::best_code $rises]
    puts "settled best code: $best"
    set alone {}
    foreach code [neighbours $best] {
        dict set alone $code [dict get $settled $code]
    }
} else {
    set codes {}
    foreach code [neighbours $best] {
        dict set codes $code $vmid_guess
    }
    set alone [harvester::settle_vmid settle $codes $dbm $rload $vstart $stop]
}

# Logic leakage, idle with the best code loaded and the node as its supply
set leakage [logic::idle_current_a $harvester::root $harvester::dir $best $vstart]
puts [format "logic_leakage_na = %.4f" [expr {$leakage * 1e9}]]

# Whole circuit at the best code from the VMID that its last pass started
# from, loaded by CODE_LOAD on the one CLK edge of the run (a 32 kHz CLK
# rises at 5 ns), so only leakage flows in the logic afterwards. The trim
# sits at its middle code, whose falling threshold is at most 0.89 V
# (ss_cold, untrimmed), below the node's 1.0 V.
set signals {v(vstore) i(vistore) v(ready) v(vload) v(code0) v(code1) v(code2) v(code3)}
set whole_case [list [list whole $best $vstart [dict get $alone $best start]]]
harvester::run_all [harvester::whole_circuit_decks whole $whole_case \
    $dbm $rload 16 $stop [expr {$stop - 102 / $harvester::f0}] 32768 1 $signals]
set whole [dict get [harvester::tables_of $whole_case] whole]
set t_whole [harvester::column $whole time]
set i_whole [harvester::column $whole i(vistore)]
set vstore [harvester::column $whole v(vstore)]
if {[lindex [harvester::column $whole v(ready)] end] <= [lindex $vstore end] / 2} {
    harvester::fail "READY is low in the whole circuit at code $best"
}
set bank [harvester::bank_code $whole]
if {$bank != $best} {
    harvester::fail "the bank got code $bank in the whole circuit, not the loaded code $best"
}

# Extra draw of the reference, detector, comparator, shunt and logic buffers
# over the front end alone, taken at the best code and applied to the neighbours
set table [dict get $alone $best table]
set extra [measure::extra_draw_a [harvester::column $table time] [harvester::column $table i(vistore)] \
    $t_whole $i_whole $harvester::f0 100]
puts [format "extra_draw_na = %.4f" [expr {$extra * 1e9}]]
if {$extra < 0} {
    harvester::fail "the whole circuit delivers more into the 1 nF than the front end alone"
}

# Net rise of each code, less the logic leakage
set results {}
set bounds {}
dict for {code result} $alone {
    set table [dict get $result table]
    set t [harvester::column $table time]
    set current [harvester::column $table i(vistore)]
    set rise [measure::rise_mv_per_us $t $current $harvester::cstore $harvester::f0 100]
    if {$code == $best} {
        set net [measure::rise_mv_per_us $t_whole $i_whole $harvester::cstore $harvester::f0 100 $leakage]
    } else {
        set net [measure::rise_mv_per_us $t $current $harvester::cstore $harvester::f0 100 [expr {$extra + $leakage}]]
    }
    lappend results $net
    lappend bounds [dict get $result bound]
    puts [format "code %2d: VMID %.4f V to %.4f V, drift %+.3f mV/us, bound %.4f mV/us, front end alone %+.4f mV/us, net %+.4f mV/us" \
        $code [dict get $result start] [dict get $result end] [expr {[dict get $result drift] * 1e-3}] \
        [dict get $result bound] $rise $net]
}

puts "best_code = $best"
puts "rise_mv_per_us = [measure::worst $results]"
puts "vmid_bound_mv_per_us = [measure::worst $bounds max]"
