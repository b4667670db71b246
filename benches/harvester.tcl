# Deck writing and runs shared by the harvester testbenches

source [file join [file dirname [info script]] .. measure measure.tcl]

namespace eval harvester {
    variable root [pwd]
    variable dir $::env(SIGNOFF_DIR)
    variable f0 5.8e9
    variable cstore 1e-9

    # VMID's own capacitance: the rectifier's 1.35 pF MIM (10% more at its
    # corners) plus stage 1's PMOS, stage 2's NMOS sources, the plate bias
    # drivers and about 31 fF of extracted wiring, rounded up
    variable cmid 2e-12

    # Rectifier nets inside the core: flat names once the core is extracted.
    # VMID is the core's own net (the bank's plate bias sits on it), xcore.vmid
    # in either view.
    variable rect xrect.
    set handle [open $::env(SIGNOFF_NETLIST)]
    if {[regexp {\mxrect_ap\M} [read $handle]]} {
        set rect xrect_
    }
    close $handle
}

proc harvester::fail {message} {
    puts stderr "error: $message"
    exit 1
}

# Deck head: corner, cells and the levels above the leaf blocks
proc harvester::head {title} {
    variable root
    set text "$title\n"
    append text ".include $::env(SIGNOFF_HEADER)\n"
    append text ".include $::env(SIGNOFF_NETLIST)\n"
    append text ".include $root/spice/front_end.spice\n"

    # Relaxed from 1e-4 to hold a 300 ns run near 20 s. On an earlier front end
    # (LS 5 nH, tt, code 1) this moved the efficiency by 0.06 points.
    append text ".option reltol=1e-3\n"
    return $text
}

# Source at DBM behind 50 ohm, into RFIN
proc harvester::rf_source {dbm} {
    set amplitude [measure::source_amplitude_v $dbm 50]
    return "VSRC src 0 dc 0 sin(0 $amplitude $harvester::f0)\nRSRC src rfin 50\n"
}

# Code straps to VSTORE or VSS, through kit buffers on VSTORE into the bank
# gates. The strap values are parameters, so one deck can run every code.
proc harvester::code_straps {} {
    set text ".param code=8\n"
    for {set bit 0} {$bit < 4} {incr bit} {
        append text ".param bit$bit={floor(code / [expr {1 << $bit}]) % 2}\n"
        append text "RHIGH$bit strap$bit vstore r={1 + 1e12 * (1 - bit$bit)}\n"
        append text "RLOW$bit strap$bit 0 r={1 + 1e12 * bit$bit}\n"
        append text "XSTRAP$bit code$bit strap$bit vstore 0 sg13g2_buf_1\n"
    }
    return $text
}

# Run decks one after another in the bench folder, where each ngspice runs on
# the one core that the sign-off gives this bench. ITEMS is a list of name and
# deck text; any ngspice error fails the bench unless CHECK is 0. Returns a
# dict of name to log.
proc harvester::run_all {items {check 1}} {
    variable dir
    set outputs {}
    foreach {name text} $items {
        set deck [file join $dir $name.sp]
        set log [file join $dir $name.log]
        set handle [open $deck w]
        puts $handle $text
        close $handle
        set here [pwd]
        cd $dir
        set status [catch {exec ngspice -b $deck -o $log 2>@1} message]
        cd $here
        if {$status && $check} {
            fail "ngspice failed on $name: $message"
        }
        set handle [open $log]
        set output [read $handle]
        close $handle
        if {$check} {
            check_log $name $output
        }
        dict set outputs $name $output
    }
    return $outputs
}

proc harvester::check_log {name output} {
    foreach pattern {{[Ee]rror} {doAnalyses} {[Tt]imestep too small} {simulation interrupted}} {
        if {[regexp -line "^.*$pattern.*$" $output line]} {
            fail "ngspice reported a problem in $name: $line"
        }
    }
}

