# Front end at 0 dBm into 5 kohm: code search, best code and neighbours settled, device voltages near 1.3 V

source [file join [file dirname [info script]] harvester.tcl]

# Largest voltage between two nets over a run's saved points
proc apart {a b} {
    return [tcl::mathfunc::max {*}[lmap x $a y $b {expr {abs($x - $y)}}]]
}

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

# Off bank plates and device voltages with the node near the top of its range,
# at the best code into a lighter load, where the secondary swings widest. The
# kit's model card allows sg13_lv 1.6 V between any two terminals, and an off
# plate must stay above VSS to keep its switch and junctions reverse biased.
# Every corner but tt is run: the plates swing widest at ss_cold, ff_hot has
# the fastest devices, and the crossings outside CI move their passives.
if {$::env(SIGNOFF_CORNER) ne "tt"} {
    set node 1.3

    # Near balance at 1.3 V at both corners, so the node moves little
    set light_load 7000.0

    # Secondary, stage-2 inputs, code lines and plates
    set bank [string map {xrect xbank} $harvester::rect]
    set signals [list v(xfe.secp) v(xfe.secn) v(xfe.xcore.${harvester::rect}ap) v(xfe.xcore.${harvester::rect}an)]
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend signals v(code$bit) v(xfe.xcore.${bank}b${bit}p) v(xfe.xcore.${bank}b${bit}n)
    }

    # VMID starts near where it settles there, about 0.68 of the node
    set tables [harvester::front_end_runs probe [list [list probe $best $node [expr {0.68 * $node}] $signals]] \
        $dbm $light_load 150e-9]
    set table [dict get $tables probe]

    # Rectifier nets by name
    set t [harvester::column $table time]
    foreach {name column} [list vstore v(vstore) vmid v(xfe.xcore.vmid) secp v(xfe.secp) secn v(xfe.secn) \
        ap v(xfe.xcore.${harvester::rect}ap) an v(xfe.xcore.${harvester::rect}an)] {
        set wave($name) [harvester::column $table $column]
    }
    set wave(vss) [lrepeat [llength $t] 0.0]

    # Node, VMID and its drift over the last 100 cycles
    set figures [harvester::figures $table $dbm $light_load]
    lassign [measure::window $t 100 $harvester::f0] start end
    set cycle [expr {1.0 / $harvester::f0}]
    set first [measure::mean $t $wave(vmid) $start [expr {$start + $cycle}]]
    set last [measure::mean $t $wave(vmid) [expr {$end - $cycle}] $end]
    set drift [expr {($last - $first) / ($end - $start - $cycle)}]
    puts [format "probe code %d into %.0f ohm: VSTORE %.3f V, VMID %.3f V, VMID drift %+.2f mV/us, net %+.2f mV/us" \
        $best $light_load [dict get $figures v] [dict get $figures vmid] [expr {$drift * 1e-3}] [dict get $figures rise]]

    # Rectifier devices: drain, gate, source, body. Drain and source trade
    # places over the cycle, so the gate is taken to both. Stage 2's NMOS sit
    # in their own p-well on VMID. VDB takes every terminal to the body.
    set rect_vds {}
    set rect_vgd {}
    set rect_vdb {}
    foreach {device drain gate source body} {
        mn1 secp secn vss vss      mn2 secn secp vss vss
        mp1 secp secn vmid vmid    mp2 secn secp vmid vmid
        mn3 ap an vmid vmid        mn4 an ap vmid vmid
        mp3 ap an vstore vstore    mp4 an ap vstore vstore
    } {
        set vds [apart $wave($drain) $wave($source)]
        set vgd [expr {max([apart $wave($gate) $wave($drain)], [apart $wave($gate) $wave($source)])}]
        set vgb [apart $wave($gate) $wave($body)]
        set vdb [expr {max([apart $wave($drain) $wave($body)], [apart $wave($source) $wave($body)], $vgb)}]
        puts [format "probe %s: VDS %.3f V, VGD %.3f V, VDB %.3f V, VGB %.3f V" $device $vds $vgd $vdb $vgb]
        lappend rect_vds $vds
        lappend rect_vgd $vgd
        lappend rect_vdb $vdb
    }

    # Off bank switches: plates on either side, gate on the code line, body VSS
    set plates {}
    set switch_vds {}
    set switch_vgd {}
    for {set bit 0} {$bit < 4} {incr bit} {
        if {($best >> $bit) & 1} {
            continue
        }
        set gate [harvester::column $table v(code$bit)]
        set left [harvester::column $table v(xfe.xcore.${bank}b${bit}p)]
        set right [harvester::column $table v(xfe.xcore.${bank}b${bit}n)]
        set low [tcl::mathfunc::min {*}$left {*}$right]
        set high [tcl::mathfunc::max {*}$left {*}$right]
        set vds [apart $left $right]
        set vgd [expr {max([apart $gate $left], [apart $gate $right])}]
        puts [format "probe bit %d off: plates %.3f V to %.3f V, VDS %.3f V, VGD %.3f V" $bit $low $high $vds $vgd]
        lappend plates $low $high
        lappend switch_vds $vds
        lappend switch_vgd $vgd
    }
    puts "plate_high_v = [measure::worst $plates max]"
    puts "plate_low_v = [measure::worst $plates min]"
    puts "switch_vds_v = [measure::worst $switch_vds max]"
    puts "switch_vgd_v = [measure::worst $switch_vgd max]"
    puts "rectifier_vds_v = [measure::worst $rect_vds max]"
    puts "rectifier_vgd_v = [measure::worst $rect_vgd max]"
    puts "rectifier_vdb_v = [measure::worst $rect_vdb max]"
}
