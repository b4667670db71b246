# Whole circuit at 0 dBm into 5 kohm behind the load switch: code search on the
# front end, then the whole circuit released at the best code with CLK at 10 MHz

source [file join [file dirname [info script]] harvester.tcl]

set dbm 0
set rload 5000.0

# Code search on the front end
lassign [harvester::sweep_codes $dbm $rload] best guesses
set settled [dict get [harvester::settle settle [dict create $best [dict get $guesses $best]] $dbm $rload 300e-9] $best]

# The whole circuit starts at the front end's settled node and VMID. The switch
# drops about 5 mV, which moves the settled node by far less than 1%.
set vstart [dict get $settled vstart]
set vmid [dict get $settled vmid]
puts [format "front end: best code %d, VSTORE %.3f V, VMID %.3f V" $best $vstart $vmid]

# Whole circuit: code held on CODE_IN by CODE_LOAD over the whole run, CLK at
# 10 MHz. The search's first decision comes about 50 cycles after CODE_LOAD
# falls, which is more whole-circuit time than this bench can afford.
set stop 300e-9
set tables [harvester::whole_circuit_runs whole [list [list whole $best $vstart $vmid]] $dbm $rload 16 \
    $stop 200e-9 10e6 $stop {v(vstore) v(vload) v(ready) v(code0) v(code1) v(code2) v(code3)}]
set table [dict get $tables whole]
set t [harvester::column $table time]
set vstore [harvester::column $table v(vstore)]
set vload [harvester::column $table v(vload)]

# Efficiency over 200 ns to 300 ns: the load behind the switch and the 1 nF
set cycles [expr {int(floor(($stop - [lindex $t 0]) * $harvester::f0)) - 1}]
set efficiency [measure::efficiency_pct $t $vstore $vload $rload $harvester::cstore \
    [measure::available_power_w $dbm] $harvester::f0 $cycles]
lassign [measure::window $t $cycles $harvester::f0] start end
set drop [expr {1e3 * ([measure::mean $t $vstore $start $end] - [measure::mean $t $vload $start $end])}]

# READY held over the whole window
set ready 1
foreach level [harvester::column $table v(ready)] node $vstore {
    if {$level < $node / 2} {
        set ready 0
        break
    }
}

# The code that reached the bank
set code [harvester::bank_code $table]
if {$code != $best} {
    harvester::fail "the bank got code $code, not the loaded code $best"
}

puts "best_code = $best"
puts "ready = $ready"
puts "vload_drop_mv = $drop"
puts "eff_pct = $efficiency"