# One deck whose .tran takes its maximum step from STEP. A run that stops with
# "timestep too small" is made again with the next of STEPS: at a comparator
# firing ngspice stops so at some step sizes and not at others.
proc harvester::run_steps {name text steps} {
    foreach step $steps {
        set output [dict get [run_all [list $name [string map [list STEP $step] $text]] 0] $name]
        if {![regexp {[Tt]imestep too small} $output]} {
            check_log $name $output
            return $output
        }
        puts "$name: timestep too small with steps of $step at most"
    }
    fail "ngspice stopped with timestep too small in $name at every step of $steps"
}

# Run one deck in the bench folder
proc harvester::run {name text} {
    return [dict get [run_all [list $name $text]] $name]
}

# One deck of a shared TEXT that runs every case of CASES in turn, each
# case's control lines from the command prefix CONTROL, so the kit's libraries
# are read once. Returns a list of name and text.
proc harvester::grouped_decks {deck text cases control} {
    set lines ".control\nset wr_singlescale\nset wr_vecnames\n"
    foreach item $cases {
        append lines [{*}$control $item]
    }
    append lines ".endc\n.end\n"
    return [list $deck $text$lines]
}

# Tables of runs, by the first element of each case
proc harvester::tables_of {cases} {
    set tables {}
    foreach item $cases {
        dict set tables [lindex $item 0] [table [lindex $item 0]]
    }
    return $tables
}

# Table that a run wrote with wrdata
proc harvester::table {name} {
    variable dir
    return [measure::read_table [file join $dir $name.dat]]
}

proc harvester::column {table name} {
    if {![dict exists $table $name]} {
        fail "column $name missing from the table"
    }
    return [dict get $table $name]
}

# Front end at DBM into RLOAD: Cser, transformer, core, 1 nF and load. One
# deck runs several cases of CASES, a list of {name code vstart ?vmid?
# ?signals?}, so the kit's libraries are read once. SIGNALS are saved beside
# the usual columns. VMID defaults to half the node, and the secondary and
# stage-2 inputs start at their DC levels. With UIC at 0 the other nodes start
# from an operating point, as in the whole circuit.
# front_end_decks returns the decks as a list of name and text.
proc harvester::front_end_decks {deck cases dbm rload stop {saved_cycles 102} {lp_scale 1} {ls_scale 1} {uic 1}} {
    variable f0
    variable rect
    set window_start [expr {$stop - double($saved_cycles) / $f0}]
    set text [head "Boxtide front end at $dbm dBm into $rload ohm"]
    append text [rf_source $dbm]
    append text "XFE rfin 0 code0 code1 code2 code3 vstore 0 front_end lp_scale=$lp_scale ls_scale=$ls_scale\n"
    append text [code_straps]
    append text ".param vstart=1.0 vmid=0.5\n"
    append text "CSTORE vstore istore 1n\nVISTORE istore 0 0\n"
    append text "RLOAD vstore 0 $rload\n"
    append text ".ic v(vstore)={vstart} v(xfe.xcore.vmid)={vmid}\n"
    append text ".ic v(xfe.secp)={vmid / 2} v(xfe.secn)={vmid / 2}\n"
    append text ".ic v(xfe.xcore.${rect}ap)={(vmid + vstart) / 2} v(xfe.xcore.${rect}an)={(vmid + vstart) / 2}\n"
    append text ".tran 1p $stop $window_start 5p[expr {$uic ? { uic} : {}}]\n"
    return [grouped_decks $deck $text $cases harvester::front_end_control]
}

proc harvester::front_end_control {item} {
    variable dir
    variable rect
    lassign $item name code vstart vmid signals
    if {$vmid eq ""} {
        set vmid [expr {$vstart / 2.0}]
    }
    set lines "alterparam code=$code\nalterparam vstart=$vstart\nalterparam vmid=$vmid\nreset\nrun\n"
    append lines "wrdata [file join $dir $name.dat] v(rfin) i(vsrc) v(vstore) i(vistore) v(xfe.xcore.vmid) $signals\n"
    append lines "destroy all\n"
    return $lines
}

proc harvester::front_end_runs {deck cases args} {
    run_all [front_end_decks $deck $cases {*}$args]
    return [tables_of $cases]
}

