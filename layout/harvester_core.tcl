# Harvester core layout: tuning bank and rectifier from the kit's device generators

# Device sizes, as in spice/tuning_bank.spice and spice/rectifier.spice (um)
set size {
    stage_n   {w 3   l 0.13 ng 2}
    stage_p   {w 4.5 l 0.13 ng 3}
    switch    {w 7   l 0.13 ng 2}
    driver_n  {w 0.5 l 0.13 ng 1}
    driver_p  {w 1   l 0.13 ng 1}
    unit_cap  {w 2.9 l 2.9}
    mid_cap   {w 30  l 30}
    couple_cap {w 10 l 10}
    bias_res  {w 0.5 l 40}
}

set root [pwd]
set out [file join $root build layout]
file mkdir [file join $out cells]
cd [file join $out cells]

# Drawing helpers, all in um
proc snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    set xa [snap [expr {min($x1, $x2)}]]
    set xb [snap [expr {max($x1, $x2)}]]
    set ya [snap [expr {min($y1, $y2)}]]
    set yb [snap [expr {max($y1, $y2)}]]
    box $xa $ya $xb $yb
    paint $layer
}

# Horizontal or vertical wire of a given width between two points
proc wire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    if {$y1 == $y2} {
        rect $layer [expr {min($x1, $x2) - $half}] [expr {$y1 - $half}] [expr {max($x1, $x2) + $half}] [expr {$y1 + $half}]
    } else {
        rect $layer [expr {$x1 - $half}] [expr {min($y1, $y2) - $half}] [expr {$x1 + $half}] [expr {max($y1, $y2) + $half}]
    }
}

# Via between metal N and N+1, with enclosing pads. Magic's via box is the cut
# plus its border, so the pads grow it by the kit's end-of-line enclosure.
array set via_min {1 0.2 2 0.2 3 0.2 4 0.2 5 0.62 6 1.9}
array set via_grow {1 {0.05 0.05} 2 {0.05 0.05} 3 {0.05 0.05} 4 {0.05 0.05} 5 {0.05 0.35} 6 {0.05 0.05}}
proc via {level x y {width 0} {height 0}} {
    global via_min via_grow
    set width [expr {max($width, $via_min($level))}]
    set height [expr {max($height, $via_min($level))}]
    lassign $via_grow($level) low high
    set lower metal$level
    set upper metal[expr {$level + 1}]
    set x1 [expr {$x - $width / 2.0}]
    set x2 [expr {$x + $width / 2.0}]
    set y1 [expr {$y - $height / 2.0}]
    set y2 [expr {$y + $height / 2.0}]
    rect $lower [expr {$x1 - $low}] [expr {$y1 - $low}] [expr {$x2 + $low}] [expr {$y2 + $low}]
    rect $upper [expr {$x1 - $high}] [expr {$y1 - $high}] [expr {$x2 + $high}] [expr {$y2 + $high}]
    rect via$level $x1 $y1 $x2 $y2
}

# Via stack from metal FROM up to metal TO
proc stack {x y from to {width 0.4} {height 0.4}} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y $width $height
    }
}

# Generated cells and their shapes, read back from the saved .mag, one cell
# for each set of parameters
proc generate {device parameters} {
    global generated
    set key [list $device $parameters]
    if {[info exists generated($key)]} {
        return $generated($key)
    }
    set cell [magic::gencell_makecell sg13g2::$device {*}$parameters]
    load $cell
    save $cell
    set handle [open $cell.mag]
    set text [read $handle]
    close $handle
    set unit 0.01
    if {[regexp {magscale (\d+) (\d+)} $text - a b]} {
        set unit [expr {0.01 * $a / $b}]
    }
    set shapes {}
    set layer ""
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line - layer]} {
            continue
        }
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line - x1 y1 x2 y2]} {
            dict lappend shapes $layer [list [expr {$x1 * $unit}] [expr {$y1 * $unit}] [expr {$x2 * $unit}] [expr {$y2 * $unit}]]
        }
    }
    load harvester_core
    set generated($key) [list $cell $shapes]
    return $generated($key)
}

