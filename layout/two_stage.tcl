# Magic script: draws the two-stage Miller op-amp of lib/topology.tcl with the
# sizes of one variant. kosta::layout::run (lib/layout.tcl) writes params.tcl
# into the run folder and starts, in that folder,
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc two_stage.tcl
#
# What it draws: the kit's generators for every device (sg13_hv_pmos and
# sg13_hv_nmos with their own body ring, rppd, cap_cmim), PMOS in an upper row,
# NMOS, Rz and Cc in a lower row. Every terminal is stacked up to a Metal4
# drop that runs to its net's Metal3 track in the channel between the rows;
# every connection is metal. A Metal1 substrate ring (the kit's lv p-tap ring)
# surrounds the block and is tied to the ground net. The six pins are Metal3
# stubs left of the ring, labelled as ports in the order of params.tcl.
# Not drawn here (later work): common-centroid input pair, dummies, the
# guard-ring check.
#
# Coordinates are in um on Magic's 0.005 um grid.

namespace eval two_stage {
    # Via1..Via4 as Magic draws them: a 0.2 um square gives one 0.19 um cut.
    variable via_box 0.2
    # Metal pad around a stacked via: 0.4 x 0.4 = 0.16 um^2 > Mn.d (0.144 um^2).
    variable pad 0.4
    variable drop_width 0.3
    # Metal4 drops closer than this (centre to centre) may not share a y span:
    # 0.2 um (half pad) + 0.15 um (half drop) + 0.35 um > Mn.e 0.24 um.
    variable drop_pitch 0.7
    variable track_width 0.4
    variable supply_track_width 1.0
    # Above Mn.e (0.24 um for lines wider than 0.39 um).
    variable track_gap 0.5
    # Clearance between the drawn extents of two devices in a row.
    variable device_gap 2.0
    # Metal2 space rule M2.b (a gate drop's pad against the gate contacts' ears).
    variable m2_space 0.21
    # Clearance from the devices and tracks to the substrate ring centre line.
    variable ring_margin 1.5
    # Body stacks sit outside the device ring by this much, so that their
    # Metal2 pad stays clear of the gate's Metal2 bar (M2.b, 0.21 um).
    variable body_offset 0.35
    # Source/drain via strips at 80 % of the contact height: at 100 % their
    # Metal2 ends 0.15 um from the gate's Metal2 bar (M2.b).
    variable sd_via_coverage 80
    # rppd ends: the generator's Metal1 covers the ContBar by 0.025 um; CntB.h1
    # asks 0.05 um, so a Metal1 pad 0.06 um around the ContBar is added.
    variable rppd_end_pad 0.06
    # Cc top plate: TopMetal1 tab (TM1.a 1.64 um) to a TopVia1 (0.42 um cut,
    # Metal5 enclosure 0.1 um: TV1.c) on a Metal5 island; TopMetal1 covers the
    # cut by 0.42 um (TV1.d).
    variable tm1_width 1.64
    variable topvia_box 0.62
    variable topvia_cut 0.42
    variable tm1_over_topvia 0.42
    # Metal5 island to bottom plate: M5.b (0.21 um) plus 0.05 um.
    variable island_gap 0.26

    variable devices [dict create]   ;# device -> features in top coordinates
    variable drops {}                ;# allocated Metal4 drops {x ylo yhi}
    variable terminals {}            ;# one dict per device terminal (add_terminal)
    variable generated 0             ;# devices generated so far
}

# ---------------------------------------------------------------- basics

