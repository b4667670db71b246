# Overvoltage shunt: its own draw and static curve, then the front end at 0 dBm
# with no load into it

source [file join [file dirname [info script]] harvester.tcl]

set dbm 0
set code 8
set stop 300e-9

# Shunt alone: idle at 1.0 V and 1.3 V, then a DC sweep of its current
set text "Boxtide shunt alone\n.include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)\n"
append text "VLOW low 0 1.0\nXLOW low 0 shunt\n"
append text "VHIGH high 0 1.3\nXHIGH high 0 shunt\n"
append text "VSWEEP sweep 0 1.2\nXSWEEP sweep 0 shunt\n"
append text ".control\nset wr_singlescale\nset wr_vecnames\n"
append text "tran 0.1u 50u\n"
append text "meas tran draw_low avg i(VLOW) from=30u to=50u\n"
append text "meas tran draw_high avg i(VHIGH) from=30u to=50u\n"
append text "dc VSWEEP 1.2 1.5 0.5m\n"
append text "let ishunt = -i(VSWEEP)\n"
append text "wrdata [file join $harvester::dir static.dat] ishunt\n"
append text ".endc\n.end\n"
set output [harvester::run alone $text]
puts [format "draw_1v0_na = %.4f" [expr {-1e9 * [harvester::value $output draw_low]}]]
puts [format "draw_1v3_na = %.4f" [expr {-1e9 * [harvester::value $output draw_high]}]]

# Static curve: the node at 1 uA, and at 180 uA to start the front end from,
# within 7 uA of the rectifier's output at code 8 at every corner (clamp_net_ua,
# signoff sim signoff/boxtide.toml shunt)
set handle [open [file join $harvester::dir static.dat]]
set rows [lrange [split [string trim [read $handle]] \n] 1 end]
close $handle
set volts {}
set amps {}
foreach row $rows {
    lassign $row volt amp
    lappend volts $volt
    lappend amps $amp
}

proc crossing {volts amps level} {
    foreach v0 [lrange $volts 0 end-1] v1 [lrange $volts 1 end] i0 [lrange $amps 0 end-1] i1 [lrange $amps 1 end] {
        if {$i0 < $level && $i1 >= $level} {
            return [expr {$v0 + ($level - $i0) * ($v1 - $v0) / ($i1 - $i0)}]
        }
    }
    harvester::fail "the shunt never passes [expr {$level * 1e6}] uA below [lindex $volts end] V"
}

# Slope of the static curve at V, over the sweep step either side
proc slope {volts amps v} {
    foreach v0 [lrange $volts 0 end-2] v2 [lrange $volts 2 end] i0 [lrange $amps 0 end-2] i2 [lrange $amps 2 end] {
        if {$v0 <= $v && $v2 > $v} {
            return [expr {($i2 - $i0) / ($v2 - $v0)}]
        }
    }
    harvester::fail "$v V is outside the shunt's sweep"
}

set knee [crossing $volts $amps 1e-6]
set vstart [crossing $volts $amps 180e-6]
puts [format "knee_v = %.4f" $knee]
puts [format "static_180ua_v = %.4f" $vstart]

# Front end at code 8, the reset code that a cold start charges at, with no
# load: the load resistor's line becomes the shunt. VMID starts at 0.63 of the
# node and ends at 0.63 to 0.68 of it (clamp_vmid_v). The run starts from an
# operating point, since at UIC the shunt's taps would start at 0 V.
lassign [harvester::front_end_decks clamp [list [list clamp $code $vstart [expr {0.63 * $vstart}]]] \
    $dbm 1e12 $stop 102 1 1 0] deck text
set load "RLOAD vstore 0 1e12\n"
if {[string first $load $text] < 0} {
    harvester::fail "no load line in the front-end deck"
}
set text [string map [list $load "XSHUNT vstore 0 shunt\n"] $text]
harvester::run_all [list $deck $text]
set table [harvester::table clamp]
set t [harvester::column $table time]
lassign [measure::window $t 100 $harvester::f0] start end
set node [measure::mean $t [harvester::column $table v(vstore)] $start $end]
set net [measure::mean $t [harvester::column $table i(vistore)] $start $end]
set vmid [measure::mean $t [harvester::column $table v(xfe.xcore.vmid)] $start $end]

# Settled node: the net current into the 1 nF over the shunt's static slope.
# The rectifier's own output conductance is left out, so the step is never
# short of the real one.
set settled [expr {$node + $net / [slope $volts $amps $node]}]
puts [format "clamp_end_v = %.4f" $node]
puts [format "clamp_net_ua = %.3f" [expr {$net * 1e6}]]
puts [format "clamp_vmid_v = %.4f" $vmid]
puts [format "clamp_v = %.4f" $settled]