proc place {cell x y {mirror 1}} {
    box [snap $x] [snap $y] [snap $x] [snap $y]
    if {$mirror < 0} {
        getcell $cell h child 0 0
    } else {
        getcell $cell child 0 0
    }
}

proc layers {shapes layer} {
    if {[dict exists $shapes $layer]} {
        return [dict get $shapes $layer]
    }
    return {}
}

proc bounds {rects} {
    set xa 1e9; set ya 1e9; set xb -1e9; set yb -1e9
    foreach r $rects {
        lassign $r x1 y1 x2 y2
        set xa [expr {min($xa, $x1)}]; set ya [expr {min($ya, $y1)}]
        set xb [expr {max($xb, $x2)}]; set yb [expr {max($yb, $y2)}]
    }
    return [list $xa $ya $xb $yb]
}

# MOS device with guard ring, wired out to metal 3
# Returns a dict of its terminals in the top cell: gate point (metal 2) above
# or below the ring, drain and source bars (metal 3) and the ring's outer box.
# Even strips are drains, odd ones sources. Large devices use the generator's
# own source and drain straps. Small ones get pads of our own kept clear of
# the gate straps, which the generator draws too close on a narrow finger.
proc mos_cell {device spec} {
    set fingers [dict get $spec ng]
    set finger [expr {double([dict get $spec w]) / $fingers}]
    set parameters [list w $finger l [dict get $spec l] nf $fingers guard 1 conn_gates 1 topc 1 botc 1 viagate 100]
    if {$finger < 1.5} {
        lappend parameters viasrc 0 viadrn 0
    } else {
        lappend parameters viasrc 100 viadrn 100
    }
    return [generate $device $parameters]
}

