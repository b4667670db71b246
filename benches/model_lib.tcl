# Harvester model's block runs and its runs in Icarus, shared by the model
# bench and the swing record outside CI

source [file join [file dirname [info script]] harvester.tcl]
source [file join [file dirname [info script]] logic.tcl]
source [file join [file dirname [info script]] detector_trim.tcl]

namespace eval model {
    variable root $harvester::root
    variable dir $harvester::dir
    variable vdd $::env(SIGNOFF_VDD)
    variable rect_amplitudes {0.15 0.3 0.5 0.8 1.2 1.6 2.0}
    variable rect_nodes {0.1 0.4 0.85 1.25}
    variable own_nodes {0.7 0.9 1.1 1.3}
    variable unsettled 0
}

# Deck head for the slow blocks, at the sign-off's own tolerances
proc model::head {title} {
    return "$title\n.include $::env(SIGNOFF_HEADER)\n.include $::env(SIGNOFF_NETLIST)\n"
}

interp alias {} model::value {} harvester::value

# Transformer and Cser as drawn in the front end at the corner. The winding
# resistances come from a DC operating point, where the windings are shorts and
# every capacitor open, so their temperature coefficient is applied by ngspice.
proc model::passives {} {
    set text [harvester::head "Boxtide model passives"]
    append text "XFE rfin 0 0 0 0 0 vstore 0 front_end\nVST vstore 0 1.0\nVIN rfin 0 0\n"
    append text "XT p 0 s 0 transformer\nIP 0 p dc 1m\nIS 0 s dc 1m\n"
    append text ".control\nop\n"
    set queries {@l.xt.lp[inductance] @l.xt.ls[inductance] @k.xt.kps[k]
        @c.xt.cp[capacitance] @c.xt.cpsub[capacitance] @c.xt.cs[capacitance]
        @c.xt.cssubp[capacitance] @c.xt.cwd[capacitance] @c.xt.cwu[capacitance]
        @c.xfe.xcser.c1[capacitance] @c.xfe.xwpri.c1[capacitance]}
    append text "print v(p) v(s)\n"
    foreach query $queries {
        append text "print $query\n"
    }
    append text ".endc\n.end\n"
    set output [harvester::run passives $text]
    set p [dict create]
    dict set p rp [expr {[value $output v(p)] / 1e-3}]
    dict set p rs [expr {[value $output v(s)] / 1e-3}]
    dict set p lp [value $output {@l.xt.lp[inductance]}]
    dict set p ls [value $output {@l.xt.ls[inductance]}]
    dict set p mutual [value $output {@k.xt.kps[k]}]
    dict set p cser [value $output {@c.xfe.xcser.c1[capacitance]}]
    dict set p cpri [expr {[value $output {@c.xfe.xwpri.c1[capacitance]}] + [value $output {@c.xt.cp[capacitance]}] \
        + [value $output {@c.xt.cpsub[capacitance]}]}]
    dict set p cs [value $output {@c.xt.cs[capacitance]}]
    dict set p cssub [value $output {@c.xt.cssubp[capacitance]}]
    dict set p cwd [value $output {@c.xt.cwd[capacitance]}]
    dict set p cwu [value $output {@c.xt.cwu[capacitance]}]
    return $p
}

# The rectifier's part of the core: in the extracted core every device and
# wire of the bank carries a net named xbank_*, so the rest is the rectifier
# with its own wiring. The schematic keeps the rectifier as its own cell.
# Returns the instance, its prefix, where VMID is, and the rectifier's own
# prefix inside it, where AP and AN are.
proc model::rectifier_part {} {
    variable dir
    set handle [open $::env(SIGNOFF_NETLIST)]
    set text [read $handle]
    close $handle
    if {[regexp -line {^\.subckt rectifier SECP SECN VSTORE VMID VSS} $text]} {
        set part ".subckt rectifier_part SECP SECN VSTORE VSS\nXRECT SECP SECN VSTORE VMID VSS rectifier\n.ends rectifier_part\n"
        return [list "${part}XRP secp secn vstore 0 rectifier_part\n" xrp. xrect.]
    }
    regsub -all {\n\+} $text " " text
    if {![regexp {\n\.subckt harvester_core ([^\n]*)\n(.*?)\n\.ends} $text -> ports body]} {
        harvester::fail "no harvester_core in the netlist"
    }
    set kept {}
    foreach line [split $body \n] {
        if {![regexp {\mxbank_} $line]} {
            lappend kept $line
        }
    }
    if {![regexp {xrect_ap} [join $kept]]} {
        harvester::fail "the core's rectifier nets are not named xrect_*"
    }
    set path [file join $dir rectifier_part.spice]
    set handle [open $path w]
    puts $handle ".subckt rectifier_part $ports\n[join $kept \n]\n.ends rectifier_part"
    close $handle
    return [list ".include $path\nXRP secp secn 0 0 0 0 vstore 0 rectifier_part\n" xrp. xrect_]
}

