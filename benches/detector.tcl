# Detector threshold: trim search at 25 C, then ramps at the corner's temperature
set dir $env(SIGNOFF_DIR)
set header $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
set vdd $env(SIGNOFF_VDD)
set temp $env(SIGNOFF_TEMP)
set target 0.9

# Ramps at 1 mV/us are quasi-static here: the coupling of VSTORE into VREF moves the threshold
# by about 1.4 mV per mV/us of ramp rate, and a faster ramp inflates the hysteresis.
set rate 1e3
set vlow 0.65
set vhigh 1.15

proc fail {message} {
    puts stderr "detector bench: $message"
    exit 1
}

# Deck around both blocks, VSTORE from a source through 1 kohm onto the 1 nF store
# The sensor behind the switch is 1 Mohm and 1 pF. With no capacitance on VLOAD, or with steps
# of 1 us across the READY edge, ngspice stopped at the switch's turn-on ("timestep too small").
proc deck {name code temp stimulus stop measures} {
    global dir header netlist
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
proc run {path names} {
    set log [file rootname $path].log
    if {[catch {exec ngspice -b $path > $log 2>@1} message]} {
        fail "ngspice failed on $path: $message"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {[regexp -nocase {error|failed|timestep too small} $text]} {
        fail "ngspice reported an error in $log"
    }
    set figures [dict create]
    if {![regexp {Doing analysis at TEMP = ([-+0-9.eE]+)} $text -> used]} {
        fail "no analysis temperature in $log"
    }
    dict set figures temp_used $used
    foreach name $names {
        if {[dict exists $figures $name]} {
            continue
        }
        if {![regexp -line "^$name\\s*=\\s*(\[-+0-9.eE\]+)" $text -> value]} {
            fail "$name not measured in $log"
        }
        dict set figures $name $value
    }
    return $figures
}

proc ramp_time {from to} {
    global rate
    return [expr {abs($to - $from) / $rate}]
}

# Rising threshold of one code at 25 C
proc vth_rise {code} {
    global vlow vhigh
    set rise [ramp_time $vlow $vhigh]
    set stop [expr {20e-6 + $rise}]
    set stimulus "PWL(0 $vlow 20u $vlow [expr {20e-6 + $rise}] $vhigh)"
    set path [deck trim_$code $code 25 $stimulus $stop [list \
        "meas tran vth_rise find v(vstore) when half=0 rise=1" \
        "meas tran biasok_start find v(biasok) at=19u"]]
    set figures [run $path {temp_used vth_rise biasok_start}]
    if {abs([dict get $figures temp_used] - 25) > 0.01} {
        fail "trim run took [dict get $figures temp_used] C, not 25 C"
    }
    if {[dict get $figures biasok_start] < 0.5 * $vlow} {
        fail "BIASOK low before the trim ramp at code $code"
    }
    return [dict get $figures vth_rise]
}

# Trim search: successive approximation, then the nearer of the two neighbours
set measured [dict create]
set code 0
for {set bit 4} {$bit >= 0} {incr bit -1} {
    set trial [expr {$code | (1 << $bit)}]
    set value [vth_rise $trial]
    dict set measured $trial $value
    if {$value <= $target} {
        set code $trial
    }
}
set untrimmed [dict get $measured 16]
if {![dict exists $measured $code]} {
    dict set measured $code [vth_rise $code]
}
if {$code < 31} {
    set upper [expr {$code + 1}]
    if {![dict exists $measured $upper]} {
        dict set measured $upper [vth_rise $upper]
    }
    if {abs([dict get $measured $upper] - $target) < abs([dict get $measured $code] - $target)} {
        set code $upper
    }
}

# Up and down at the corner's temperature
set rise [ramp_time $vlow $vhigh]
set stimulus "PWL(0 $vlow 20u $vlow [expr {20e-6 + $rise}] $vhigh [expr {40e-6 + $rise}] $vhigh [expr {40e-6 + 2 * $rise}] $vlow)"
set path [deck ramp $code "" $stimulus [expr {40e-6 + 2 * $rise}] [list \
    "meas tran vth_rise find v(vstore) when half=0 rise=1" \
    "meas tran vth_fall find v(vstore) when half=0 fall=1"]]
set ramp [run $path {temp_used vth_rise vth_fall}]
if {abs([dict get $ramp temp_used] - $temp) > 0.01} {
    fail "ramp run took [dict get $ramp temp_used] C, not the corner's $temp C"
}

# Cold start at 0.2 V/us from 0 V to the top of the range, since ss_cold's 0.8 V never releases
set top 1.3
set rise [expr {$top / 0.2e6}]
set stimulus "PWL(0 0 $rise $top)"
# Release delay: READY's rise less the moment VSTORE passes the rising threshold of the slow
# ramps above, both times taken on the cold start. The slow-ramp threshold is the one the trim
# sets, so the delay holds the comparator's own delay and any lag of VREF, BIASOK or the tap.
set threshold [dict get $ramp vth_rise]
set path [deck coldstart $code "" $stimulus [expr {$rise + 20e-6}] [list \
    "meas tran release_v find v(vstore) when half=0 rise=1" \
    "meas tran biasok_v find v(vstore) when biasok_half=0 rise=1" \
    "meas tran release_t when half=0 rise=1" \
    "meas tran threshold_t when v(vstore)=$threshold rise=1"]]
set start [run $path {release_v biasok_v release_t threshold_t}]
set delay [expr {1e6 * ([dict get $start release_t] - [dict get $start threshold_t])}]

puts "trim_code = $code"
puts "vth_rise_untrimmed_v = $untrimmed"
puts "vth_rise_v = [dict get $ramp vth_rise]"
puts "vth_fall_v = [dict get $ramp vth_fall]"
puts "hysteresis_mv = [expr {1000 * ([dict get $ramp vth_rise] - [dict get $ramp vth_fall])}]"
puts "release_v = [dict get $start release_v]"
puts "biasok_v = [dict get $start biasok_v]"
puts "release_delay_us = $delay"
