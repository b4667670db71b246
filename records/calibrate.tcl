# Calibration loop closed on transistors: the whole circuit at 0 dBm into
# 5 kohm from release at the reset code 8, with CLK at 10 MHz, through the
# search's first comparison pair. The node and VMID start where the front end
# alone settles at code 8.

source [file join [file dirname [info script]] .. benches harvester.tcl]

set dbm 0
set rload 5000.0
set clock_hz 10e6
set reset_code 8

# The first pair fires 32 + 32 + 13 cycles after CODE_LOAD falls at 20 ns, so
# its verdict, and the code that follows it, come at about 7.8 us
set load_end 20e-9
set stop 7.9e-6

# Front end alone at the reset code, settled
set settled [dict get [harvester::settle settle [dict create $reset_code 1.0] $dbm $rload 300e-9] $reset_code]
set vstart [dict get $settled vstart]
set vmid [dict get $settled vmid]
puts "start_vstore_v = $vstart"
puts "start_vmid_v = $vmid"

# Whole circuit, the code loaded on the first CLK edge (5 ns) and released at
# 20 ns, output interpolated onto 1 ns
set signals {v(vstore) v(vload) v(ready) v(clk) v(code0) v(code1) v(code2) v(code3) v(done)
    v(xtop.sample) v(xtop.swap) v(xtop.cmp_clk) v(xtop.rose)}
set text [harvester::whole_circuit_deck $dbm $rload 16 $stop 0 $clock_hz $load_end 1n]
append text ".control\nsave [join $signals]\n"
append text "alterparam code=$reset_code\nalterparam trim=16\nalterparam vstart=$vstart\nalterparam vmid=$vmid\nreset\nrun\n"
append text "rusage time\nset wr_singlescale\nset wr_vecnames\n"
append text "wrdata [file join $harvester::dir calibrate.dat] [join $signals]\n"
append text ".endc\n.end\n"
set log [harvester::run calibrate $text]
if {![regexp {Total analysis time \(seconds\) = ([0-9.eE+-]+)} $log -> cpu]} {
    harvester::fail "no analysis time in the calibrate log"
}
set table [harvester::table calibrate]
set t [harvester::column $table time]
set vstore [harvester::column $table v(vstore)]
puts "stop_us = [expr {$stop * 1e6}]"
puts "cpu_s = $cpu"

# A logic net is high above half of the node
proc level {table name index vstore} {
    return [expr {[lindex [harvester::column $table $name] $index] > $vstore / 2}]
}
proc code_at {table index vstore} {
    set code 0
    for {set bit 0} {$bit < 4} {incr bit} {
        if {[level $table v(code$bit) $index $vstore]} {
            incr code [expr {1 << $bit}]
        }
    }
    return $code
}

# Events: every code on the bank, every firing of the comparator with SWAP,
# and ROSE as the logic reads it, at the CLK rising edge two cycles later
set last_code ""
set last_fire 0
set last_clk 0
set clk_edges {}
set firings {}
set codes {}
set ready_low 0
set vmin [lindex $vstore 0]
set tmin [lindex $t 0]
for {set i 0} {$i < [llength $t]} {incr i} {
    set now [lindex $t $i]
    set node [lindex $vstore $i]
    if {$node < $vmin} {
        set vmin $node
        set tmin $now
    }
    if {![level $table v(ready) $i $node]} {
        incr ready_low
    }
    set code [code_at $table $i $node]
    if {$code ne $last_code} {
        lappend codes [list $now $code $node]
        set last_code $code
    }
    set clk [level $table v(clk) $i $node]
    if {$clk && !$last_clk} {
        lappend clk_edges $i
    }
    set last_clk $clk
    set fire [level $table v(xtop.cmp_clk) $i $node]
    if {$fire && !$last_fire} {
        lappend firings [list $i [level $table v(xtop.swap) $i $node] [llength $clk_edges]]
    }
    set last_fire $fire
}

foreach item $codes {
    lassign $item now code node
    puts [format "code event: %.4f us code %d node %.4f V" [expr {$now * 1e6}] $code $node]
}
set reads {}
foreach item $firings {
    lassign $item i swap edges
    # CMP_CLK rises on the CLK edge that counts as edge EDGES; the logic reads
    # ROSE on the edge two later, so ROSE is taken just before that edge
    set read_edge [lindex $clk_edges [expr {$edges + 1}]]
    if {$read_edge eq ""} {
        puts [format "firing event: %.4f us swap %d rose unread node %.4f V" \
            [expr {[lindex $t $i] * 1e6}] $swap [lindex $vstore $i]]
        continue
    }
    set before [expr {$read_edge - 2}]
    set rose [level $table v(xtop.rose) $before [lindex $vstore $before]]
    lappend reads $rose
    puts [format "firing event: %.4f us swap %d rose %d node %.4f V" \
        [expr {[lindex $t $i] * 1e6}] $swap $rose [lindex $vstore $i]]
}

puts "firings = [llength $firings]"
puts "ready_low_points = $ready_low"
puts [format "vstore_min_v = %.4f" $vmin]
puts [format "vstore_min_us = %.4f" [expr {$tmin * 1e6}]]
puts [format "vstore_end_v = %.4f" [lindex $vstore end]]
puts "code_end = $last_code"
puts "done_end = [level $table v(done) end [lindex $vstore end]]"

# The first pair's verdict, from the code that follows it: c+1 (9) kept and
# tracked for the second pair when both firings agree, c-1 (7) again at a
# doubled dwell on a tie
if {[llength $reads] < 2} {
    harvester::fail "the first comparison pair did not complete within [expr {$stop * 1e6}] us"
}
lassign $reads first second
puts "first_pair_rose = [expr {$first + $second}]"
if {$first != $second} {
    set expected [expr {$reset_code - 1}]
    set verdict tie
} else {
    set expected [expr {$reset_code + 1}]
    set verdict [expr {$first ? "c+1 higher" : "c-1 higher"}]
}
puts "first pair: $verdict"
if {$last_code != $expected} {
    harvester::fail "after a first pair read as $verdict the code is $last_code, not $expected"
}
puts "next_code = $last_code"