# Control lines of one rectifier point {name amplitude node vmid}
proc model::rectifier_control {prefix item} {
    variable dir
    lassign $item name amplitude node vmid
    set lines "alterparam amp=$amplitude\nalterparam vst=$node\nalterparam vmid=$vmid\nreset\nrun\n"
    append lines "let vdiff = v(secp) - v(secn)\nlet idrive = -i(vp)\n"
    append lines "wrdata [file join $dir $name.dat] vdiff idrive i(vst) v(${prefix}vmid)\ndestroy all\n"
    return $lines
}

# Rectifier over amplitude and VSTORE with an ideal differential drive, its
# common mode free. Returns, for each point, the fundamental admittance in
# excess of the same part's small-signal one, the DC current into VSTORE and
# VMID. VMID sits on 1.35 pF fed by nanoamps at small amplitudes, so each
# point is settled in short passes whose start follows the secant of VMID's
# drift to zero.
proc model::rectifier {} {
    variable rect_amplitudes
    variable rect_nodes
    variable dir
    lassign [rectifier_part] instance prefix inner
    set f0 $harvester::f0
    set omega [expr {2 * acos(-1) * $f0}]
    set stop 100e-9
    set cycles 300
    set cycle [expr {1.0 / $f0}]

    # Small-signal admittance of the part at rest
    set text [harvester::head "Boxtide model rectifier at rest"]
    append text "VP secp cm dc 0 ac 0.5\nVN cm secn dc 0 ac 0.5\nRCM cm 0 1g\nVST vstore 0 1.0\n$instance"
    append text ".control\nac lin 1 $f0 $f0\nlet y = -i(vp)\nprint real(y) imag(y)\n.endc\n.end\n"
    set output [harvester::run rect_rest $text]
    set g_rest [value $output real(y)]
    set c_rest [expr {[value $output imag(y)] / $omega}]

    set points {}
    foreach amplitude $rect_amplitudes {
        foreach node $rect_nodes {
            dict set points [list $amplitude $node] [expr {min(max(0.7 * $amplitude - 0.1, 0.05), $node)}]
        }
    }
    set previous {}
    set results {}
    set passes 3
    for {set pass 0} {$pass < $passes && [dict size $points] > 0} {incr pass} {
        set text [harvester::head "Boxtide model rectifier, pass $pass"]
        append text ".param amp=1 vst=1 vmid=0.5\n"
        append text "VP secp cm sin(0 {amp / 2} $f0)\nVN cm secn sin(0 {amp / 2} $f0)\nRCM cm 0 1g\n"
        append text "VST vstore 0 {vst}\n$instance"
        append text ".ic v(${prefix}vmid)={vmid}\n"
        append text ".ic v(${prefix}${inner}ap)={(vmid + vst) / 2} v(${prefix}${inner}an)={(vmid + vst) / 2}\n"
        append text ".tran 1p $stop [expr {$stop - ($cycles + 2) * $cycle}] 5p uic\n"
        set index 0
        set names {}
        set cases {}
        dict for {point vmid} $points {
            set name rect_${pass}_$index
            lappend names $name $point
            lappend cases [list $name {*}$point $vmid]
            incr index
        }
        harvester::run_all [harvester::grouped_decks rect_$pass $text $cases [list model::rectifier_control $prefix]]

        foreach {name point} $names {
            set table [harvester::table $name]
            set t [harvester::column $table time]
            set v [harvester::column $table v(${prefix}vmid)]
            lassign [measure::window $t $cycles $f0] start end
            set first [measure::mean $t $v $start [expr {$start + $cycle}]]
            set last [measure::mean $t $v [expr {$end - $cycle}] $end]
            set drift [expr {($last - $first) / ($end - $start - $cycle)}]
            puts [format "rectifier %.2f V at %.2f V pass %d: VMID %.4f V from %.4f V, drift %+.3f mV/us" \
                {*}$point $pass $last [dict get $points $point] [expr {$drift * 1e-3}]]
            # At small amplitudes the stage-2 pair can sit latched and VMID
            # moves over microseconds, so the last pass stands, with its drift
            # printed and counted. A pass that ends within 1 mV of where the
            # one before it ended has come back to the same state, which a
            # further pass would only repeat.
            set settled [expr {abs($drift) * 1e-6 < 0.005}]
            set repeated [expr {[dict exists $previous $point]
                && abs($last - [lindex [dict get $previous $point] 0]) < 1e-3}]
            if {$settled || $repeated || $pass == $passes - 1} {
                if {!$settled} {
                    incr model::unsettled
                }
                lassign [measure::impedance $t [harvester::column $table vdiff] \
                    [harvester::column $table idrive] $f0 100] r x
                set norm [expr {$r * $r + $x * $x}]
                set current [measure::mean $t [harvester::column $table i(vst)] {*}[measure::window $t 100 $f0]]
                dict set results $point [list [expr {$r / $norm - $g_rest}] \
                    [expr {-$x / $norm / $omega - $c_rest}] $current $last]
                dict unset points $point
                continue
            }
            set next $last
            if {[dict exists $previous $point]} {
                lassign [dict get $previous $point] vlast dlast
                if {$drift != $dlast} {
                    set next [expr {$last - $drift * ($last - $vlast) / ($drift - $dlast)}]
                }
            }
            dict set previous $point [list $last $drift]
            dict set points $point [expr {min(max($next, 0.0), [lindex $point 1])}]
        }
    }
    puts "rect_unsettled_points = $model::unsettled"
    return $results
}

