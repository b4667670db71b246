# Cold start at 0 dBm: front end, shunt, reference and detector from VSTORE at 0 V

source [file join [file dirname [info script]] .. benches harvester.tcl]
source [file join [file dirname [info script]] edges.tcl]

set corner $env(SIGNOFF_CORNER)
set dbm 0

# Run length a corner. The run is not stopped on READY: a paused transient
# drops its interpolated vectors in ngspice, so the length is fixed ahead.
set stop_us [dict create tt 14 ss_cold 30 ff_hot 14]
if {[dict exists $stop_us $corner]} {
    set stop [expr {[dict get $stop_us $corner] * 1e-6}]
} else {
    set stop 20e-6
}

# Deck
set text [harvester::head "Boxtide cold start at $dbm dBm from 0 V"]
append text ".option interp\n"
append text [harvester::rf_source $dbm]
append text "XFE rfin 0 code0 code1 code2 code3 vstore 0 front_end\n"
append text [harvester::code_straps]
append text "CSTORE vstore 0 1n\n"
append text "XSH vstore 0 shunt\n"
append text "XREF vstore 0 ibias vref biasok reference\n"
append text "XDET vstore 0 ibias vref biasok trim0 trim1 trim2 trim3 trim4 vload ready detector\n"

# Trim at its middle code 16
for {set bit 0} {$bit < 4} {incr bit} {
    append text "RTRIM$bit trim$bit 0 1\n"
}
append text "RTRIM4 trim4 vstore 1\n"

# Sensor behind the switch
append text "RLOAD vload 0 1Meg\nCLOAD vload 0 1p\n"

# Every node starts at 0 V, and the output is interpolated onto 1 ns
append text ".tran 1n $stop 0 5p uic\n"
append text ".control\nsave v(vstore) v(biasok) v(ready) v(vload)\nrun\n"
append text "rusage time\n"
append text "set wr_singlescale\nset wr_vecnames\n"
append text "wrdata [file join $harvester::dir coldstart.dat] v(vstore) v(biasok) v(ready) v(vload)\n"
append text ".endc\n.end\n"

set log [harvester::run coldstart $text]
if {![regexp {Total analysis time \(seconds\) = ([0-9.eE+-]+)} $log -> cpu]} {
    harvester::fail "no analysis time in the cold-start log"
}
set table [harvester::table coldstart]
set t [harvester::column $table time]
set vstore [harvester::column $table v(vstore)]
set biasok [harvester::column $table v(biasok)]
set ready [harvester::column $table v(ready)]
set vload [harvester::column $table v(vload)]

# Figures
lassign [edges::peak $t $vstore] peak_t peak_v
puts "stop_us = [expr {$stop * 1e6}]"
puts "cpu_s = $cpu"
puts "vstore_peak_v = $peak_v"
puts "vstore_peak_us = [expr {$peak_t * 1e6}]"
puts "vstore_end_v = [lindex $vstore end]"
puts "vstore_end_slope_mv_per_us = [expr {[edges::slope $t $vstore 0.5e-6] * 1e-3}]"
puts "vload_end_v = [lindex $vload end]"

# BIASOK and READY each count from their last rise above half of VSTORE, and
# must still be high at the end of the run
set missing {}
foreach {name signal} [list biasok $biasok ready $ready] {
    set rise [edges::last_rise $t $signal $vstore]
    if {$rise eq ""} {
        lappend missing [string toupper $name]
        continue
    }
    puts "${name}_us = [expr {$rise * 1e6}]"
    puts "${name}_vstore_v = [edges::at $t $vstore $rise]"
}
if {[llength $missing] > 0} {
    harvester::fail "[join $missing { and }] not high at the end of the [expr {$stop * 1e6}] us run"
}
