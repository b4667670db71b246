# Detector trim at 25 C, shared by the detector bench and the model bench,
# which builds the model's detector at the code that this search picks

namespace eval trim {
    variable dir $::env(SIGNOFF_DIR)
    variable header $::env(SIGNOFF_HEADER)
    variable netlist $::env(SIGNOFF_NETLIST)
    variable target 0.9

    # Ramps at 1 mV/us. They are not quasi-static: the comparator's delay on the ramp reads the
    # rising threshold high and the falling one low, so the hysteresis read here is larger than
    # the static one.
    variable rate 1e3
    variable vlow 0.65
    variable vhigh 1.15
    variable vtop 1.3
}

proc trim::fail {message} {
    puts stderr "detector trim: $message"
    exit 1
}

# Deck around both blocks, VSTORE from a source through 1 kohm onto the 1 nF store
# The sensor behind the switch is 1 Mohm and 1 pF. With no capacitance on VLOAD, or with steps
# of 1 us across the READY edge, ngspice stopped at the switch's turn-on ("timestep too small").
proc trim::deck {name code temp stimulus stop measures} {
    variable dir
    variable header
    variable netlist
    set lines [list "detector bench $name" ".include $header" ".include $netlist"]

    if {$temp ne ""} {
        lappend lines ".temp $temp"
    }
    lappend lines "VS src 0 $stimulus" "RS src vstore 1k" "CSTORE vstore 0 1n" \
        "XREF vstore 0 ibias vref biasok reference" \
        "XDET vstore 0 ibias vref biasok trim0 trim1 trim2 trim3 trim4 vload ready detector" \
        "RLOAD vload 0 1Meg" "CLOAD vload 0 1p"
    for {set bit 0} {$bit < 5} {incr bit} {
        # static straps
        if {($code >> $bit) & 1} {
            lappend lines "VT$bit trim$bit vstore 0"
        } else {
            lappend lines "VT$bit trim$bit 0 0"
        }
    }
    lappend lines ".control" "set num_threads=1" "save v(vstore) v(ready) v(biasok)" \
        "tran 0.1u $stop 0 0.2u" \
        "let half = v(ready) - v(vstore) / 2" "let biasok_half = v(biasok) - v(vstore) / 2"
    foreach line $measures {
        lappend lines $line
    }
    lappend lines ".endc" ".end"
    set path [file join $dir $name.sp]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}

# Run one deck and return its figures
proc trim::run {path names} {
    set log [file rootname $path].log
    if {[catch {exec ngspice -b $path > $log 2>@1} message]} {
        trim::fail "ngspice failed on $path: $message"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {[regexp -nocase {error|failed|timestep too small} $text]} {
        trim::fail "ngspice reported an error in $log"
    }
    set figures [dict create]
    if {![regexp {Doing analysis at TEMP = ([-+0-9.eE]+)} $text -> used]} {
        trim::fail "no analysis temperature in $log"
    }
    dict set figures temp_used $used
    foreach name $names {
        if {[dict exists $figures $name]} {
            continue
        }
        if {![regexp -line "^$name\\s*=\\s*(\[-+0-9.eE\]+)" $text -> value]} {
            trim::fail "$name not measured in $log"
        }
        dict set figures $name $value
    }
    return $figures
}

proc trim::ramp_time {from to} {
    variable rate
    return [expr {abs($to - $from) / $rate}]
}

# Rising threshold of one code at 25 C. The ramp starts from 0 V, as a power-up
# does: with mismatch at ss the reference can need 0.72 V before BIASOK rises,
# and an operating point at the ramp's foot can settle in the reference's
# unstarted state. BIASOK must then rise at least 50 mV of ramp (50 us)
# before READY, so that VREF has settled when the threshold is read. The ramp
# runs to the top of the node's range, since an untrimmed threshold with
# mismatch at ss can pass 1.15 V.
proc trim::vth_rise {code} {
    variable vtop
    variable rate
    set stop [ramp_time 0 $vtop]
    set stimulus "PWL(0 0 $stop $vtop)"
    set foot [ramp_time 0 0.3]
    set path [deck trim_$code $code 25 $stimulus $stop [list \
        "meas tran vth_rise find v(vstore) when half=0 rise=1 td=$foot" \
        "meas tran biasok_rise find v(vstore) when biasok_half=0 rise=last" \
        "meas tran biasok_at_ready find biasok_half when half=0 rise=1 td=$foot"]]
    set figures [run $path {temp_used vth_rise biasok_rise biasok_at_ready}]
    if {abs([dict get $figures temp_used] - 25) > 0.01} {
        trim::fail "trim run took [dict get $figures temp_used] C, not 25 C"
    }
    if {[dict get $figures biasok_at_ready] <= 0 ||
            [dict get $figures biasok_rise] > [dict get $figures vth_rise] - 0.05} {
        trim::fail "BIASOK rose at [dict get $figures biasok_rise] V, less than 50 mV below READY at code $code"
    }
    return [dict get $figures vth_rise]
}

# Trim search at 25 C: successive approximation, then the nearer of the two
# neighbours. Returns the code and the untrimmed rising threshold (code 16).
proc trim::search {} {
    variable target
    set measured [dict create]
    set code 0
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        set trial [expr {$code | (1 << $bit)}]
        set value [trim::vth_rise $trial]
        dict set measured $trial $value
        if {$value <= $target} {
            set code $trial
        }
    }
    set untrimmed [dict get $measured 16]
    if {![dict exists $measured $code]} {
        dict set measured $code [trim::vth_rise $code]
    }
    if {$code < 31} {
        set upper [expr {$code + 1}]
        if {![dict exists $measured $upper]} {
            dict set measured $upper [trim::vth_rise $upper]
        }
        if {abs([dict get $measured $upper] - $target) < abs([dict get $measured $code] - $target)} {
            set code $upper
        }
    }
    return [list $code $untrimmed]
}
