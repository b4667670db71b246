# Harvester model: tables from block runs at the corner, then the calibration
# logic on the model in Icarus, and the model against the transistors

source [file join [file dirname [info script]] model_lib.tcl]

# Tables
set passives [model::passives]
set bank [harvester::bank_admittance]
set rectifier [model::rectifier]
set own [model::own_draw]
set trim_code [lindex [trim::search] 0]
lassign [model::detector $trim_code] vth_rise vth_fall v_biasok
set fire_low [model::firing_threshold 0]
set fire_high [model::firing_threshold 1]
puts [format "fire_low_mv = %.3f" [expr {1e3 * $fire_low}]]
puts [format "fire_high_mv = %.3f" [expr {1e3 * $fire_high}]]
puts [format "detector at trim code %d: rising %.4f V, falling %.4f V, BIASOK falls at %.4f V" $trim_code \
    $vth_rise $vth_fall $v_biasok]

set tables [file join $model::dir tables.txt]
set handle [open $tables w]
puts $handle "f0 $harvester::f0\nrsrc 50\ncstore $harvester::cstore"
dict for {key value} $passives {
    puts $handle "$key $value"
}
puts $handle "vth_rise $vth_rise\nvth_fall $vth_fall\nv_biasok $v_biasok"
puts $handle "fire_low $fire_low\nfire_high $fire_high"
foreach row $bank {
    puts $handle "bank $row"
}
puts $handle "rect_grid [llength $model::rect_amplitudes] [llength $model::rect_nodes]"
foreach amplitude $model::rect_amplitudes {
    foreach node $model::rect_nodes {
        lassign [dict get $rectifier [list $amplitude $node]] g c current vmid
        puts $handle [format "%g %g %.6e %.6e %.6e" $amplitude $node $g $c $current]
        puts [format "rectifier %.2f V at %.2f V: VMID %.3f V, %.3f mS, %.2f fF, %.3f uA" $amplitude $node \
            $vmid [expr {1e3 * $g}] [expr {1e15 * $c}] [expr {1e6 * $current}]]
    }
}
foreach row $own {
    puts $handle "own $row"
}
close $handle

# Lowest power, in 0.5 dB steps from -20 dBm, at which the model's node at
# 1.0 V still rises into 1 Mohm at its best code, with the IP's own draw, with
# LP and LS scaled by SCALE. Returns the power, the best code and the rise.
proc model::lowest_rise {vvp tables scale} {
    set output [run $vvp $tables rise_$scale +dbm=0 +rload=1e6 +lp_scale=$scale +ls_scale=$scale \
        +metric=rise +sensitivity]
    if {[regexp -line {^lowest_power none} $output]} {
        harvester::fail "with LP and LS x$scale the model's node at 1.0 V rises into 1 Mohm at no power up to 0 dBm"
    }
    if {![regexp -line {^lowest_power (\S+) code (\d+) rise_mv_per_us (\S+)} $output -> dbm best rise]} {
        harvester::fail "rise_$scale printed no lowest power"
    }
    return [list $dbm $best $rise]
}

set vvp [model::compile]
set low_power [dict create]
foreach scale {0.92 1 1.08} {
    lassign [model::lowest_rise $vvp $tables $scale] dbm best rise
    dict set low_power $scale $dbm
    puts [format "lowest power LP and LS x%.2f: %.1f dBm, node at 1.0 V rises %.4f mV/us into 1 Mohm at code %d" \
        $scale $dbm $rise $best]
}
puts "model_sensitivity_dbm = [dict get $low_power 1]"

