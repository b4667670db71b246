# Detector threshold: trim search at 25 C, then ramps at the corner's temperature

source [file join [file dirname [info script]] detector_trim.tcl]

set temp $env(SIGNOFF_TEMP)

proc fail {message} {
    puts stderr "detector bench: $message"
    exit 1
}

lassign [trim::search] code untrimmed

# Up and down at the corner's temperature
set rise [trim::ramp_time $trim::vlow $trim::vhigh]
set stimulus "PWL(0 $trim::vlow 20u $trim::vlow [expr {20e-6 + $rise}] $trim::vhigh [expr {40e-6 + $rise}] $trim::vhigh [expr {40e-6 + 2 * $rise}] $trim::vlow)"
set path [trim::deck ramp $code "" $stimulus [expr {40e-6 + 2 * $rise}] [list \
    "meas tran vth_rise find v(vstore) when half=0 rise=1" \
    "meas tran vth_fall find v(vstore) when half=0 fall=1"]]
set ramp [trim::run $path {temp_used vth_rise vth_fall}]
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
set path [trim::deck coldstart $code "" $stimulus [expr {$rise + 20e-6}] [list \
    "meas tran release_v find v(vstore) when half=0 rise=1" \
    "meas tran biasok_v find v(vstore) when biasok_half=0 rise=1" \
    "meas tran release_t when half=0 rise=1" \
    "meas tran threshold_t when v(vstore)=$threshold rise=1"]]
set start [trim::run $path {release_v biasok_v release_t threshold_t}]
set delay [expr {1e6 * ([dict get $start release_t] - [dict get $start threshold_t])}]

puts "trim_code = $code"
puts "vth_rise_untrimmed_v = $untrimmed"
puts "vth_rise_v = [dict get $ramp vth_rise]"
puts "vth_fall_v = [dict get $ramp vth_fall]"
puts "hysteresis_mv = [expr {1000 * ([dict get $ramp vth_rise] - [dict get $ramp vth_fall])}]"
puts "release_v = [dict get $start release_v]"
puts "biasok_v = [dict get $start biasok_v]"
puts "release_delay_us = $delay"
