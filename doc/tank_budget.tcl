# Tank budget of the secondary: writes doc/tank_budget.md
# Usage: tclsh doc/tank_budget.tcl ?RUN_FOLDER?   (default build/signoff/boxtide)
# Needs ngspice, the kit under PDK_ROOT, the extracted core in build/extracted
# (signoff extract signoff/harvester_core.toml harvester_core) and the
# harvest bench's logs of a sign-off run for the swept best codes.

set root [file normalize [file join [file dirname [info script]] ..]]
set run [expr {$argc > 0 ? [lindex $argv 0] : [file join $root build signoff boxtide]}]
set work [file join $root build tank_budget]
file mkdir $work
set models $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice
set f0 5.8e9
set pi 3.14159265358979

set corners {
    tt      {mos_tt res_typ cap_typ 25 1.0}
    ss_cold {mos_ss res_wcs cap_wcs 0 0.8}
    ff_hot  {mos_ff res_bcs cap_bcs 70 1.3}
}

proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc spice {name text} {
    global work
    set deck [file join $work $name.sp]
    set handle [open $deck w]
    puts $handle $text
    close $handle
    set init [slurp $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit]
    set handle [open [file join $work .spiceinit] w]
    puts $handle "$init\nset num_threads=1"
    close $handle
    set ::env(PDK) ihp-sg13g2
    set output [exec ngspice -b $deck 2>@1]
    if {[regexp -line {^.*([Ee]rror|failed).*$} $output line]} {
        error "ngspice: $line in $deck"
    }
    return $output
}

proc header {corner} {
    global corners models
    lassign [dict get $corners $corner] mos res cap temp
    return ".lib $models/models/cornerMOSlv.lib $mos\n.lib $models/models/cornerRES.lib $res\n.lib $models/models/cornerCAP.lib $cap\n.temp $temp\n"
}

# The transformer's own parameters, evaluated in file order
set params {}
foreach line [split [slurp [file join $root spice transformer.spice]] \n] {
    if {![regexp {^\.param\s+(.*)$} $line -> assignments]} {
        continue
    }
    foreach {- name value} [regexp -all -inline {(\w+)=(\{[^\}]*\}|\S+)} $assignments] {
        set value [string trim $value "{}"]
        dict set params $name [expr double([regsub -all {\m([a-z_]\w*)\M(?!\()} $value {[dict get $params \1]}])]
    }
}
foreach name {csub_s cw cself_s ls lp kc} {
    if {![dict exists $params $name]} {
        error "transformer.spice has no parameter $name"
    }
}

# Coil shares as differential capacitance across the secondary: the two
# substrate halves in series, the interwinding halves as if their far ends
# were at ground, and the self-capacitance as it stands
set coil_sub [expr {[dict get $params csub_s] / 4 * 1e15}]
set coil_inter [expr {[dict get $params cw] / 4 * 1e15}]
set coil_self [expr {[dict get $params cself_s] * 1e15}]