# Figures of one front-end run
proc harvester::figures {table dbm rload} {
    variable f0
    variable cstore
    set t [column $table time]
    set vstore [column $table v(vstore)]
    set pavail [measure::available_power_w $dbm]
    set efficiency [measure::efficiency_pct $t $vstore $vstore $rload $cstore $pavail $f0 100]
    set vrfin [column $table v(rfin)]
    set irfin {}
    foreach current [column $table i(vsrc)] {
        lappend irfin [expr {-$current}]
    }
    set impedance [measure::impedance $t $vrfin $irfin $f0 100]
    set return_loss [measure::return_loss_db $impedance 50]
    set net [measure::rise_mv_per_us $t [column $table i(vistore)] $cstore $f0 100]
    set window [measure::window $t 100 $f0]
    set vmean [measure::mean $t $vstore {*}$window]
    set vmid [measure::mean $t [column $table v(xfe.xcore.vmid)] {*}$window]
    return [dict create eff $efficiency rl $return_loss z $impedance rise $net v $vmean vmid $vmid]
}

# Net current into the 1 nF over the window
proc harvester::net_current {figures} {
    return [expr {[dict get $figures rise] * 1e3 * $harvester::cstore}]
}

# First guess of the node voltage where the net current into the 1 nF would
# vanish, taking the rectifier's source resistance as about three times the
# load's, as seen at 0 dBm. Later passes use the secant through two runs.
proc harvester::settled_guess {figures rload} {
    return [expr {[dict get $figures v] + [net_current $figures] * 0.75 * $rload}]
}

# Start each code within 1% of its settled voltage; CODES is a dict of code
# to first guess. Three corrections at most. With LEAD, that code is settled
# first and the others' guesses are scaled by the ratio of its settled node
# to its own first guess: a 60 ns search run reads every neighbour's net
# current short by about as much, since VMID and the stage-2 inputs are still
# charging.
proc harvester::settle {deck codes dbm rload stop {lead ""}} {
    if {$lead ne "" && [dict exists $codes $lead] && [dict size $codes] > 1} {
        set guess [dict get $codes $lead]
        set first [settle_codes ${deck}_lead [dict create $lead $guess] $dbm $rload $stop]
        set ratio [expr {[dict get $first $lead vnext] / $guess}]
        set others {}
        dict for {code vstart} [dict remove $codes $lead] {
            dict set others $code [expr {$vstart * $ratio}]
        }
        return [dict merge $first [settle_codes $deck $others $dbm $rload $stop]]
    }
    return [settle_codes $deck $codes $dbm $rload $stop]
}

proc harvester::settle_codes {deck codes dbm rload stop} {
    set results {}
    set previous {}
    for {set pass 0} {$pass < 4 && [dict size $codes] > 0} {incr pass} {
        set cases {}
        dict for {code vstart} $codes {
            lappend cases [list ${deck}_${code}_$pass $code $vstart]
        }
        set tables [front_end_runs ${deck}_$pass $cases $dbm $rload $stop]
        foreach item $cases {
            lassign $item name code vstart
            set figures [figures [dict get $tables $name] $dbm $rload]
            set current [net_current $figures]
            if {[dict exists $previous $code]} {
                lassign [dict get $previous $code] vlast ilast
                set vnext [expr {$vstart - $current * ($vstart - $vlast) / ($current - $ilast)}]
            } else {
                set vnext [settled_guess $figures $rload]
            }
            if {abs($vnext - $vstart) < 0.01 * $vstart} {
                dict set figures vstart $vstart
                dict set figures vnext $vnext
                dict set results $code $figures
                dict unset codes $code
            } else {
                dict set previous $code [list $vstart $current]
                dict set codes $code $vnext
            }
        }
    }
    if {[dict size $codes] > 0} {
        fail "codes [dict keys $codes] did not settle within four runs"
    }
    return $results
}

