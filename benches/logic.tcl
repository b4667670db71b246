# Calibration logic on the kit's standard cells, for its idle supply current

namespace eval logic {
    variable stdcells $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
    variable inputs {CLK BIASOK READY ROSE CODE_IN0 CODE_IN1 CODE_IN2 CODE_IN3 CODE_LOAD}
    variable outputs {CODE0 CODE1 CODE2 CODE3 SAMPLE SWAP CMP_CLK DONE}
}

# Map the RTL onto the kit cells with Yosys and return the gate-level Verilog.
# The typical Liberty only picks the cells; the current comes from their
# transistors at the corner.
proc logic::map {root dir} {
    variable stdcells
    set liberty $stdcells/lib/sg13g2_stdcell_typ_1p20V_25C.lib
    set verilog [file join $dir logic_mapped.v]
    set script [file join $dir logic_map.ys]
    set handle [open $script w]
    puts $handle "read_liberty -lib $liberty"
    puts $handle "read_slang $root/rtl/calibration.sv"
    puts $handle "synth -top calibration -flatten"
    puts $handle "dfflibmap -liberty $liberty"
    puts $handle "abc -liberty $liberty"
    puts $handle "opt_clean"
    puts $handle "write_verilog -noattr -noexpr $verilog"
    close $handle
    if {[catch {exec yosys -q -s $script -l [file join $dir logic_map.log] 2>@1} message]} {
        error "yosys could not map the calibration logic: $message"
    }
    return $verilog
}

# Port order of every cell in the kit's SPICE netlist
proc logic::cell_ports {} {
    variable stdcells
    set handle [open $stdcells/spice/sg13g2_stdcell.spice]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text " " text
    set ports {}
    foreach {- cell pins} [regexp -all -inline -line {^\.subckt\s+(\S+)\s+(.*)$} $text] {
        dict set ports $cell [regexp -all -inline {\S+} $pins]
    }
    return $ports
}