proc mos {device spec x y mirror gate_side drain_reach source_reach} {
    set small [expr {double([dict get $spec w]) / [dict get $spec ng] < 1.5}]
    lassign [mos_cell $device $spec] cell shapes
    place $cell $x $y $mirror

    set strips {}
    foreach r [concat [layers $shapes ndiffc] [layers $shapes pdiffc]] {
        lassign $r x1 y1 x2 y2
        lappend strips [list [expr {($x1 + $x2) / 2.0}] $y1 $y2]
    }
    set strips [lsort -real -index 0 $strips]
    set ring [bounds [concat [layers $shapes psubdiffcont] [layers $shapes nsubdiffcont]]]
    lassign $ring rx1 ry1 rx2 ry2
    set gates [bounds [dict get $shapes polycont]]
    set X [list apply {{x0 m x} {expr {$x0 + $m * $x}}} $x $mirror]

    # Gate straps from the generator's gate bar at each end: the used end out
    # past the ring, the other only to the ring. The strap is exactly as wide
    # as the bar's middle, since a narrower one leaves a 5 nm notch.
    set pads {}
    foreach r [dict get $shapes metal2] {
        lassign $r x1 y1 x2 y2
        if {$y2 > [lindex $gates 1] - 0.1 && $y1 < [lindex $gates 1] + 0.2 || $y1 < [lindex $gates 3] + 0.1 && $y2 > [lindex $gates 3] - 0.2} {
            lappend pads $r
        }
    }
    set gx [expr {([lindex $gates 0] + [lindex $gates 2]) / 2.0}]
    foreach end {low high} {
        set gy [lindex $gates [expr {$end eq "low" ? 1 : 3}]]
        set bar [bounds [lmap r $pads {expr {abs(([lindex $r 1] + [lindex $r 3]) / 2.0 - $gy) < 0.3 ? $r : [continue]}}]]
        lassign $bar bx1 by1 bx2 by2
        set centre [expr {($by1 + $by2) / 2.0}]
        if {($end eq "high") == ($gate_side eq "up")} {
            set reach [expr {$end eq "high" ? $ry2 + 0.55 : $ry1 - 0.55}]
            set gout $reach
            rect metal2 [expr {[{*}$X $gx] - 0.155}] [expr {$y + $centre}] [expr {[{*}$X $gx] + 0.155}] [expr {$y + $reach}]
            rect metal2 [expr {[{*}$X $gx] - 0.2}] [expr {$y + $reach - 0.2}] [expr {[{*}$X $gx] + 0.2}] [expr {$y + $reach + 0.2}]
        } else {
            set reach [expr {$end eq "high" ? $ry2 : $ry1}]
            rect metal2 [expr {[{*}$X $gx] - 0.155}] [expr {$y + $centre}] [expr {[{*}$X $gx] + 0.155}] [expr {$y + $reach}]
        }
    }

    # Source and drain pads on metal 2, then metal 3 bars
    set drains {}
    set sources {}
    set index 0
    foreach strip $strips {
        lassign $strip sx sy1 sy2
        if {$small} {
            set outward [expr {$index % 2 == 0 ? -1 : 1}]
            set inner [expr {$sx - $outward * 0.15}]
            set outer [expr {$sx + $outward * 0.55}]
            rect metal2 [{*}$X $inner] [expr {$y - 0.11}] [{*}$X $outer] [expr {$y + 0.11}]
            rect metal1 [{*}$X [expr {$sx - 0.15}]] [expr {$y - 0.15}] [{*}$X [expr {$sx + 0.15}]] [expr {$y + 0.15}]
            rect via1 [{*}$X [expr {$sx - 0.1}]] [expr {$y - 0.1}] [{*}$X [expr {$sx + 0.1}]] [expr {$y + 0.1}]
            set px [{*}$X [expr {$sx + $outward * 0.3}]]
            rect via2 [expr {$px - 0.1}] [expr {$y - 0.1}] [expr {$px + 0.1}] [expr {$y + 0.1}]
            set bar [list $px $y]
        } else {
            # Generator straps span the contacts less 0.11 at each end
            set top [expr {$sy2 - 0.11}]
            set bottom [expr {$sy1 + 0.11}]
            if {$index % 2 == 0} {
                set vy [expr {$top - 0.15}]
            } else {
                set vy [expr {$bottom + 0.15}]
            }
            rect via2 [{*}$X [expr {$sx - 0.1}]] [expr {$y + $vy - 0.1}] [{*}$X [expr {$sx + 0.1}]] [expr {$y + $vy + 0.1}]
            set bar [list [{*}$X $sx] [expr {$y + $vy}]]
        }
        if {$index % 2 == 0} {
            lappend drains $bar
        } else {
            lappend sources $bar
        }
        incr index
    }

    # Bars run from the outermost pad to the reach on either side
    set result [dict create]
    foreach {name pads reach} [list drain $drains $drain_reach source $sources $source_reach] {
        set xs [lmap p $pads {lindex $p 0}]
        set by [lindex $pads 0 1]
        set xa [expr {min([tcl::mathfunc::min {*}$xs], $reach) - 0.15}]
        set xb [expr {max([tcl::mathfunc::max {*}$xs], $reach) + 0.15}]
        rect metal3 $xa [expr {$by - 0.15}] $xb [expr {$by + 0.15}]
        dict set result $name [list $reach $by]
    }
    dict set result gate [list [{*}$X $gx] [expr {$y + $gout}]]
    dict set result ring [list [{*}$X $rx1] [expr {$y + $ry1}] [{*}$X $rx2] [expr {$y + $ry2}]]
    dict set result side [{*}$X $rx1]
    dict set result other_side [{*}$X $rx2]
    return $result
}

# Tie a guard ring to its source bar: a metal 1 tab off the ring's side
# (SIDE is the ring contact's outer x) at the bar's height, out to a stack at X
proc ring_tie {side x y} {
    rect metal1 $side [expr {$y - 0.25}] $x [expr {$y + 0.25}]
    stack $x $y 1 3
}

# MIM capacitor: returns its centre, the bottom plate's box and the top contact's half width
proc mim {spec x y} {
    lassign [generate cap_cmim [list w [dict get $spec w] l [dict get $spec l]]] cell shapes
    place $cell $x $y
    lassign [bounds [dict get $shapes metal5]] x1 y1 x2 y2
    set top [bounds [dict get $shapes mimcapcontact]]
    return [list [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]] [lindex $top 2]]
}

# Start
cellname create harvester_core
load harvester_core