# Straps of a bus to VSTORE or VSS from a parameter, for the trim and the
# stored code. They are fuses or straps set on each die, or the sensor's outputs, so no buffer.
proc harvester::bus_straps {parameter nets} {
    set text ".param $parameter=0\n"
    set bit 0
    foreach net $nets {
        set level "(floor($parameter / [expr {1 << $bit}]) % 2)"
        append text "RHIGH_$net $net vstore r={1 + 1e12 * (1 - $level)}\n"
        append text "RLOW_$net $net 0 r={1 + 1e12 * $level}\n"
        incr bit
    }
    return $text
}

# Whole circuit released by initial conditions: the node at VSTART, VMID and
# the stage-2 inputs settled, READY and BIASOK held high in the operating
# point. The stored code is held on CODE_IN by CODE_LOAD until LOAD_END, then
# the search runs with CLK at CLOCK_HZ. The deck up to its .tran line; with
# TSTEP above 1 ps the output is interpolated onto it.
proc harvester::whole_circuit_deck {dbm rload trim stop save_from clock_hz load_end {tstep 1p}} {
    variable root
    variable dir
    variable rect
    set text [head "Boxtide whole circuit at $dbm dBm into $rload ohm behind the switch"]
    foreach level {calibration boxtide} {
        append text ".include $root/spice/$level.spice\n"
    }
    # Icarus through d_cosim finds no ports when the logic's path holds a dot
    # other than a leading ./ (a clone in a folder such as tmp.X), so the
    # logic is copied into the bench folder under a plain name
    file copy -force [file join $root build calibration.vvp] [file join $dir cosim_calibration]
    append text ".model calibration_logic d_cosim simulation=\"ivlng\" sim_args=\[\"./cosim_calibration\"\]\n"
    append text [rf_source $dbm]
    append text "XTOP rfin 0 vstore 0 vload ready trim0 trim1 trim2 trim3 trim4 clk\n"
    append text "+ code_in0 code_in1 code_in2 code_in3 code_load code0 code1 code2 code3 done boxtide\n"
    append text [bus_straps trim {trim0 trim1 trim2 trim3 trim4}]
    append text [bus_straps code {code_in0 code_in1 code_in2 code_in3}]
    append text ".param vstart=1.0 vmid=0.5\n"

    # Sensor side: CLK and CODE_LOAD swing to VLOAD with 2 ns edges behind 1 kohm
    set period [expr {1.0 / $clock_hz}]
    append text "VCLK clk_source 0 pulse(0 {vstart} 5n 2n 2n [expr {$period / 2 - 2e-9}] $period)\n"
    append text "RCLK clk_source clk 1k\n"
    append text "VLOADCODE code_load_source 0 pwl(0 {vstart} $load_end {vstart} [expr {$load_end + 2e-9}] 0)\n"
    append text "RLOADCODE code_load_source code_load 1k\n"

    append text "CSTORE vstore istore 1n\nVISTORE istore 0 0\n"
    append text "RLOAD vload 0 $rload\n"
    append text ".ic v(vstore)={vstart} v(xtop.xfe.xcore.vmid)={vmid}\n"
    append text ".ic v(ready)={vstart} v(xtop.biasok)={vstart}\n"
    append text ".ic v(xtop.xfe.secp)={vmid / 2} v(xtop.xfe.secn)={vmid / 2}\n"
    append text ".ic v(xtop.xfe.xcore.${rect}ap)={(vmid + vstart) / 2} v(xtop.xfe.xcore.${rect}an)={(vmid + vstart) / 2}\n"
    if {$tstep ne "1p"} {
        append text ".option interp\n"
    }
    append text ".tran $tstep $stop $save_from 5p\n"
    return $text
}