# Search: from release to DONE at every shift and clock, at 0 dBm into 5 kohm,
# at each shift's lowest power above into 1 Mohm, and at -12 dBm into 1 Mohm,
# where no code holds the node (sensitivity out of reach), printed as its own
# figure
set worst [dict create 0 0 low 0 -12 0]
set lowest_margin 1e9
foreach {case rload metric} {0 5000 settled low 1e6 rise -12 1e6 rise} {
    foreach scale {0.92 1 1.08} {
        set dbm [expr {$case eq "low" ? [dict get $low_power $scale] : $case}]
        set lp_scale $scale
        set ls_scale $scale
        foreach clock {32768 10e6} {
            set name search_${dbm}_${lp_scale}_${ls_scale}_$clock
            set output [model::run $vvp $tables $name +dbm=$dbm +rload=$rload +lp_scale=$lp_scale \
                +ls_scale=$ls_scale +clk_hz=$clock +metric=$metric]
            if {![regexp -line {^best_code (\d+)} $output -> best]} {
                harvester::fail "$name printed no best code"
            }
            if {![regexp -line {^search done (\d+) code (\d+) cycles (\d+) time_s (\S+) lowest_v (\S+)} \
                    $output -> done code cycles seconds lowest]} {
                harvester::fail "$name printed no search result"
            }
            # A search that never reaches DONE counts as 16 codes off
            set error [expr {$done ? abs($code - $best) : 16}]
            dict set worst $case [expr {max([dict get $worst $case], $error)}]
            if {$case ne "-12"} {
                set lowest_margin [expr {min($lowest_margin, $lowest - $vth_fall)}]
            }
            set brownouts 0
            regexp -line {brownouts? (\d+)} $output -> brownouts
            puts [format "search %+5.1f dBm LP %.2f LS %.2f CLK %8.0f Hz: best %2d, DONE %d at code %2d after %d cycles (%.4f s), lowest node %.4f V, brown-outs %d" \
                $dbm $lp_scale $ls_scale $clock $best $done $code $cycles $seconds $lowest $brownouts]
            if {$lp_scale == 1 && $ls_scale == 1 && $clock == 32768} {
                foreach line [regexp -all -inline -line {^(?:sweep|step) code.*$} $output] {
                    puts "$dbm dBm $line"
                }
            }
        }
    }
}
puts [format "lowest_margin_mv = %.3f" [expr {1e3 * $lowest_margin}]]

puts "search_error_0dbm_codes = [dict get $worst 0]"
puts "search_error_low_codes = [dict get $worst low]"
puts "search_error_12dbm_codes = [dict get $worst -12]"
puts "search_error_codes = [expr {max([dict get $worst 0], [dict get $worst low])}]"

# Mismatch samples are run for the search alone
if {$::env(SIGNOFF_SEED) ne ""} {
    exit 0
}

# Efficiency against the source power into 5 kohm at the best code of each
# power, from the model alone
for {set dbm -20} {$dbm <= 0} {incr dbm 2} {
    set output [model::run $vvp $tables power_$dbm +dbm=$dbm +rload=5000 +clk_hz=10e6 +metric=settled +max_cycles=0]
    if {![regexp -line {^best_code (\d+)} $output -> best] ||
            ![regexp -line "^sweep code $best settled_v (\\S+)" $output -> node]} {
        harvester::fail "power_$dbm printed no best code"
    }
    puts [format "power %+3d dBm: best code %2d, node %.4f V, efficiency %.2f %%" $dbm $best $node \
        [expr {100 * $node * $node / 5000.0 / [measure::available_power_w $dbm]}]]
}

# Agreement at 0 dBm: the model's node at the best code and two codes either
# side, nominal and with LP and LS both 8% up, against the front end on
# transistors started at that node. At the same node both efficiencies come
# down to the rectifier's DC current there.
set largest 0
foreach scale {1 1.08} {
    set output [model::run $vvp $tables agreement_$scale +dbm=0 +rload=5000 +lp_scale=$scale +ls_scale=$scale \
        +clk_hz=10e6 +metric=settled +max_cycles=0]
    regexp -line {^best_code (\d+)} $output -> best
    set cases {}
    set modelled {}
    foreach code [list [expr {$best - 2}] [expr {$best - 1}] $best [expr {$best + 1}] [expr {$best + 2}]] {
        if {$code < 0 || $code > 15} {
            continue
        }
        if {![regexp -line "^sweep code $code settled_v (\\S+)" $output -> node]} {
            harvester::fail "agreement_$scale printed no node for code $code"
        }
        set efficiency [expr {100 * $node * $node / 5000.0 / [measure::available_power_w 0]}]
        dict set modelled $code [list $node $efficiency]
        lappend cases [list agree_${scale}_$code $code $node]
    }
    set runs [harvester::front_end_runs agree_$scale $cases 0 5000.0 150e-9 102 $scale $scale]
    dict for {code pair} $modelled {
        lassign $pair node efficiency
        set figures [harvester::figures [dict get $runs agree_${scale}_$code] 0 5000.0]
        set error [expr {abs($efficiency - [dict get $figures eff])}]
        set largest [expr {max($largest, $error)}]
        puts [format "agreement LP and LS x%.2f code %2d at %.4f V: model %.2f %%, transistors %.2f %%" \
            $scale $code $node $efficiency [dict get $figures eff]]
    }
}

puts [format "eff_error_pts = %.3f" $largest]
