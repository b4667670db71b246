# Peak differential swing at which the rectifier alone, core extracted, holds
# the node at 1.0 V against 1 Mohm and the IP's own draw, beside the largest
# swing that the tank allows at -12 dBm, V^2 = 2 Pav Qeff / (w Ctank)

source [file join [pwd] benches model_lib.tcl]

set node 1.0
set rload 1e6
set f0 $harvester::f0
set omega [expr {2 * acos(-1) * $f0}]

# Current the rectifier must deliver at the node
set own [model::own_draw]
set below [lindex $own 1]
set above [lindex $own 2]
set own_at [expr {[lindex $below 1] + ([lindex $above 1] - [lindex $below 1]) \
    * ($node - [lindex $below 0]) / ([lindex $above 0] - [lindex $below 0])}]
set need [expr {$node / $rload + $own_at}]
puts [format "own draw at %.2f V: %.2f nA, rectifier must deliver %.4f uA" $node [expr {1e9 * $own_at}] \
    [expr {1e6 * $need}]]

# DC current into the node at one amplitude, VMID settled in up to three
# 100 ns passes as the model bench settles its table points
lassign [model::rectifier_part] instance prefix inner
set stop 100e-9
set cycle [expr {1.0 / $f0}]

proc rectifier_current {amplitude} {
    global instance prefix inner stop cycle node f0
    set vmid [expr {min(max(0.7 * $amplitude - 0.1, 0.05), $node)}]
    set last ""
    for {set pass 0} {$pass < 3} {incr pass} {
        set name [format "swing_%.4f_%d" $amplitude $pass]
        set text [harvester::head "Boxtide rectifier swing"]
        append text ".param amp=$amplitude vst=$node vmid=$vmid\n"
        append text "VP secp cm sin(0 {amp / 2} $f0)\nVN cm secn sin(0 {amp / 2} $f0)\nRCM cm 0 1g\n"
        append text "VST vstore 0 {vst}\n$instance"
        append text ".ic v(${prefix}vmid)={vmid}\n"
        append text ".ic v(${prefix}${inner}ap)={(vmid + vst) / 2} v(${prefix}${inner}an)={(vmid + vst) / 2}\n"
        append text ".tran 1p $stop [expr {$stop - 302 * $cycle}] 5p uic\n"
        harvester::run_all [harvester::grouped_decks $name $text [list [list $name $amplitude $node $vmid]] \
            [list model::rectifier_control $prefix]]
        set table [harvester::table $name]
        set t [harvester::column $table time]
        set v [harvester::column $table v(${prefix}vmid)]
        lassign [measure::window $t 300 $f0] start end
        set end_vmid [measure::mean $t $v [expr {$end - $cycle}] $end]
        set current [measure::mean $t [harvester::column $table i(vst)] {*}[measure::window $t 100 $f0]]
        if {$last ne "" && abs($end_vmid - $last) < 1e-3} {
            break
        }
        set last $end_vmid
        set vmid [expr {min(max($end_vmid, 0.0), $node)}]
    }
    puts [format "swing %.4f V: VMID %.4f V, %+.4f uA into the node" $amplitude $end_vmid [expr {1e6 * $current}]]
    return $current
}

# Bisection on the amplitude to 5 mV
set low 0.3
set high 1.2
if {[rectifier_current $high] < $need} {
    harvester::fail "even $high V of swing does not hold the node"
}
while {$high - $low > 0.005} {
    set middle [expr {($low + $high) / 2}]
    if {[rectifier_current $middle] >= $need} {
        set high $middle
    } else {
        set low $middle
    }
}

# Largest swing of the tuned secondary at -12 dBm, with Qeff taken as the
# secondary's own Q at the corner and Ctank as what tunes LS at the carrier
set passives [model::passives]
set ls [dict get $passives ls]
set rs [dict get $passives rs]
set qs [expr {$omega * $ls / $rs}]
set ctank [expr {1.0 / ($omega * $omega * $ls)}]
set available [measure::available_power_w -12]
set tank [expr {sqrt(2 * $available * $qs / ($omega * $ctank))}]

puts "own_draw_na = [expr {1e9 * $own_at}]"
puts "needed_swing_v = $high"
puts "secondary_q = $qs"
puts "ctank_ff = [expr {1e15 * $ctank}]"
puts "tank_swing_v = $tank"