# Floorplan. The axis between SECP (left, side -1) and SECN (right, side +1)
# is x = 0, and every half below is drawn once for each side.
set device_x 3.2
set trunk_x 6.6
set trunk_width 3.0
set plate_x 8.0
set edge_x 21.0
proc half_height {spec} {
    return [expr {double([dict get $spec w]) / [dict get $spec ng] / 2.0 + 1.5}]
}

# VMID reservoir on the axis at the bottom, VSS rail above it
lassign [mim [dict get $size mid_cap] 0 0] mid_plate mid_top
set mid_height [lindex $mid_plate 3]
set vss_low [expr {$mid_height + 1.5}]
rect metal3 [expr {-$edge_x - 0.5}] $vss_low [expr {$edge_x + 0.5}] [expr {$vss_low + 3.0}]
foreach side {-1 1} {
    set tab_x [expr {$side * ([lindex $mid_plate 2] - 3.0)}]
    rect metal5 [expr {$tab_x - 0.6}] [expr {$mid_height - 1.0}] [expr {$tab_x + 0.6}] [expr {$vss_low + 2.5}]
    stack $tab_x [expr {$vss_low + 1.5}] 3 5 1.0 1.0
}

# One rectifier stage: an NMOS under a PMOS on each side, gates joined
# between them and cross-coupled to the other side's output on metal 4.
# Returns the top of the stage.
proc stage {base output_to output_levels ring_ties} {
    global size device_x
    set n_spec [dict get $size stage_n]
    set p_spec [dict get $size stage_p]
    set n_y [expr {$base + [half_height $n_spec]}]
    set p_y [expr {$n_y + [half_height $n_spec] + [half_height $p_spec] + 2.2}]
    set join_y [expr {($n_y + [half_height $n_spec] + $p_y - [half_height $p_spec]) / 2.0}]
    foreach side {-1 1} {
        set x [expr {$side * $device_x}]
        set inner [expr {$side * 1.0}]
        set outer [expr {$side * $output_to}]
        set n [mos sg13_lv_nmos $n_spec $x $n_y $side up $outer $inner]
        set p [mos sg13_lv_pmos $p_spec $x $p_y $side down $outer $inner]
        wire metal2 0.3 {*}[dict get $n gate] {*}[lreplace [dict get $p gate] 0 0 [lindex [dict get $n gate] 0]]
        foreach device [list $n $p] {
            lassign [dict get $device drain] dx dy
            stack $dx $dy {*}$output_levels
        }
        foreach device [list $n $p] tie $ring_ties {
            if {$tie} {
                ring_tie [dict get $device side] {*}[dict get $device source]
            }
        }
        dict set sources $side [list $n $p]

        # Cross-coupling: this side's gates from the other side's output
        set strap_y [expr {$join_y + $side * 0.7}]
        stack $x $strap_y 2 4
        set far [expr {-$side * $output_to}]
        stack $far $strap_y 4 [lindex $output_levels 1]
        wire metal4 0.4 $x $strap_y $far $strap_y
    }
    return [list [expr {$p_y + [half_height $p_spec]}] $sources]
}

# Source drops to a rail at RAIL_Y on metal 3, at x = +-1
proc drop {device rail_y} {
    lassign [dict get $device source] x y
    wire metal3 0.4 $x $y $x $rail_y
}

# Stage 1 between VSS and VMID, outputs on the trunks
set stage1_base [expr {$vss_low + 3.0 + 0.6}]
lassign [stage $stage1_base $trunk_x {3 7} {1 1}] stage1_top stage1
set spine_low $stage1_base
set vmid_low [expr {$stage1_top + 0.8}]
rect metal3 -5.0 $vmid_low 5.0 [expr {$vmid_low + 2.5}]
foreach side {-1 1} {
    lassign [dict get $stage1 $side] n p
    drop $n [expr {$vss_low + 1.5}]
    drop $p [expr {$vmid_low + 1.25}]
}
rect metal6 -1.1 [expr {$mid_top - 1.0}] 1.1 [expr {$vmid_low + 2.0}]
stack 0 [expr {$vmid_low + 1.25}] 3 6 0.62 0.62