# Whole circuit runs of whole_circuit_deck, each case {name code vstart vmid},
# saving SIGNALS from SAVE_FROM at every time point. One ngspice session a
# case, since the d_cosim logic does not restart on reset; whole_circuit_decks
# returns them as a list of name and text.
proc harvester::whole_circuit_decks {deck cases dbm rload trim stop save_from clock_hz load_end signals} {
    variable dir
    set text [whole_circuit_deck $dbm $rload $trim $stop $save_from $clock_hz $load_end]
    set items {}
    foreach item $cases {
        lassign $item name code vstart vmid
        set control ".control\nset wr_singlescale\nset wr_vecnames\n"
        append control "alterparam code=$code\nalterparam trim=$trim\nalterparam vstart=$vstart\nalterparam vmid=$vmid\nreset\nrun\n"
        append control "wrdata [file join $dir $name.dat] $signals\n"
        append control ".endc\n.end\n"
        lappend items ${deck}_$name "$text$control"
    }
    return $items
}

proc harvester::whole_circuit_runs {deck cases args} {
    run_all [whole_circuit_decks $deck $cases {*}$args]
    return [tables_of $cases]
}

# Settle VMID with the node held near VSTART. VMID sits on C_mid fed by a
# few nanoamps at -12 dBm, so rather than wait out its time constant, each
# pass runs briefly and the next starts where the last one ended. Passes start
# from an operating point with VMID held by .ic, because a UIC start collapses
# the secondary's common mode, and VMID with it, within a nanosecond.
#
# A code is accepted once its drift would move VMID by less than 5 mV in a
# microsecond, over the last 600 cycles or from the pass's start to its end
# (each start from an operating point adds a small transient that decays
# within the pass and can mask a VMID already at balance), or once the
# charge that C_mid still takes is at most 5% of the net current into the
# 1 nF over the last 600 cycles. Stage 1 feeds C_mid and stage 2 draws from
# it, so at balance the current that stage 2 passes to VSTORE lies between
# the two, and the settled current differs from the measured one by no more
# than C_mid times the drift. A latched stage-2 pair can keep VMID drifting,
# which is what the circuit does, so a code still drifting after the last
# pass is kept with that bound.
#
# CODES is a dict of code to first guess. Returns a dict of code to its last
# pass: start and end VMID (V), drift (V/s), bound (C_mid times drift on the
# 1 nF, mV/us), settled, and the table of that front-end run of STOP saved
# over its last 602 cycles.
proc harvester::settle_vmid {deck codes dbm rload vstart stop {passes 2}} {
    variable f0
    variable cstore
    variable cmid
    set results {}
    set cycle [expr {1.0 / $f0}]
    for {set pass 0} {$pass < $passes && [dict size $codes] > 0} {incr pass} {
        set cases {}
        dict for {code vmid} $codes {
            lappend cases [list ${deck}_${code}_$pass $code $vstart $vmid]
        }
        set tables [front_end_runs ${deck}_$pass $cases $dbm $rload $stop 602 1 1 0]
        foreach item $cases {
            lassign $item name code - vmid
            set table [dict get $tables $name]
            set t [column $table time]
            set v [column $table v(xfe.xcore.vmid)]

            # Drift and net current over the last 600 cycles
            lassign [measure::window $t 600 $f0] start end
            set first [measure::mean $t $v $start [expr {$start + $cycle}]]
            set last [measure::mean $t $v [expr {$end - $cycle}] $end]
            set drift [expr {($last - $first) / ($end - $start - $cycle)}]
            set net [measure::mean $t [column $table i(vistore)] $start $end]
            set bound [expr {$cmid * abs($drift) / $cstore * 1e-3}]
            set whole [expr {($last - $vmid) / $stop}]
            set settled [expr {abs($drift) * 1e-6 < 0.005 || abs($whole) * 1e-6 < 0.005
                || $cmid * abs($drift) <= 0.05 * abs($net)}]
            puts [format "settle code %2d pass %d: VMID %.4f V from %.4f V, drift %+.3f mV/us, bound %.4f mV/us, net %+.4f mV/us" \
                $code $pass $last $vmid [expr {$drift * 1e-3}] $bound [expr {$net / $cstore * 1e-3}]]
            dict set results $code [dict create start $vmid end $last drift $drift bound $bound \
                settled $settled table $table]
            if {$settled} {
                dict unset codes $code
            } else {
                dict set codes $code $last
            }
        }
    }
    dict for {code result} $results {
        if {![dict get $result settled]} {
            puts [format "settle code %2d: VMID still drifting after %d passes, %+.3f mV/us, C_mid times drift %.4f mV/us on the 1 nF" \
                $code $passes [expr {[dict get $result drift] * 1e-3}] [dict get $result bound]]
        }
    }
    return $results
}

