# Front end at 0 dBm into 5 kohm: code search, then the best code and its neighbours settled

source [file join [file dirname [info script]] harvester.tcl]

set dbm 0
set rload 5000.0

# Code search in short runs
lassign [harvester::sweep_codes $dbm $rload] best guesses

# Best code and its neighbours, each started at its settled voltage, the
# best code first
set codes {}
foreach code [list [expr {$best - 1}] $best [expr {$best + 1}]] {
    if {$code >= 0 && $code <= 15} {
        dict set codes $code [dict get $guesses $code]
    }
}
set results [harvester::settle settle $codes $dbm $rload 300e-9 $best]
dict for {code figures} $results {
    puts [format "code %2d: %.2f %%, return loss %.1f dB, VSTORE %.3f V, VMID %.3f V" $code \
        [dict get $figures eff] [dict get $figures rl] [dict get $figures v] [dict get $figures vmid]]
}

set worst [measure::worst [lmap {code figures} $results {dict get $figures eff}]]
puts "eff_pct = $worst"
puts "return_loss_db = [dict get $results $best rl]"
puts "best_code = $best"