# Stage 2 between VMID and VSTORE, outputs on the coupling capacitors' plates
set stage2_base [expr {$vmid_low + 2.5 + 0.6}]
lassign [stage $stage2_base $plate_x {3 5} {1 1}] stage2_top stage2
set vstore_low [expr {$stage2_top + 0.8}]
rect metal3 -11.0 $vstore_low 11.0 [expr {$vstore_low + 2.5}]
foreach side {-1 1} {
    lassign [dict get $stage2 $side] n p
    drop $n [expr {$vmid_low + 1.25}]
    drop $p [expr {$vstore_low + 1.25}]
}

# Isolated p-well under stage 2's NMOS, tied to VMID by their rings: nBuLay
# (Magic's dnwell) 1.24 um past the rings' Activ, inside an NWell ring at
# least 0.39 um from it. The ring is kept under 3 um wide and joins the PMOS
# wells on VSTORE through a narrow bridge on each side, because the process
# generates nBuLay under any wider NWell and NBL.b wants 1.5 um to it.
set iso_rings {}
foreach side {-1 1} {
    lassign [dict get $stage2 $side] n p
    lassign [dict get $n ring] x1 y1 x2 y2
    lappend iso_rings [list [expr {min($x1, $x2)}] $y1 [expr {max($x1, $x2)}] $y2]

    # The PMOS well's outer edge, 0.38 um past its ring's contacts
    lassign [dict get $p ring] x1 pmos_ring_low x2
    set pmos_well_edge($side) [expr {$side * (max($side * $x1, $side * $x2) + 0.38)}]
}
lassign [bounds $iso_rings] iso_x1 iso_y1 iso_x2 iso_y2
set buried 1.4
set well_gap 0.5
set well_out [expr {$buried + 0.4}]
rect dnwell [expr {$iso_x1 - $buried}] [expr {$iso_y1 - $buried}] [expr {$iso_x2 + $buried}] [expr {$iso_y2 + $buried}]
rect nwell [expr {$iso_x1 - $well_out}] [expr {$iso_y1 - $well_out}] [expr {$iso_x2 + $well_out}] [expr {$iso_y1 - $well_gap}]
rect nwell [expr {$iso_x1 - $well_out}] [expr {$iso_y2 + $well_gap}] [expr {$iso_x2 + $well_out}] [expr {$iso_y2 + $well_out}]
rect nwell [expr {$iso_x1 - $well_out}] [expr {$iso_y1 - $well_out}] [expr {$iso_x1 - $well_gap}] [expr {$iso_y2 + $well_out}]
rect nwell [expr {$iso_x2 + $well_gap}] [expr {$iso_y1 - $well_out}] [expr {$iso_x2 + $well_out}] [expr {$iso_y2 + $well_out}]
foreach side {-1 1} {
    rect nwell $pmos_well_edge($side) [expr {$iso_y2 + $well_out}] [expr {$pmos_well_edge($side) - $side * 0.8}] $pmos_ring_low
}

# Coupling capacitors beside stage 2, top plates onto the SECP and SECN spines
set couple_half [expr {[dict get $size couple_cap w] / 2.0 + 0.6}]
set couple_y [expr {($stage2_base + $stage2_top) / 2.0}]
foreach side {-1 1} {
    set cx [expr {$side * ($plate_x + 1.4 + $couple_half)}]
    lassign [mim [dict get $size couple_cap] $cx $couple_y] plate top_half
    rect metal5 [expr {$side * ($plate_x + 1.4)}] [lindex $plate 1] [expr {$side * ($plate_x - 0.4)}] [lindex $plate 3]
    rect metal6 [expr {$cx - $side * $top_half}] [expr {$couple_y - 1.1}] [expr {$side * $trunk_x}] [expr {$couple_y + 1.1}]
    via 6 [expr {$side * $trunk_x}] $couple_y
}

# VMID rail for the plate bias drivers, fed from the lower VMID rail up the
# axis on TopMetal1, over stage 2 and the VSTORE rail
set vmid_high [expr {$vstore_low + 2.5 + 0.6}]
rect metal3 -9.0 $vmid_high 9.0 [expr {$vmid_high + 1.5}]
rect metal6 -1.1 [expr {$vmid_low + 0.5}] 1.1 [expr {$vmid_high + 1.5}]
stack 0 [expr {$vmid_high + 0.75}] 3 6 0.62 0.62