# Wiring on the secondary from the extracted core
set extracted [file join $root build extracted harvester_core.spice]
set wiring_p 0.0
set wiring_n 0.0
set wiring_pn 0.0
foreach line [split [slurp $extracted] \n] {
    if {![regexp {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> a b value]} {
        continue
    }
    set value [expr {[string map {f e-15 p e-12 a e-18} [string trimright $value F]] * 1e15}]
    set pair [lsort [list $a $b]]
    if {$pair eq {SECN SECP}} {
        set wiring_pn [expr {$wiring_pn + $value}]
    } elseif {"SECP" in $pair} {
        set wiring_p [expr {$wiring_p + $value}]
    } elseif {"SECN" in $pair} {
        set wiring_n [expr {$wiring_n + $value}]
    }
}
set wiring [expr {$wiring_pn + $wiring_p * $wiring_n / ($wiring_p + $wiring_n)}]

# Front-end lines that sit between the source and the transformer
set front {}
foreach line [split [slurp [file join $root spice front_end.spice]] \n] {
    if {[regexp {^XCSER\s} $line]} {
        lappend front [regsub {\s*;.*$} [string map {RFIN rfin PRI pri} $line] {}]
    }
}
if {[llength $front] != 1} {
    error "no Cser line found in front_end.spice"
}

# Capacitance the network asks of the load side for a conjugate match, with
# the source's 50 ohm and the coil's own capacitances inside the network
proc need {corner scale} {
    global root front f0 pi
    set text "network need\n[header $corner]"
    append text ".include $root/spice/transformer.spice\n"
    append text "RSRC rfin 0 50\n[lindex $front 0]\n"
    append text "XX pri 0 secp secn transformer lp_scale=$scale ls_scale=$scale\n"
    append text "IAC secn secp dc 0 ac 1\nRDCP secp 0 1e9\nRDCN secn 0 1e9\n.control\nac lin 1 $f0 $f0\n"
    append text "let y = 1 / (v(secp) - v(secn))\nlet c = -imag(y) / (2 * $pi * $f0) * 1e15\necho \"need = \$&c\"\n.endc\n.end\n"
    if {![regexp {need = ([-0-9.eE+]+)} [spice need_${corner}_$scale $text] -> value]} {
        error "no need figure at $corner, scale $scale"
    }
    return $value
}

# Differential capacitance of the bank at every code
proc bank {corner} {
    global root corners f0 pi
    set vdd [lindex [dict get $corners $corner] 4]
    set text "bank\n[header $corner]"
    append text ".include $root/spice/tuning_bank.spice\nVDD vstore 0 $vdd\n.param code=0\n"
    for {set bit 0} {$bit < 4} {incr bit} {
        append text "VC$bit code$bit 0 \{$vdd * (floor(code / [expr {1 << $bit}]) % 2)\}\n"
    }
    append text "XB secp secn code0 code1 code2 code3 vstore 0 tuning_bank\n"
    append text "VCM cm 0 0.3\nIAC secn secp dc 0 ac 1\nRCP secp cm 1e9\nRCN secn cm 1e9\n.control\n"
    for {set code 0} {$code < 16} {incr code} {
        append text "alterparam code=$code\nreset\nac lin 1 $f0 $f0\n"
        append text "let y = 1 / (v(secp) - v(secn))\nlet c = imag(y) / (2 * $pi * $f0) * 1e15\n"
        append text "let q = imag(y) / real(y)\necho \"code $code = \$&c \$&q\"\ndestroy all\n"
    }
    append text ".endc\n.end\n"
    set output [spice bank_$corner $text]
    set values {}
    for {set code 0} {$code < 16} {incr code} {
        if {![regexp "code $code = (\\S+) (\\S+)" $output -> c q]} {
            error "no bank figure for code $code at $corner"
        }
        lappend values [list $c $q]
    }
    return $values
}

# Swept best code of the sign-off run
proc swept {corner} {
    global run
    set log [file join $run spec harvest $corner command.log]
    if {![regexp -line {^best_code = (\d+)} [slurp $log] -> code]} {
        error "no best code in $log"
    }
    return $code
}

set lines {}
lappend lines "# Tank budget of the secondary" ""
lappend lines "Generated by \`doc/tank_budget.tcl\` from \`spice/transformer.spice\`, \`spice/front_end.spice\`, \`spice/tuning_bank.spice\`, the extracted core (\`signoff extract signoff/harvester_core.toml harvester_core\`) and the swept best codes of the harvest bench in the sign-off run of `.ci/run` (the one in README.md). Every capacitance is differential, across SECP and SECN, at 5.8 GHz."
lappend lines ""
lappend lines "The coil's own shares come from its stated geometry (\`spice/transformer.spice\`): substrate [format %.1f $coil_sub] fF (the two terminal halves in series), interwinding [format %.1f $coil_inter] fF (each half taken to a grounded far end, an upper bound) and self-capacitance [format %.1f $coil_self] fF. They sit inside the network, so the need below is what is left for the load side. The extracted wiring of the core adds [format %.1f $wiring] fF ([format %.1f $wiring_p] fF on SECP and [format %.1f $wiring_n] fF on SECN to other nets, [format %.1f $wiring_pn] fF between them)."
lappend lines ""
lappend lines "The need is the capacitance the load side must show for a conjugate match of the 50 ohm source through Cser and the transformer, from an AC run of that network. The rectifier's large-signal input capacitance at 0 dBm is not a small-signal quantity, so it is taken as what is left at the swept best code: need less wiring less the bank at that code. The codes at LP and LS +-8% then assume the same rectifier share."
lappend lines ""
lappend lines "| Corner | LP, LS | Need (fF) | Wiring (fF) | Rectifier (fF) | Bank code 0 to 15 (fF) | Bank needed (fF) | Code | Swept best code |"
lappend lines "|---|---|---|---|---|---|---|---|---|"
foreach corner [dict keys $corners] {
    set bank [bank $corner]
    set best [swept $corner]
    set nominal [need $corner 1]
    set rectifier [expr {$nominal - $wiring - [lindex $bank $best 0]}]
    foreach scale {0.92 1 1.08} {
        set value [expr {$scale == 1 ? $nominal : [need $corner $scale]}]
        set wanted [expr {$value - $wiring - $rectifier}]
        set low [lindex $bank 0 0]
        set high [lindex $bank 15 0]
        set code [expr {($wanted - $low) / (($high - $low) / 15.0)}]
        lappend lines [format "| %s | %+.0f%% | %.1f | %.1f | %.1f | %.1f to %.1f | %.1f | %.1f | %s |" \
            $corner [expr {($scale - 1) * 100}] $value $wiring $rectifier $low $high $wanted $code \
            [expr {$scale == 1 ? $best : "-"}]]
    }
}
lappend lines ""
lappend lines "Bank Q at code 15 (all on) and code 0: " 
set qualities {}
foreach corner [dict keys $corners] {
    set bank [bank $corner]
    lappend qualities [format "%s %.0f and %.0f" $corner [lindex $bank 15 1] [lindex $bank 0 1]]
}
lset lines end "[lindex $lines end][join $qualities {, }]."

set handle [open [file join $root doc tank_budget.md] w]
puts $handle [join $lines \n]
close $handle
puts "wrote doc/tank_budget.md"