proc two_stage::snap {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc two_stage::um {value} {
    return [format %.3fum [snap $value]]
}

proc two_stage::paint_rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# A square of side $size centred on (x, y).
proc two_stage::paint_square {layer x y size} {
    set h [expr {$size / 2.0}]
    paint_rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc two_stage::grow {rect d} {
    return [grow_xy $rect $d $d]
}

proc two_stage::grow_xy {rect dx dy} {
    lassign $rect x1 y1 x2 y2
    return [list [expr {$x1 - $dx}] [expr {$y1 - $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

proc two_stage::union {a b} {
    if {![llength $a]} { return $b }
    if {![llength $b]} { return $a }
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [list [expr {min($ax1, $bx1)}] [expr {min($ay1, $by1)}] \
                 [expr {max($ax2, $bx2)}] [expr {max($ay2, $by2)}]]
}

proc two_stage::shift {rect dx dy} {
    lassign $rect x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

# Stacked vias from metal level $lo to $hi at (x, y), with a pad on every
# level in between and on both ends.
proc two_stage::via_stack {x y lo hi} {
    variable via_box
    variable pad
    for {set level $lo} {$level < $hi} {incr level} {
        paint_square via$level $x $y $via_box
    }
    for {set level $lo} {$level <= $hi} {incr level} {
        paint_square m$level $x $y $pad
    }
}

# ---------------------------------------------------------------- reading a generated cell

# Um per coordinate unit of a .mag file with "magscale n d" (1 1 when absent).
proc two_stage::mag_unit {n d} {
    lassign [tech lambda] lambda_n lambda_d
    set lambda_um [expr {[magic::i2u 1] * $lambda_d / double($lambda_n)}]
    return [expr {$lambda_um * $n / double($d)}]
}

# Reads the rectangles, labels and FIXED_BBOX of a cell's .mag file (in um,
# cell coordinates). Magic offers no geometry query without a window, so the
# generated cell is saved and read back.
proc two_stage::read_mag {path} {
    set fh [open $path r]
    set lines [split [read $fh] \n]
    close $fh
    set scale_n 1
    set scale_d 1
    foreach line $lines {
        if {[regexp {^magscale (\d+) (\d+)} $line -> scale_n scale_d]} break
    }
    set unit [mag_unit $scale_n $scale_d]
    set rects [dict create]
    set labels {}
    set fixed {}
    set bbox {}
    set section ""
    foreach line $lines {
        if {[regexp {^<< (\S+) >>} $line -> section]} continue
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            set r [list [expr {$x1 * $unit}] [expr {$y1 * $unit}] [expr {$x2 * $unit}] [expr {$y2 * $unit}]]
            dict lappend rects $section $r
            if {$section ne "checkpaint"} { set bbox [union $bbox $r] }
        } elseif {[regexp {^[rf]label (\S+) .*?(-?\d+) (-?\d+) (-?\d+) (-?\d+) \S+ (\S+)$} $line -> layer x1 y1 x2 y2 text]} {
            lappend labels [list $text $layer [expr {($x1 + $x2) * $unit / 2.0}] [expr {($y1 + $y2) * $unit / 2.0}]]
        } elseif {[regexp {^string FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            set fixed [list [expr {$x1 * $unit}] [expr {$y1 * $unit}] [expr {$x2 * $unit}] [expr {$y2 * $unit}]]
        }
    }
    if {![llength $fixed]} { error "$path: no FIXED_BBOX property" }
    return [dict create rects $rects labels $labels fixed $fixed bbox $bbox]
}

proc two_stage::label_position {geometry name} {
    foreach label [dict get $geometry labels] {
        lassign $label text layer x y
        if {$text eq $name} { return [list $x $y] }
    }
    error "generated cell has no label $name"
}

proc two_stage::rects_of {geometry layer} {
    set rects [dict get $geometry rects]
    if {![dict exists $rects $layer]} { return {} }
    return [dict get $rects $layer]
}

# Generates a device and returns {cell geometry}; the cell's FIXED_BBOX
# lower-left corner lands on the box position. Devices with equal parameters
# share one cell, and Magic refuses a copy on top of another, so each device
# is generated at its own spot and moved to its place later.
proc two_stage::generate {name model args} {
    variable generated
    incr generated
    set px [expr {$generated * 200.0}]
    set py -400.0
    box values [um $px] [um $py] [um $px] [um $py]
    magic::gencell sg13g2::$model $name {*}$args
    set cell [instance list celldef $name]
    if {$cell eq ""} { error "$name: the $model generator placed no cell" }
    writeall force $cell
    set geometry [read_mag $cell.mag]
    lassign [dict get $geometry fixed] fx1 fy1
    # Instance offset: cell coordinates + offset = top coordinates.
    dict set geometry offset [list [expr {$px - $fx1}] [expr {$py - $fy1}]]
    return [list $cell $geometry]
}

# ---------------------------------------------------------------- device features
# Each features dict holds rectangles and points in top coordinates; "extent"
# is everything the device and its own stacks occupy.

# MOS: source/drain columns (the vertical Via1 strips), gate bars (the
# horizontal Via1 rows), the body ring (FIXED_BBOX is its centre line).
proc two_stage::mos_features {geometry nf} {
    lassign [dict get $geometry offset] dx dy
    # Magic stores each strip as several abutting tiles: merge the tall ones
    # (source/drain strips) by x overlap; the short ones are gate contact rows.
    set strips {}
    set gate_rows {}
    foreach r [rects_of $geometry via1] {
        lassign [shift $r $dx $dy] x1 y1 x2 y2
        if {$y2 - $y1 > 0.5} { lappend strips [list $x1 $y1 $x2 $y2] } else { lappend gate_rows [list $x1 $y1 $x2 $y2] }
    }
    set merged {}
    foreach r [lsort -real -index 0 $strips] {
        if {[llength $merged] && [lindex $r 0] <= [lindex $merged end 2] + 1e-6} {
            lset merged end [union [lindex $merged end] $r]
        } else {
            lappend merged $r
        }
    }
    if {[llength $merged] != $nf + 1} {
        error "MOS cell: [llength $merged] source/drain strips found, [expr {$nf + 1}] expected"
    }
    set columns [dict create]
    foreach r $merged {
        lassign $r x1 y1 x2 y2
        dict set columns [format %.3f [expr {($x1 + $x2) / 2.0}]] [list $y1 $y2]
    }
    set xs [lsort -real [dict keys $columns]]
    if {[llength $xs] < 2} { error "MOS cell: fewer than two source/drain columns found" }
    lassign [dict get $columns [lindex $xs 0]] col_lo col_hi
    # Drain or source per column, from the generator's labels (D0, S1, ... or D, S).
    set kinds {}
    foreach x $xs {
        set kind ""
        foreach label [dict get $geometry labels] {
            lassign $label text layer lx ly
            if {[regexp {^([DS])\d*$} $text -> letter] && abs($lx + $dx - $x) < 0.01} { set kind $letter }
        }
        lappend kinds $kind
    }
    if {[lindex $kinds 0] eq ""} { error "MOS cell: first column has no D/S label" }
    set expect [lindex $kinds 0]
    set drains {}
    set sources {}
    foreach x $xs kind $kinds {
        if {$kind ne "" && $kind ne $expect} { error "MOS cell: columns do not alternate drain/source" }
        if {$expect eq "D"} { lappend drains $x } else { lappend sources $x }
        set expect [expr {$expect eq "D" ? "S" : "D"}]
    }
    # Gate rows: the top and the bottom contact rows, each a Metal2 bar.
    set ring [shift [dict get $geometry fixed] $dx $dy]
    set mid [expr {([lindex $ring 1] + [lindex $ring 3]) / 2.0}]
    set top_bar {}
    set bottom_bar {}
    foreach r $gate_rows {
        if {[lindex $r 1] > $mid} { set top_bar [union $top_bar $r] } else { set bottom_bar [union $bottom_bar $r] }
    }
    return [dict create kind mos columns $xs drains $drains sources $sources \
        col_lo $col_lo col_hi $col_hi top_bar $top_bar bottom_bar $bottom_bar ring $ring \
        top_ears [gate_ears $geometry $top_bar] bottom_ears [gate_ears $geometry $bottom_bar] \
        extent [grow_xy [union [shift [dict get $geometry bbox] $dx $dy] $ring] 1.3 0.7]]
}

# The Metal2 "ears" the generator draws around each group of gate contacts
# (one group a finger): the thin Metal2 tiles (under 0.1 um tall) of the
# generated cell that lie along a gate bar (bar: the union of its Via1 rows,
# top coordinates); {x1 x2} each. Their size varies with the device (seen:
# 0.09 um beyond the contacts on a 1 um pmos, 0.19 um on a 3 um nmos), so they
# are read from the cell, not computed. A drop pad on the bar must overlap an
# ear or keep M2.b from it (ear_clear).
proc two_stage::gate_ears {geometry bar} {
    if {![llength $bar]} { return {} }
    lassign [dict get $geometry offset] dx dy
    lassign $bar bx1 by1 bx2 by2
    set ears {}
    foreach r [rects_of $geometry metal2] {
        lassign [shift $r $dx $dy] x1 y1 x2 y2
        if {$y2 - $y1 >= 0.1 || $y1 < $by1 - 0.1 || $y2 > $by2 + 0.1} continue
        set ear [list $x1 $x2]
        if {$ear ni $ears} { lappend ears $ear }
    }
    return $ears
}

# 1 when a pad centred at x keeps the Metal2 space (M2.b) from every ear it
# does not overlap (overlapping shapes merge into one).
proc two_stage::ear_clear {x ears} {
    variable pad
    variable m2_space
    set lo [expr {$x - $pad / 2.0}]
    set hi [expr {$x + $pad / 2.0}]
    foreach ear $ears {
        lassign $ear e1 e2
        set overlaps [expr {$hi > $e1 + 1e-6 && $lo < $e2 - 1e-6}]
        set near [expr {$hi > $e1 - $m2_space + 1e-6 && $lo < $e2 + $m2_space - 1e-6}]
        if {$near && !$overlaps} { return 0 }
    }
    return 1
}

proc two_stage::rppd_features {geometry} {
    lassign [dict get $geometry offset] dx dy
    lassign [label_position $geometry R1] r1x r1y
    lassign [label_position $geometry R2] r2x r2y
    set ends {}
    foreach r [rects_of $geometry polycont] { lappend ends [shift $r $dx $dy] }
    set ring [shift [dict get $geometry fixed] $dx $dy]
    return [dict create kind rppd \
        r1 [list [expr {$r1x + $dx}] [expr {$r1y + $dy}]] \
        r2 [list [expr {$r2x + $dx}] [expr {$r2y + $dy}]] \
        ends $ends ring $ring \
        extent [grow_xy [union [shift [dict get $geometry bbox] $dx $dy] $ring] 1.8 0.7]]
}

proc two_stage::cap_features {geometry} {
    variable island_gap
    variable topvia_box
    variable topvia_cut
    variable tm1_over_topvia
    lassign [dict get $geometry offset] dx dy
    set bottom [shift [dict get $geometry fixed] $dx $dy]
    set mim {}
    foreach r [rects_of $geometry mimcap] { set mim [union $mim [shift $r $dx $dy]] }
    set plate {}
    foreach r [rects_of $geometry mimcapcontact] { set plate [union $plate [shift $r $dx $dy]] }
    # The TopMetal1 tab and its Metal5 island sit above the bottom plate.
    set island_y [expr {[lindex $bottom 3] + $island_gap + $topvia_box / 2.0}]
    set tab_top [expr {$island_y + $topvia_cut / 2.0 + $tm1_over_topvia}]
    set extent [union [shift [dict get $geometry bbox] $dx $dy] \
        [list [lindex $bottom 0] [lindex $bottom 1] [lindex $bottom 2] $tab_top]]
    return [dict create kind cap bottom $bottom mim $mim plate $plate \
        island_y $island_y tab_top $tab_top extent $extent]
}

# ---------------------------------------------------------------- drawing inside a device

# Metal3 straps across the source/drain columns: drains on one, sources on
# the other, a Via2 where each strap meets a column of its own kind.
proc two_stage::draw_mos_straps {name} {
    variable devices
    variable pad
    variable track_width
    set f [dict get $devices $name]
    set lo [dict get $f col_lo]
    set hi [dict get $f col_hi]
    set quarter [expr {($hi - $lo) / 4.0}]
    set drain_y [snap [expr {$hi - $quarter}]]
    set source_y [snap [expr {$lo + $quarter}]]
    set x1 [expr {[lindex [dict get $f columns] 0] - $pad / 2.0}]
    set x2 [expr {[lindex [dict get $f columns] end] + $pad / 2.0}]
    set hw [expr {$track_width / 2.0}]
    foreach {kind y} [list drains $drain_y sources $source_y] {
        paint_rect m3 $x1 [expr {$y - $hw}] $x2 [expr {$y + $hw}]
        foreach x [dict get $f $kind] { via_stack $x $y 2 3 }
    }
    dict set f drain_y $drain_y
    dict set f source_y $source_y
    dict set devices $name $f
}

# rppd ends: Metal1 pad around each ContBar (CntB.h1).
proc two_stage::draw_rppd_end_pads {name} {
    variable devices
    variable rppd_end_pad
    foreach r [dict get $devices $name ends] {
        paint_rect m1 {*}[grow $r $rppd_end_pad]
    }
}

# ---------------------------------------------------------------- terminals

# One entry per device terminal: where its Metal4 drop may start (x range,
# y), and how the terminal is brought up to Metal4 there (kind, see
# draw_terminal_stack); extra key/value pairs serve the kind.
proc two_stage::add_terminal {device term net kind xlo xhi y args} {
    variable terminals
    lappend terminals [dict create device $device term $term net $net kind $kind \
        xlo [snap $xlo] xhi [snap $xhi] y [snap $y] {*}$args]
}

# Ring of a device, on the side that faces the channel: a stack outside the
# ring centre line (see body_offset).
proc two_stage::ring_terminal {device net ring side} {
    variable body_offset
    lassign $ring x1 y1 x2 y2
    if {$side eq "down"} {
        set y [expr {$y1 - $body_offset}]
        set ring_y $y1
    } else {
        set y [expr {$y2 + $body_offset}]
        set ring_y $y2
    }
    # x may also lie up to 1 um beyond the ring's ends (narrow devices): the
    # Metal1 pad then runs back to the ring.
    add_terminal $device b $net ring [expr {$x1 + 0.6}] [expr {$x2 + 1.0}] $y ring_y $ring_y \
        ring_x1 $x1 ring_x2 $x2
}

proc two_stage::mos_terminals {name nets side} {
    variable devices
    variable pad
    set f [dict get $devices $name]
    lassign $nets d g s b
    set x1 [lindex [dict get $f columns] 0]
    set x2 [lindex [dict get $f columns] end]
    add_terminal $name d $d m3 $x1 $x2 [dict get $f drain_y]
    add_terminal $name s $s m3 $x1 $x2 [dict get $f source_y]
    # The gate bar nearest the channel.
    set bar [dict get $f [expr {$side eq "down" ? "bottom_bar" : "top_bar"}]]
    lassign $bar bx1 by1 bx2 by2
    # x may also lie up to 1 um beyond the bar's right end (a short gate bar
    # leaves no free drop beside the drain and source drops of a one-finger
    # device): the Metal2 bar is then extended to the via (kind m2bar).
    add_terminal $name g $g m2bar [expr {$bx1 + $pad / 2.0}] [expr {$bx2 - $pad / 2.0 + 1.0}] [expr {($by1 + $by2) / 2.0}] \
        bar_x2 $bx2 ears [dict get $f [expr {$side eq "down" ? "bottom_ears" : "top_ears"}]]
    ring_terminal $name $b [dict get $f ring] $side
}

# rppd: the end nearer the channel drops straight; the far end first runs on
# Metal3 out of the resistor's ring, so that its drop does not cross the near end.
proc two_stage::rppd_terminals {name nets side} {
    variable devices
    lassign $nets n1 n2 nb
    set f [dict get $devices $name]
    lassign [dict get $f ring] rx1 ry1 rx2 ry2
    lassign [dict get $f r1] r1x r1y
    lassign [dict get $f r2] r2x r2y
    if {($side eq "up") == ($r1y > $r2y)} {
        set near [list r1 $n1 $r1x $r1y]
        set far [list r2 $n2 $r2x $r2y]
    } else {
        set near [list r2 $n2 $r2x $r2y]
        set far [list r1 $n1 $r1x $r1y]
    }
    lassign $near term net x y
    # Where another device's drop takes the straight one (seen on the 29 um
    # Rz of line_drive_5p), the near end runs on Metal3 out of the ring's
    # left side instead, as the far end does on the right.
    add_terminal $name $term $net m2 [expr {$x - 0.2}] [expr {$x + 0.2}] $y \
        alternative [list kind m2jog xlo [snap [expr {$rx1 - 1.4}]] xhi [snap [expr {$rx1 - 0.6}]] from_x $x]
    lassign $far term net x y
    add_terminal $name $term $net m2jog [expr {$rx2 + 0.6}] [expr {$rx2 + 1.4}] $y from_x $x
    ring_terminal $name $nb [dict get $f ring] $side
}

# cap_cmim: c1 is the top plate (TopMetal1, reached by a tab, see
# draw_terminal_stack), c2 the Metal5 bottom plate; the kit's model names
# them PLUS and MINUS in that order, and Magic extracts them in that order.
proc two_stage::cap_terminals {name nets side} {
    variable devices
    variable tm1_width
    if {$side ne "up"} { error "cap_cmim is drawn in the lower row only" }
    lassign $nets top_net bottom_net
    set f [dict get $devices $name]
    lassign [dict get $f plate] px1 py1 px2 py2
    lassign [dict get $f bottom] bx1 by1 bx2 by2
    lassign [dict get $f mim] mx1 my1 mx2 my2
    set half_tab [expr {$tm1_width / 2.0}]
    add_terminal $name c1 $top_net captop [expr {$px1 + $half_tab}] [expr {$px2 - $half_tab}] \
        [dict get $f island_y] plate_y $py2
    # Bottom plate: a Via4 in the Metal5 margin between the MIM edge and the plate edge.
    add_terminal $name c2 $bottom_net m5 [expr {$bx1 + 0.5}] [expr {$bx2 - 0.5}] [expr {($my2 + $by2) / 2.0}]
}

# ---------------------------------------------------------------- Metal4 drops

proc two_stage::drop_is_free {x ylo yhi} {
    variable drops
    variable drop_pitch
    foreach d $drops {
        lassign $d dx dlo dhi
        if {abs($dx - $x) < $drop_pitch - 1e-6 && $ylo < $dhi + 0.5 && $yhi > $dlo - 0.5} { return 0 }
    }
    return 1
}

# First free x in the terminal's range (0.1 um steps), else in the range of
# its alternative where it has one; an error when none.
proc two_stage::allocate_drop {terminal track_y} {
    if {[dict exists $terminal alternative]} {
        set own [dict remove $terminal alternative]
        if {![catch {allocate_drop $own $track_y} x]} { return $x }
        return [allocate_drop [dict merge $own [dict get $terminal alternative]] $track_y]
    }
    variable drops
    set y [dict get $terminal y]
    set ylo [expr {min($y, $track_y)}]
    set yhi [expr {max($y, $track_y)}]
    for {set x [dict get $terminal xlo]} {$x <= [dict get $terminal xhi] + 1e-6} {set x [snap [expr {$x + 0.1}]]} {
        if {[dict exists $terminal ears] && ![ear_clear $x [dict get $terminal ears]]} continue
        if {[drop_is_free $x $ylo $yhi]} {
            lappend drops [list $x $ylo $yhi]
            return $x
        }
    }
    error "no free Metal4 drop for [dict get $terminal device].[dict get $terminal term] (net [dict get $terminal net])"
}

# The stack that brings a terminal to Metal4 at x.
proc two_stage::draw_terminal_stack {terminal x} {
    variable via_box
    variable pad
    variable tm1_width
    variable topvia_box
    variable topvia_cut
    variable tm1_over_topvia
    set y [dict get $terminal y]
    # A drop outside the terminal's own range was placed in its alternative's.
    if {[dict exists $terminal alternative] && ($x < [dict get $terminal xlo] - 1e-6 || $x > [dict get $terminal xhi] + 1e-6)} {
        set terminal [dict merge $terminal [dict get $terminal alternative]]
    }
    switch -- [dict get $terminal kind] {
        m3 { via_stack $x $y 3 4 }
        m2 { via_stack $x $y 2 4 }
        m2bar {
            set hw [expr {$pad / 2.0}]
            set bar_x2 [dict get $terminal bar_x2]
            if {$x + $hw > $bar_x2} {
                paint_rect m2 [expr {$bar_x2 - $hw}] [expr {$y - $hw}] [expr {$x + $hw}] [expr {$y + $hw}]
            }
            via_stack $x $y 2 4
        }
        m2jog {
            set from_x [dict get $terminal from_x]
            via_stack $from_x $y 2 3
            set hw [expr {$pad / 2.0}]
            paint_rect m3 [expr {min($from_x, $x) - $hw}] [expr {$y - $hw}] [expr {max($from_x, $x) + $hw}] [expr {$y + $hw}]
            via_stack $x $y 3 4
        }
        m5 {
            paint_square via4 $x $y $via_box
            paint_square m4 $x $y $pad
        }
        ring {
            # Metal1 pad from the ring's inner edge outwards (the inner edge
            # stays where the generator put it), then Via1..Via3.
            set ring_y [dict get $terminal ring_y]
            set reach [expr {$y > $ring_y ? 1 : -1}]
            set inner [expr {$ring_y - $reach * 0.08}]
            set outer [expr {$y + $reach * ($pad / 2.0)}]
            set mx1 [expr {$x - $pad / 2.0}]
            set mx2 [expr {$x + $pad / 2.0}]
            set mx1 [expr {min($mx1, [dict get $terminal ring_x2] - 0.08)}]
            paint_rect m1 $mx1 [expr {min($inner, $outer)}] $mx2 [expr {max($inner, $outer)}]
            via_stack $x $y 1 4
        }
        captop {
            # TopMetal1 tab from the top plate to a TopVia1 on a Metal5
            # island, then Via4 to Metal4.
            set plate_y [dict get $terminal plate_y]
            set tab_top [expr {$y + $topvia_cut / 2.0 + $tm1_over_topvia}]
            paint_rect m6 [expr {$x - $tm1_width / 2.0}] [expr {$plate_y - 0.5}] [expr {$x + $tm1_width / 2.0}] $tab_top
            paint_square via5 $x $y $topvia_box
            paint_square m5 $x $y $topvia_box
            paint_square via4 $x $y $via_box
            paint_square m4 $x $y $pad
        }
        default { error "unknown terminal kind [dict get $terminal kind]" }
    }
}

# Metal4 from the terminal to its track, Via3 onto the track.
proc two_stage::draw_drop {x y track_y} {
    variable drop_width
    variable via_box
    variable pad
    set hw [expr {$drop_width / 2.0}]
    paint_rect m4 [expr {$x - $hw}] [expr {min($y, $track_y)}] [expr {$x + $hw}] [expr {max($y, $track_y)}]
    paint_square via3 $x $track_y $via_box
    paint_square m4 $x $track_y $pad
}

# ---------------------------------------------------------------- placement

# Places the devices of one row left to right from x0; "align" is the y of
# the row's edge that faces the channel (bottom of the upper row, top of the
# lower row). Moves each instance and shifts its features.
proc two_stage::place_row {names x0 align facing} {
    variable devices
    variable device_gap
    set x $x0
    foreach name $names {
        set f [dict get $devices $name]
        lassign [dict get $f extent] ex1 ey1 ex2 ey2
        set dx [snap [expr {$x - $ex1}]]
        if {$facing eq "down"} {
            set dy [snap [expr {$align - $ey1}]]
        } else {
            set dy [snap [expr {$align - $ey2}]]
        }
        select cell $name
        if {$dx != 0} { move [expr {$dx > 0 ? "e" : "w"}] [um [expr {abs($dx)}]] }
        if {$dy != 0} { move [expr {$dy > 0 ? "n" : "s"}] [um [expr {abs($dy)}]] }
        select clear
        dict set devices $name [shift_features $f $dx $dy]
        set x [expr {$ex2 + $dx + $device_gap}]
    }
}

proc two_stage::shift_features {f dx dy} {
    foreach key {extent ring top_bar bottom_bar bottom mim plate} {
        if {[dict exists $f $key] && [llength [dict get $f $key]]} {
            dict set f $key [shift [dict get $f $key] $dx $dy]
        }
    }
    foreach key {columns drains sources} {
        if {[dict exists $f $key]} {
            set moved {}
            foreach x [dict get $f $key] { lappend moved [expr {$x + $dx}] }
            dict set f $key $moved
        }
    }
    foreach key {col_lo col_hi island_y tab_top} {
        if {[dict exists $f $key]} { dict set f $key [expr {[dict get $f $key] + $dy}] }
    }
    if {[dict exists $f ends]} {
        set moved {}
        foreach r [dict get $f ends] { lappend moved [shift $r $dx $dy] }
        dict set f ends $moved
    }
    foreach key {top_ears bottom_ears} {
        if {[dict exists $f $key]} {
            dict set f $key [lmap ear [dict get $f $key] { lmap x $ear { expr {$x + $dx} } }]
        }
    }
    foreach key {r1 r2} {
        if {[dict exists $f $key]} {
            lassign [dict get $f $key] px py
            dict set f $key [list [expr {$px + $dx}] [expr {$py + $dy}]]
        }
    }
    return $f
}

proc two_stage::row_extent {names} {
    variable devices
    set e {}
    foreach name $names { set e [union $e [dict get $devices $name extent]] }
    return $e
}

# ---------------------------------------------------------------- the block

proc two_stage::generate_device {name model size} {
    variable devices
    variable sd_via_coverage
    switch -- $model {
        sg13_hv_nmos - sg13_hv_pmos {
            set nf [dict get $size nf]
            set finger_w [expr {[dict get $size w] / double($nf)}]
            if {abs($finger_w * 100 - round($finger_w * 100)) > 1e-6} {
                error "$name: w/nf = $finger_w um is not on the 0.01 um grid the generator centres"
            }
            lassign [generate $name $model w [format %.2f $finger_w] l [dict get $size l] nf $nf \
                guard 1 conn_gates 1 viasrc $sd_via_coverage viadrn $sd_via_coverage] cell geometry
            set f [mos_features $geometry $nf]
        }
        rppd {
            lassign [generate $name $model w [dict get $size w] l [dict get $size l]] cell geometry
            set f [rppd_features $geometry]
        }
        cap_cmim {
            lassign [generate $name $model w [dict get $size w] l [dict get $size l]] cell geometry
            set f [cap_features $geometry]
        }
        default { error "$name: no layout rule for model $model" }
    }
    dict set f model $model
    dict set f cell $cell
    dict set devices $name $f
}

proc two_stage::net_track_order {nets supplies quiet} {
    # Supplies on the outside of the channel, signals in between; the quiet
    # nets (the PMOS bias) next to vdd, so that no moving net runs beside them.
    lassign $supplies vdd vss
    set signals {}
    foreach net $nets {
        if {$net ni $supplies && $net ni $quiet} { lappend signals $net }
    }
    return [concat [list $vdd] $quiet $signals [list $vss]]
}

# Supplies: the PMOS body net (vdd) and the NMOS body net (vss) of the topology.
proc two_stage::supply_nets {device_list} {
    set vdd ""
    set vss ""
    foreach {name model nets size} $device_list {
        if {$model eq "sg13_hv_pmos"} { set vdd [lindex $nets 3] }
        if {$model eq "sg13_hv_nmos"} { set vss [lindex $nets 3] }
    }
    if {$vdd eq "" || $vss eq ""} { error "topology has no PMOS or no NMOS body net" }
    return [list $vdd $vss]
}

# Track y and width per net, from y = 0 upwards; returns {track_y track_w top}.
proc two_stage::channel_tracks {order supplies} {
    variable track_width
    variable supply_track_width
    variable track_gap
    set track_y [dict create]
    set track_w [dict create]
    set y 0.0
    foreach net [lreverse $order] {
        set w [expr {$net in $supplies ? $supply_track_width : $track_width}]
        dict set track_y $net [snap [expr {$y + $w / 2.0}]]
        dict set track_w $net $w
        set y [expr {$y + $w + $track_gap}]
    }
    return [list $track_y $track_w [expr {$y - $track_gap}]]
}

# Straps, pads and terminal entries of every device.
proc two_stage::prepare_terminals {device_list} {
    foreach {name model nets size} $device_list {
        switch -- $model {
            sg13_hv_nmos { draw_mos_straps $name; mos_terminals $name $nets up }
            sg13_hv_pmos { draw_mos_straps $name; mos_terminals $name $nets down }
            rppd { draw_rppd_end_pads $name; rppd_terminals $name $nets up }
            cap_cmim { cap_terminals $name $nets up }
        }
    }
}

# Every terminal gets its stack and its Metal4 drop, longest drops first so
# that short ones fill in around them; returns net -> list of drop x.
proc two_stage::route_drops {track_y} {
    variable terminals
    set spans [dict create]
    foreach t [lsort -command [list two_stage::by_drop_length $track_y] $terminals] {
        set net [dict get $t net]
        set ty [dict get $track_y $net]
        set x [allocate_drop $t $ty]
        draw_terminal_stack $t $x
        draw_drop $x [dict get $t y] $ty
        dict lappend spans $net $x
    }
    return $spans
}

# Each track from its first to its last drop; returns the tracks' extent.
proc two_stage::draw_tracks {order track_y track_w spans} {
    variable pad
    set extent {}
    foreach net $order {
        if {![dict exists $spans $net]} continue
        set xs [lsort -real [dict get $spans $net]]
        set hw [expr {[dict get $track_w $net] / 2.0}]
        set ty [dict get $track_y $net]
        set x1 [expr {[lindex $xs 0] - $pad}]
        set x2 [expr {[lindex $xs end] + $pad}]
        paint_rect m3 $x1 [expr {$ty - $hw}] $x2 [expr {$ty + $hw}]
        set extent [union $extent [list $x1 [expr {$ty - $hw}] $x2 [expr {$ty + $hw}]]]
    }
    return $extent
}

# Pins: each pin's track runs left across the substrate ring to a Metal3 stub
# labelled as a port, index 1..n in the order given.
proc two_stage::draw_pins {pins ring_x1 track_y track_w spans} {
    set stub_x1 [expr {$ring_x1 - 1.6}]
    set stub_x2 [expr {$ring_x1 - 0.6}]
    set index 0
    foreach pin $pins {
        incr index
        set hw [expr {[dict get $track_w $pin] / 2.0}]
        set ty [dict get $track_y $pin]
        set first_x [lindex [lsort -real [dict get $spans $pin]] 0]
        paint_rect m3 $stub_x1 [expr {$ty - $hw}] $first_x [expr {$ty + $hw}]
        box values [um $stub_x1] [um [expr {$ty - $hw}]] [um $stub_x2] [um [expr {$ty + $hw}]]
        label $pin c m3
        select area label
        port make $index
        select clear
    }
}

proc two_stage::build {params} {
    variable ring_margin
    set variant [dict get $params variant]
    set pins [dict get $params pins]
    set device_list [dict get $params devices]
    lassign [supply_nets $device_list] vdd vss

    # Fixed seed: the generated cells get the same names run after run.
    random seed 1
    cellname rename (UNNAMED) $variant
    load $variant

    set upper {}
    set lower {}
    set all_nets {}
    foreach {name model nets size} $device_list {
        generate_device $name $model $size
        if {$model eq "sg13_hv_pmos"} { lappend upper $name } else { lappend lower $name }
        foreach net $nets { if {$net ni $all_nets} { lappend all_nets $net } }
    }
    foreach pin $pins { if {$pin ni $all_nets} { error "pin $pin is on no device" } }

    set order [net_track_order $all_nets [list $vdd $vss] [dict get $params quiet_nets]]
    lassign [channel_tracks $order [list $vdd $vss]] track_y track_w channel_top
    place_row $lower 0 -1.0 up
    place_row $upper 0 [expr {$channel_top + 1.0}] down
    prepare_terminals $device_list
    set spans [route_drops $track_y]
    set block [union [union [row_extent $upper] [row_extent $lower]] \
        [draw_tracks $order $track_y $track_w $spans]]

    # Substrate ring (the kit's lv p-tap ring) around everything; the vss
    # track is stacked down to its Metal1 where it crosses the left side.
    set ring [grow $block $ring_margin]
    lassign $ring rx1 ry1 rx2 ry2
    box values [um $rx1] [um $ry1] [um $rx2] [um $ry2]
    sg13g2::subconn_guard_draw
    draw_pins $pins $rx1 $track_y $track_w $spans
    if {$vss ni $pins} {
        set vss_y [dict get $track_y $vss]
        set hw [expr {[dict get $track_w $vss] / 2.0}]
        paint_rect m3 $rx1 [expr {$vss_y - $hw}] [lindex [lsort -real [dict get $spans $vss]] 0] [expr {$vss_y + $hw}]
    }
    via_stack $rx1 [dict get $track_y $vss] 1 3
    return [dict create ring $ring]
}

proc two_stage::by_drop_length {track_y a b} {
    set la [expr {abs([dict get $a y] - [dict get $track_y [dict get $a net]])}]
    set lb [expr {abs([dict get $b y] - [dict get $track_y [dict get $b net]])}]
    if {$la > $lb} { return -1 }
    if {$la < $lb} { return 1 }
    return 0
}

# ---------------------------------------------------------------- run

if {[catch {
    source params.tcl
    set result [two_stage::build $kosta_layout]
    set variant [dict get $kosta_layout variant]
    lassign [dict get $result ring] rx1 ry1 rx2 ry2
    puts "KOSTA layout $variant ring [format {%.2f x %.2f} [expr {$rx2 - $rx1}] [expr {$ry2 - $ry1}]] um"
    writeall force
    gds write $variant.gds
    puts "KOSTA layout written $variant.mag $variant.gds"
} message]} {
    puts stderr "KOSTA layout FAILED: $message"
    puts stderr $::errorInfo
    exit 1
}
exit 0