# Plate bias drivers in a row on VMID, VSS rail above them. Each output
# rises on metal 4 to its bias line, and each gate on metal 4 to its code line.
set driver_pitch 4.6
set driver_p_y [expr {$vmid_high + 1.5 + 0.6 + [half_height [dict get $size driver_p]]}]
set driver_n_y [expr {$driver_p_y + [half_height [dict get $size driver_p]] + [half_height [dict get $size driver_n]] + 1.2}]
set vss_high [expr {$driver_n_y + [half_height [dict get $size driver_n]] + 0.8}]
rect metal3 [expr {-$edge_x - 0.5}] $vss_high [expr {$edge_x + 0.5}] [expr {$vss_high + 2.5}]
set bias_low [expr {$vss_high + 2.5 + 1.0}]
set fan_low [expr {$bias_low + 4 * 0.8 + 0.6}]
set bank_low [expr {$fan_low + 4 * 0.8 + 0.6}]
set code_x {-1.05 -0.35 0.35 1.05}
for {set bit 0} {$bit < 4} {incr bit} {
    set x [expr {($bit - 1.5) * $driver_pitch}]
    set p [mos sg13_lv_pmos [dict get $size driver_p] $x $driver_p_y 1 up [expr {$x - 1.6}] [expr {$x + 1.6}]]
    set n [mos sg13_lv_nmos [dict get $size driver_n] $x $driver_n_y 1 down [expr {$x - 1.6}] [expr {$x + 1.6}]]
    lassign [dict get $p gate] gx gy
    wire metal2 0.3 $gx $gy $gx [lindex [dict get $n gate] 1]
    ring_tie [dict get $p other_side] {*}[dict get $p source]
    ring_tie [dict get $n other_side] {*}[dict get $n source]
    drop $p [expr {$vmid_high + 0.75}]
    drop $n [expr {$vss_high + 1.25}]

    set bias_y($bit) [expr {$bias_low + 0.8 * $bit}]
    set out_x [expr {$x - 1.6}]
    stack $out_x [lindex [dict get $p drain] 1] 3 4
    stack $out_x [lindex [dict get $n drain] 1] 3 4
    wire metal4 0.3 $out_x [lindex [dict get $p drain] 1] $out_x $bias_y($bit)
    via 3 $out_x $bias_y($bit)

    set join_y [expr {($gy + [lindex [dict get $n gate] 1]) / 2.0}]
    stack $gx $join_y 2 4
    set fan_y [expr {$fan_low + 0.8 * $bit}]
    wire metal4 0.3 $gx $join_y $gx $fan_y
    via 3 $gx $fan_y
    wire metal3 0.3 $gx $fan_y [lindex $code_x $bit] $fan_y
    via 3 [lindex $code_x $bit] $fan_y
    set code_low($bit) $fan_y
}