# SPICE node for a Verilog net: a bus bit count[3] becomes count_3, and the
# constants go to the rails
proc logic::node {net aliases} {
    set net [string trim $net]
    while {[dict exists $aliases $net]} {
        set net [dict get $aliases $net]
    }
    switch -regexp -- $net {
        {^1'[bh]0$} {return 0}
        {^1'[bh]1$} {return vdd}
    }
    if {![regexp {^\\?([A-Za-z_][\w$.]*)(?:\[(\d+)\])?$} $net - name bit]} {
        error "net \"$net\" is not a single bit"
    }
    set node [string map {. _ $ _} $name]
    if {$bit ne ""} {
        append node _$bit
    }
    return $node
}

# Subcircuit NAME from a flat gate-level Verilog netlist. Its ports are the
# logic pins in the order of logic::inputs and logic::outputs, then VDD and
# VSS. Anything but kit cells and single-bit assigns is an error, so a cell
# that Yosys left unmapped stops the bench.
proc logic::spice {verilog name} {
    variable inputs
    variable outputs
    set handle [open $verilog]
    set text [read $handle]
    close $handle
    regsub -all {/\*.*?\*/} $text "" text
    regsub -all {//[^\n]*} $text "" text
    if {![regexp {\mmodule\s+\w+\s*\([^)]*\)\s*;(.*)\mendmodule} $text - body]} {
        error "$verilog holds no module"
    }

    # Statements
    set aliases {}
    set instances {}
    foreach statement [split $body ";"] {
        set statement [string trim $statement]
        if {$statement eq "" || [regexp {^(input|output|wire)\M} $statement]} {
            continue
        }
        if {[regexp {^assign\s+(\S+)\s*=\s*(\S+)$} $statement - left right]} {
            dict set aliases $left $right
        } elseif {[regexp {^(sg13g2_\w+)\s+(\S+)\s*\((.*)\)$} $statement - cell instance pins]} {
            lappend instances $cell $instance $pins
        } else {
            error "unexpected statement in $verilog: \"[string range $statement 0 80]\""
        }
    }
    if {[llength $instances] == 0} {
        error "$verilog holds no kit cells"
    }

    # Buses of the module's own ports become numbered pins
    set pins {}
    foreach pin [concat $inputs $outputs] {
        if {[regexp {^(CODE_IN|CODE)(\d)$} $pin - bus bit]} {
            lappend pins [node "$bus\[$bit\]" $aliases]
        } else {
            lappend pins [node $pin $aliases]
        }
    }
    set out ".subckt $name [join [concat $inputs $outputs] { }] VDD VSS\n"

    # Port nets named as in the subcircuit header
    set renames [dict create vdd VDD 0 VSS]
    foreach pin [concat $inputs $outputs] node $pins {
        if {[dict exists $renames $node]} {
            error "pin $pin is tied to a rail or another pin"
        }
        dict set renames $node $pin
    }

    set ports [cell_ports]
    set count 0
    set drivers {}
    set loads {}
    foreach {cell instance connections} $instances {
        if {![dict exists $ports $cell]} {
            error "no SPICE netlist for $cell"
        }
        set nets {}
        foreach {- pin net} [regexp -all -inline {\.(\w+)\s*\(([^()]*)\)} $connections] {
            set net [node $net $aliases]
            if {[dict exists $renames $net]} {
                set net [dict get $renames $net]
            }
            dict set nets $pin $net
        }
        dict for {pin net} $nets {
            if {$pin in {X Y Z Q Q_N GCLK L_HI L_LO}} {
                dict lappend drivers $net $instance
            } else {
                dict set loads $net 1
            }
        }
        dict set nets VDD VDD
        dict set nets VSS VSS
        set line "X[incr count]"
        foreach port [dict get $ports $cell] {
            if {![dict exists $nets $port]} {
                error "pin $port of $instance ($cell) is not connected"
            }
            append line " [dict get $nets $port]"
        }
        if {[dict size $nets] != [llength [dict get $ports $cell]]} {
            error "$instance ($cell) connects a pin that the cell does not have"
        }
        append out "$line $cell\n"
    }
    append out ".ends $name\n"

    # A floating input would draw crowbar current and read as leakage
    foreach net [concat [dict keys $loads] $outputs] {
        if {$net in $inputs || $net in {VDD VSS}} {
            continue
        }
        if {![dict exists $drivers $net]} {
            error "net $net has no driver"
        }
    }
    dict for {net cells} $drivers {
        if {[llength $cells] > 1 || $net in $inputs || $net in {VDD VSS}} {
            error "net $net has a second driver"
        }
    }
    return [list $out $count]
}

# Idle deck: supply at VOLTS, BIASOK released at 10 ns, CODE loaded on the CLK
# pulse at 20 ns, CODE_LOAD low from 50 ns, then CLK held low with READY high.
# The run is long, so that the inner nodes of the stacks settle before the
# supply current is averaged. Steps of up to 200 ns gave the same mean as
# 50 ns (25.16 nA at tt) in three quarters of the time.
proc logic::idle_deck {header cells code volts stop} {
    set text "Calibration logic idle at $volts V\n"
    append text ".include $header\n"
    append text ".include $cells\n"
    append text "VDD vdd 0 $volts\n"
    set levels [dict create CLK "pwl(0 0 20n 0 21n $volts 30n $volts 31n 0)" \
        BIASOK "pwl(0 0 10n 0 11n $volts)" READY "dc $volts" ROSE "dc 0" \
        CODE_LOAD "pwl(0 $volts 50n $volts 51n 0)"]
    for {set bit 0} {$bit < 4} {incr bit} {
        dict set levels CODE_IN$bit "dc [expr {($code >> $bit) & 1 ? $volts : 0}]"
    }
    variable inputs
    variable outputs
    foreach pin $inputs {
        append text "V$pin [string tolower $pin] 0 [dict get $levels $pin]\n"
    }
    # Output buffers' inputs
    foreach pin $outputs {
        append text "C$pin [string tolower $pin] 0 5f\n"
    }
    append text "XLOGIC [string tolower [join [concat $inputs $outputs] { }]] vdd 0 calibration_cells\n"
    append text ".tran 1n $stop 0 [expr {$stop / 50}]\n"
    return $text
}

# Mean supply current of the mapped logic, idle after loading CODE, at the
# corner's process and temperature with its supply at VOLTS. The average runs
# over the second half of a 10 us transient, whose halves must agree within
# 0.5 nA (0.0005 mV/us on the 1 nF).
proc logic::idle_current_a {root dir code volts} {
    variable outputs
    set stop 10e-6
    set cells [file join $dir logic_cells.spice]
    if {[catch {spice [map $root $dir] calibration_cells} result]} {
        harvester::fail $result
    }
    lassign $result text count
    set handle [open $cells w]
    puts $handle $text
    close $handle
    puts "logic_cells = $count"

    set deck [idle_deck $::env(SIGNOFF_HEADER) $cells $code $volts $stop]
    append deck ".control\nset wr_singlescale\nset wr_vecnames\nrun\n"
    append deck "wrdata [file join $dir logic_idle.dat] i(vdd) [string tolower [lmap pin $outputs {format v(%s) $pin}]]\n"
    append deck ".endc\n.end\n"
    harvester::run logic_idle $deck
    set table [harvester::table logic_idle]

    # Outputs at the end: the loaded code, the search idle
    set expected [dict create CODE0 [expr {$code & 1}] CODE1 [expr {($code >> 1) & 1}] \
        CODE2 [expr {($code >> 2) & 1}] CODE3 [expr {($code >> 3) & 1}] SAMPLE 0 SWAP 0 CMP_CLK 0 DONE 0]
    foreach pin $outputs {
        set level [lindex [harvester::column $table [string tolower v($pin)]] end]
        if {($level > $volts / 2) != [dict get $expected $pin]} {
            harvester::fail "idle logic has $pin at $level V, expected [dict get $expected $pin]"
        }
    }

    set t [harvester::column $table time]
    set supply [lmap current [harvester::column $table i(vdd)] {expr {-$current}}]
    if {[catch {measure::settled_mean $t $supply [expr {$stop / 2}] $stop 0.5e-9} current]} {
        harvester::fail "idle logic supply current: $current"
    }
    return $current
}