# IP's own draw against the node: reference, detector, comparator and shunt
# idle with the load off, plus the logic's leakage at the reset code. The
# supplies ramp up over 20 us, since an operating point at 0.7 V fails at ss_cold.
proc model::own_draw {} {
    variable own_nodes
    variable root
    variable dir
    set text [head "Boxtide model own draw"]
    set index 0
    foreach node $own_nodes {
        append text "VS$index vs$index 0 pwl(0 0 20u $node)\n"
        append text "XREF$index vs$index 0 ibias$index vref$index biasok$index reference\n"
        append text "XDET$index vs$index 0 ibias$index vref$index biasok$index 0 0 0 0 vs$index vload$index ready$index detector\n"
        append text "RLOAD$index vload$index 0 1T\n"
        append text "XCMP$index vs$index 0 0 0 0 rose$index comparator\n"
        append text "XSH$index vs$index 0 shunt\n"
        incr index
    }
    append text ".tran 0.1u 200u 0 1u\n.control\nrun\n"
    for {set index 0} {$index < [llength $own_nodes]} {incr index} {
        append text "meas tran iown$index avg i(vs$index) from=150u to=200u\n"
    }
    append text ".endc\n.end\n"
    set output [harvester::run own $text]
    # The logic's leakage is taken once, at 1.0 V with the reset code loaded
    set leakage [logic::idle_current_a $root $dir 8 1.0]
    set rows {}
    set index 0
    foreach node $own_nodes {
        lappend rows [list $node [expr {-[value $output iown$index] + $leakage}]]
        incr index
    }
    return $rows
}