# Code that reached the bank at the end of a run, read from the kit buffers
# outputs against half the node
proc harvester::bank_code {table} {
    set vstore [lindex [column $table v(vstore)] end]
    set code 0
    for {set bit 0} {$bit < 4} {incr bit} {
        if {[lindex [column $table v(code$bit)] end] > $vstore / 2} {
            incr code [expr {1 << $bit}]
        }
    }
    return $code
}

# Rising edges of a logic net on VSTORE
proc harvester::rising_edges {t levels supply} {
    set edges 0
    set high [expr {[lindex $levels 0] > [lindex $supply 0] / 2}]
    foreach level $levels node $supply {
        set now [expr {$level > $node / 2}]
        if {$now && !$high} {
            incr edges
        }
        set high $now
    }
    return $edges
}

# Best code at DBM into RLOAD in short front-end runs from 1.0 V, by the hill
# climb of measure::climb_codes with one deck a round. Efficiency has one peak
# over the codes, so the climb ends at the best code of a full sweep, in at
# most eight runs (tests/measure.test tries every order of a single peak).
# Returns the best code and a dict of each code run to its first guess of its
# settled voltage, which always holds the best code's neighbours.
proc harvester::sweep_codes {dbm rload} {
    set efficiencies {}
    set guesses {}
    set round 0
    while {[llength [set codes [measure::climb_codes $efficiencies]]] > 0} {
        set cases {}
        foreach code $codes {
            lappend cases [list sweep$code $code 1.0]
        }
        set tables [front_end_runs sweep_$round $cases $dbm $rload 60e-9]
        foreach code $codes {
            set figures [figures [dict get $tables sweep$code] $dbm $rload]
            dict set efficiencies $code [dict get $figures eff]
            dict set guesses $code [settled_guess $figures $rload]
            puts [format "sweep code %2d: %.2f %%" $code [dict get $figures eff]]
        }
        incr round
    }
    return [list [measure::best_code $efficiencies] $guesses]
}

# ngspice prints "name = value" for print and meas
proc harvester::value {output name} {
    regsub -all {[][\\.()*+?{}^$|]} $name {\\&} pattern
    if {![regexp -line "^$pattern\\s*=\\s*(\\S+)" $output -> number]} {
        fail "$name not printed"
    }
    return $number
}

# Core between SECP and SECN driven differentially, the common mode held near
# ground through 1 Gohm, VSTORE from an ideal source
proc harvester::core_deck {title vstore} {
    set text [head $title]
    append text "VP secp cm dc 0 ac 0.5\n"
    append text "VN cm secn dc 0 ac 0.5\nRCM cm 0 1g\n"
    append text "XCORE secp secn code0 code1 code2 code3 vstore 0 harvester_core\n"
    append text "VST vstore 0 $vstore\n"
    append text [code_straps]
    return $text
}

# The core's small-signal admittance between SECP and SECN at each code, from
# an AC run at the carrier with the rectifier at rest and VSTORE at 1.0 V.
# Returns a list of {code conductance capacitance}.
proc harvester::bank_admittance {} {
    variable f0
    set text [core_deck "Boxtide core admittance by code" 1.0]
    append text ".control\n"
    for {set code 0} {$code < 16} {incr code} {
        append text "alterparam code=$code\nreset\nac lin 1 $f0 $f0\n"
        append text "let y$code = -i(vp)\nprint real(y$code) imag(y$code)\n"
    }
    append text ".endc\n.end\n"
    set output [run bank $text]
    set omega [expr {2 * acos(-1) * $f0}]
    set rows {}
    for {set code 0} {$code < 16} {incr code} {
        set g [value $output real(y$code)]
        set c [expr {[value $output imag(y$code)] / $omega}]
        lappend rows [list $code $g $c]
    }
    return $rows
}