# Bank: a row of unit capacitors on each side for every switch, switches
# stacked on the axis. Each row's switch is one device as wide as its units
# in parallel, which LVS merges back into the units' switches. Rows from the
# bottom: bit 3 (two rows), bit 2, bit 1, bit 0.
set bank_rows {{3 4} {3 4} {2 4} {1 2} {0 1}}
set unit_switch [dict get $size switch]
proc row_switch {units} {
    global unit_switch
    return [dict create w [expr {[dict get $unit_switch w] * $units}] l [dict get $unit_switch l] ng [expr {[dict get $unit_switch ng] * $units}]]
}
set widest [lindex [lsort -integer [lmap entry $bank_rows {lindex $entry 1}]] end]
lassign [mos_cell sg13_lv_nmos [row_switch $widest]] - shapes
lassign [bounds [concat [layers $shapes psubdiffcont] [layers $shapes nsubdiffcont]]] - ring_low switch_half ring_high
set switch_reach [expr {$switch_half + 0.5}]
set row_pitch [snap [expr {$ring_high - $ring_low + 1.3}]]
set unit_half [expr {[dict get $size unit_cap w] / 2.0 + 0.6}]
set cap_pitch [expr {2 * $unit_half + 0.6}]
set cap_first [expr {$switch_reach + 0.6 + $unit_half}]
set row 0
foreach entry $bank_rows {
    lassign $entry bit units
    set y [expr {$bank_low + $row_pitch / 2.0 + $row * $row_pitch}]
    set switch [mos sg13_lv_nmos [row_switch $units] 0 $y 1 up [expr {-$switch_reach}] $switch_reach]
    lassign [dict get $switch gate] gx gy
    stack $gx $gy 2 3
    wire metal3 0.3 $gx $gy [lindex $code_x $bit] $gy
    via 3 [lindex $code_x $bit] $gy
    set outer [expr {$cap_first + ($units - 1) * $cap_pitch + $unit_half}]
    foreach side {-1 1} terminal {drain source} {
        set tap_y [lindex [dict get $switch $terminal] 1]
        stack [expr {$side * $switch_reach}] $tap_y 3 5
        rect metal5 [expr {$side * ($switch_reach - 0.3)}] [expr {$tap_y - 0.3}] [expr {$side * ($cap_first - $unit_half + 0.1)}] [expr {$tap_y + 0.3}]
        for {set unit 0} {$unit < $units} {incr unit} {
            set cx [expr {$side * ($cap_first + $unit * $cap_pitch)}]
            mim [dict get $size unit_cap] $cx $y
            via 6 $cx $y
        }
        rect metal5 [expr {$side * ($cap_first - $unit_half)}] [expr {$y - $unit_half}] [expr {$side * $outer}] [expr {$y + $unit_half}]
    }
    if {![info exists first($bit)]} {
        set first($bit) $row
        set plate_outer($bit) $outer
    }
    set last($bit) $row
    set row_y($row) $y
    set row_outer($row) $outer
    incr row
}
set bank_high [expr {$bank_low + $row * $row_pitch}]
set bank_outer [lindex [lsort -real [lmap {key value} [array get row_outer] {set value}]] end]

# A bit over two rows joins its plates at the outer edge
foreach side {-1 1} {
    for {set bit 0} {$bit < 4} {incr bit} {
        if {$first($bit) != $last($bit)} {
            rect metal5 [expr {$side * ($plate_outer($bit) - 0.8)}] $row_y($first($bit)) [expr {$side * $plate_outer($bit)}] $row_y($last($bit))
        }
    }
}

# Code lines up the axis to the top edge
for {set bit 0} {$bit < 4} {incr bit} {
    wire metal4 0.3 [lindex $code_x $bit] $code_low($bit) [lindex $code_x $bit] [expr {$bank_high + 1.0}]
}

# Bias resistors beside the bank: plate end at the top, driver end at the
# bottom down to the bias lines. Plates reach their resistor on metal 4 tracks.
set res_spec [dict get $size bias_res]
set res_y [expr {($bank_low + $bank_high) / 2.0}]
set res_first [expr {$bank_outer + 4.8}]
foreach side {-1 1} {
    for {set bit 0} {$bit < 4} {incr bit} {
        set rx [expr {$side * ($res_first + 2.6 * $bit)}]
        set track [expr {$side * ($bank_outer + 0.8 + 0.8 * $bit)}]
        lassign [generate rhigh [list w [dict get $res_spec w] l [dict get $res_spec l] bar 0 guard 1]] cell shapes
        place $cell $rx $res_y
        set ends [lsort -real -index 1 [dict get $shapes polycont]]
        set low_end [expr {$res_y + ([lindex $ends 0 1] + [lindex $ends 0 3]) / 2.0}]
        set high_end [expr {$res_y + ([lindex $ends end 1] + [lindex $ends end 3]) / 2.0}]
        lassign [bounds [dict get $shapes psubdiffcont]] - ring_low - ring_high

        set top_y [expr {$res_y + $ring_high + 0.8 + 0.8 * $bit}]
        wire metal2 0.3 $rx $high_end $rx $top_y
        via 2 $rx $top_y
        wire metal3 0.3 $rx $top_y $track $top_y
        via 3 $track $top_y
        set plate_y [expr {($row_y($first($bit)) + $row_y($last($bit))) / 2.0}]
        wire metal4 0.3 $track $top_y $track $plate_y
        via 4 $track $plate_y
        rect metal5 [expr {$side * ($plate_outer($bit) - 0.1)}] [expr {$plate_y - 0.3}] [expr {$track + $side * 0.3}] [expr {$plate_y + 0.3}]

        wire metal2 0.3 $rx $low_end $rx $bias_y($bit)
        via 2 $rx $bias_y($bit)
    }
}
for {set bit 0} {$bit < 4} {incr bit} {
    set reach [expr {$res_first + 2.6 * $bit}]
    wire metal3 0.3 [expr {-$reach}] $bias_y($bit) $reach $bias_y($bit)
}