# Detector at the trim code of its 25 C trim at this corner, as the detector
# bench picks it, on ramps of 1 mV/us up and down, and the node at which
# BIASOK falls
proc model::detector {code} {
    set ramp_end 0.1
    set text [head "Boxtide model detector"]
    append text "VS src 0 pwl(0 0.6 50u 0.6 650u 1.2 700u 1.2 1500u $ramp_end)\nRS src vstore 1k\nCSTORE vstore 0 1n\n"
    append text "XREF vstore 0 ibias vref biasok reference\n"
    set straps {}
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend straps [expr {(($code >> $bit) & 1) ? "vstore" : "0"}]
    }
    append text "XDET vstore 0 ibias vref biasok $straps vload ready detector\n"
    append text "RLOAD vload 0 1Meg\nCLOAD vload 0 1p\n"
    append text ".tran 0.1u 1500u 0 0.2u\n.control\nrun\n"
    append text "let half = v(ready) - v(vstore) / 2\nlet bhalf = v(biasok) - v(vstore) / 2\n"
    append text "meas tran trise when half=0 rise=1\nmeas tran tfall when half=0 fall=1\n"
    append text "meas tran vth_rise find v(vstore) at=trise\nmeas tran vth_fall find v(vstore) at=tfall\n"
    # Where BIASOK has not fallen by the ramp's end, the model's reset is
    # placed there, above where the reference would drop it
    append text "meas tran bhalf_min min bhalf from=700u to=1500u\n"
    append text "if bhalf_min > 0\nlet v_biasok = $ramp_end\nprint v_biasok\necho biasok_held_to_ramp_end\n"
    append text "else\nmeas tran tbias when bhalf=0 fall=1 td=700u\nmeas tran v_biasok find v(vstore) at=tbias\nend\n"
    append text ".endc\n.end\n"
    set output [harvester::run detector $text]
    if {[string match "*biasok_held_to_ramp_end*" $output]} {
        puts "model detector: BIASOK stays high down to the ramp's end at $ramp_end V, so the model resets the code there"
    }
    return [list [value $output vth_rise] [value $output vth_fall] [value $output v_biasok]]
}

# Comparator firing threshold in each SWAP state, by bisection on the step of
# the node after the sample, on the comparator bench's timeline
proc model::firing_threshold {swap} {
    variable vdd
    set low -0.03
    set high 0.03
    for {set pass 0} {$pass < 8} {incr pass} {
        set step [expr {($low + $high) / 2}]
        set text [head "Boxtide model comparator"]
        append text "VNODE node 0 pwl(0 $vdd 50n $vdd 150n [expr {$vdd + $step}])\nRNODE node vstore 100\nCSTORE vstore 0 1n\n"
        append text "VSAMPLE sample_src 0 pwl(0 $vdd 20n $vdd 21n 0)\n"
        append text "VSWAP swap_src 0 [expr {$swap * $vdd}]\n"
        append text "VCLK clk_src 0 pwl(0 0 860n 0 861n $vdd 960n $vdd 961n 0)\n"
        append text "XBSAMPLE sample sample_src vstore 0 sg13g2_buf_1\nXBSWAP swap swap_src vstore 0 sg13g2_buf_1\n"
        append text "XBCLK cmp_clk clk_src vstore 0 sg13g2_buf_1\n"
        append text "XDUT vstore 0 sample swap cmp_clk rose comparator\nXLOAD rose_load rose vstore 0 sg13g2_buf_1\n"
        append text ".tran 1n 1.16u 0 STEP\n.control\nrun\nmeas tran rose_level find v(rose) at=1.11u\n"
        append text "meas tran node_level find v(vstore) at=1.11u\n.endc\n.end\n"
        set output [harvester::run_steps comparator_${swap}_$pass $text {1n 0.5n 2n}]
        if {[value $output rose_level] > [value $output node_level] / 2} {
            set high $step
        } else {
            set low $step
        }
    }
    return [expr {($low + $high) / 2}]
}

# Model runs
proc model::compile {} {
    variable root
    variable dir
    set vvp [file join $dir search.vvp]
    if {[catch {exec iverilog -g2012 -o $vvp $root/model/harvester.sv $root/model/search_tb.sv \
            $root/rtl/calibration.sv 2>@1} message]} {
        harvester::fail "iverilog: $message"
    }
    return $vvp
}

proc model::run {vvp tables name args} {
    variable dir
    set log [file join $dir $name.log]
    if {[catch {exec vvp -n $vvp +tables=$tables {*}$args > $log 2>@1} message]} {
        harvester::fail "the model stopped in $name: $message"
    }
    set handle [open $log]
    set output [read $handle]
    close $handle
    if {[regexp -line {^MODEL ERROR.*$} $output line]} {
        harvester::fail "$name: $line"
    }
    return $output
}