# SECP and SECN: TopMetal2 spines from the stage-1 outputs to the bank,
# and a TopMetal2 plate over each side's capacitor rows. The stage-1 via
# pads sit closer than TM1.b allows, so a short TopMetal1 strip joins them.
foreach side {-1 1} {
    set x [expr {$side * $trunk_x}]
    rect metal7 [expr {$x - $trunk_width / 2.0}] $spine_low [expr {$x + $trunk_width / 2.0}] [expr {$row_y(0) + 1.0}]
    rect metal6 [expr {$x - 1.0}] $spine_low [expr {$x + 1.0}] $stage1_top
    for {set r 0} {$r < $row} {incr r} {
        set low [expr {$r == 0 ? $row_y($r) - 1.0 : $row_y($r) - $row_pitch / 2.0}]
        set high [expr {$r == $row - 1 ? $row_y($r) + 1.0 : $row_y($r) + $row_pitch / 2.0}]
        rect metal7 [expr {$side * ($cap_first - 1.0)}] $low [expr {$side * ($row_outer($r) - $unit_half + 1.0)}] $high
    }
}

# VSS straps up both edges, from the lower rail to the upper one
foreach side {-1 1} {
    set x [expr {$side * $edge_x}]
    wire metal4 1.0 $x [expr {$vss_low + 1.5}] $x [expr {$vss_high + 1.25}]
    via 3 $x [expr {$vss_low + 1.5}] 0.8 2.0
    via 3 $x [expr {$vss_high + 1.25}] 0.8 1.6
}

# Ports, labelled on metal in the top cell
proc pin {name layer x1 y1 x2 y2} {
    box [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    label $name c $layer
    port make
}
pin SECP metal7 [expr {-$trunk_x - 1.0}] $spine_low [expr {-$trunk_x + 1.0}] [expr {$spine_low + 2.0}]
pin SECN metal7 [expr {$trunk_x - 1.0}] $spine_low [expr {$trunk_x + 1.0}] [expr {$spine_low + 2.0}]
for {set bit 0} {$bit < 4} {incr bit} {
    set x [lindex $code_x $bit]
    pin CODE$bit metal4 [expr {$x - 0.15}] $bank_high [expr {$x + 0.15}] [expr {$bank_high + 1.0}]
}
pin VSTORE metal3 -11.0 $vstore_low -9.0 [expr {$vstore_low + 2.5}]
pin VSS metal3 [expr {-$edge_x - 0.5}] $vss_low [expr {-$edge_x + 1.5}] [expr {$vss_low + 3.0}]

# Write the layout
select top cell
save harvester_core
set gds [file join $out harvester_core.gds]
gds write $gds

# Magic leaves EXTBlock (111/0) and nSD (7/0) out of an rhigh, so both are
# added here as the kit's own rhigh draws them: poly heads and body grown by
# 0.18, and the salicide block
set marker {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
grow = int(round(0.18 / layout.dbu))
count = 0
for cell in layout.each_cell():
    if cell.name.startswith("rhigh"):
        body = db.Region(cell.shapes(layout.layer(5, 0))) + db.Region(cell.shapes(layout.layer(128, 0)))
        region = (body.sized(grow) + db.Region(cell.shapes(layout.layer(28, 0)))).merged()
        for target in ((111, 0), (7, 0)):
            cell.shapes(layout.layer(*target)).insert(region)
        count += 1
if count == 0:
    sys.exit("no rhigh cell found")
layout.write(sys.argv[1])
}
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
exec $python -c $marker $gds
puts "harvester_core written: [box values]"
quit -noprompt
