# Layout primitives for Magic (sourced by the placement script of each block,
# for example layout/two_stage.tcl): the geometry helpers, the via stack, the
# kit generator's devices and the features read back from them, the unit
# finger row with its dummies and its guard ring, the ring, the routing
# channel (Metal3 tracks, Metal4 drops from each terminal) and the pins. A
# placement script says what goes where; these procs know the rules.
#
# Coordinates are in um on Magic's 0.005 um grid. A rule value carries the
# name of the kit rule it comes from in its comment.

namespace eval prim {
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

    # Unit finger rows. Finger pitch: the finger's Activ width plus Act.b
    # (0.21 um); the fingers' Metal1 ends at their Activ edge, so M1.b
    # (0.18 um) holds too.
    variable active_space 0.21
    # Guard ring of a row: its Activ 0.6 um from the fingers' Activ at the
    # sides and from the gate contacts and poly ends above and below (kit
    # notes, section Magic: a shared ring around a finger row).
    variable ring_gap 0.6
    # The ring's Activ: contact 0.16 um + 2 x 0.07 um surround (Cnt.c).
    variable ring_width 0.3
    # n-well around the n+ ring of a PMOS row: NW.c1 0.62 um (thick oxide).
    variable ring_well_surround 0.62
    # Gate buses of a row (Metal3), from the ring's centre line outwards:
    # the first 1.2 um out (clear of the ring's body stack pads, M3.b),
    # then one every 0.9 um (0.4 um line, 0.5 um gap).
    variable bus_offset 1.2
    variable bus_pitch 0.9
    # Metal2 gate stub from a finger's gate contact to its bus; Metal1 ties
    # of a dummy: 0.3 um wide (above M1.a 0.16 um, M2.a 0.2 um).
    variable stub_width 0.3
    variable tie_width 0.4

    variable devices [dict create]   ;# device or row -> features in top coordinates
    variable drops {}                ;# allocated Metal4 drops {x ylo yhi}
    variable terminals {}            ;# one dict per terminal (add_terminal)
    variable generated 0             ;# devices generated so far
    variable unit_cells [dict create];# {model w l gate_side} -> unit finger geometry
    variable route_lengths [dict create] ;# net -> {layer um ...} drawn inside rows
}

# ---------------------------------------------------------------- basics

# ---------------------------------------------------------------- basics

proc prim::snap {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc prim::um {value} {
    return [format %.3fum [snap $value]]
}

proc prim::paint_rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# A square of side $size centred on (x, y).
proc prim::paint_square {layer x y size} {
    set h [expr {$size / 2.0}]
    paint_rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc prim::grow {rect d} {
    return [grow_xy $rect $d $d]
}

proc prim::grow_xy {rect dx dy} {
    lassign $rect x1 y1 x2 y2
    return [list [expr {$x1 - $dx}] [expr {$y1 - $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

proc prim::union {a b} {
    if {![llength $a]} { return $b }
    if {![llength $b]} { return $a }
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [list [expr {min($ax1, $bx1)}] [expr {min($ay1, $by1)}] \
                 [expr {max($ax2, $bx2)}] [expr {max($ay2, $by2)}]]
}

# Rectangles that overlap in x (sorted by their left edge) merged into one
# each: Magic stores a Via1 strip as several abutting tiles.
proc prim::merge_columns {rects} {
    set merged {}
    foreach r [lsort -real -index 0 $rects] {
        if {[llength $merged] && [lindex $r 0] <= [lindex $merged end 2] + 1e-6} {
            lset merged end [union [lindex $merged end] $r]
        } else {
            lappend merged $r
        }
    }
    return $merged
}

proc prim::shift {rect dx dy} {
    lassign $rect x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

# Stacked vias from metal level $lo to $hi at (x, y), with a pad on every
# level in between and on both ends.
proc prim::via_stack {x y lo hi} {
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
proc prim::mag_unit {n d} {
    lassign [tech lambda] lambda_n lambda_d
    set lambda_um [expr {[magic::i2u 1] * $lambda_d / double($lambda_n)}]
    return [expr {$lambda_um * $n / double($d)}]
}

# Reads the rectangles, labels and FIXED_BBOX of a cell's .mag file (in um,
# cell coordinates). Magic offers no geometry query without a window, so the
# generated cell is saved and read back.
proc prim::read_mag {path} {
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
    return [dict create rects $rects labels $labels fixed $fixed bbox $bbox]
}

proc prim::label_position {geometry name} {
    foreach label [dict get $geometry labels] {
        lassign $label text layer x y
        if {$text eq $name} { return [list $x $y] }
    }
    error "generated cell has no label $name"
}

proc prim::rects_of {geometry layer} {
    set rects [dict get $geometry rects]
    if {![dict exists $rects $layer]} { return {} }
    return [dict get $rects $layer]
}

# Generates a device and returns {cell geometry}; the cell's FIXED_BBOX
# lower-left corner lands on the box position. Devices with equal parameters
# share one cell, and Magic refuses a copy on top of another, so each device
# is generated at its own spot and moved to its place later.
proc prim::generate {name model args} {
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
    if {![llength [dict get $geometry fixed]]} { error "$cell.mag: no FIXED_BBOX property" }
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
proc prim::mos_features {geometry nf} {
    lassign [dict get $geometry offset] dx dy
    # Magic stores each strip as several abutting tiles: merge the tall ones
    # (source/drain strips) by x overlap; the short ones are gate contact rows.
    set strips {}
    set gate_rows {}
    foreach r [rects_of $geometry via1] {
        lassign [shift $r $dx $dy] x1 y1 x2 y2
        if {$y2 - $y1 > 0.5} { lappend strips [list $x1 $y1 $x2 $y2] } else { lappend gate_rows [list $x1 $y1 $x2 $y2] }
    }
    set merged [merge_columns $strips]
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
proc prim::gate_ears {geometry bar} {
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
proc prim::ear_clear {x ears} {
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

proc prim::rppd_features {geometry} {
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

proc prim::cap_features {geometry} {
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
proc prim::draw_mos_straps {name} {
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
proc prim::draw_rppd_end_pads {name} {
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
proc prim::add_terminal {device term net kind xlo xhi y args} {
    variable terminals
    lappend terminals [dict create device $device term $term net $net kind $kind \
        xlo [snap $xlo] xhi [snap $xhi] y [snap $y] {*}$args]
}

# Ring of a device, on the side that faces the channel: a stack outside the
# ring centre line (see body_offset).
proc prim::ring_terminal {device net ring side} {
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

proc prim::mos_terminals {name nets side} {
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
proc prim::rppd_terminals {name nets side} {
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
proc prim::cap_terminals {name nets side} {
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

proc prim::drop_is_free {x ylo yhi} {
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
proc prim::allocate_drop {terminal track_y} {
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
proc prim::draw_terminal_stack {terminal x} {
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
proc prim::draw_drop {x y track_y} {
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
proc prim::place_row {names x0 align facing} {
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
        # A row is painted at its place later (draw_row); a device is moved.
        if {[dict get $f kind] ne "row"} {
            select cell $name
            if {$dx != 0} { move [expr {$dx > 0 ? "e" : "w"}] [um [expr {abs($dx)}]] }
            if {$dy != 0} { move [expr {$dy > 0 ? "n" : "s"}] [um [expr {abs($dy)}]] }
            select clear
        }
        dict set devices $name [shift_features $f $dx $dy]
        set x [expr {$ex2 + $dx + $device_gap}]
    }
}

proc prim::shift_features {f dx dy} {
    if {[dict exists $f offset]} {
        lassign [dict get $f offset] ox oy
        dict set f offset [list [expr {$ox + $dx}] [expr {$oy + $dy}]]
    }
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

proc prim::row_extent {names} {
    variable devices
    set e {}
    foreach name $names { set e [union $e [dict get $devices $name extent]] }
    return $e
}

# ---------------------------------------------------------------- the block

# The finger width of a MOS size {w l nf} as the generator takes it (um,
# two decimals); an error when w/nf is off the 0.01 um grid it centres.
proc prim::finger_width {name size} {
    set finger_w [expr {[dict get $size w] / double([dict get $size nf])}]
    if {abs($finger_w * 100 - round($finger_w * 100)) > 1e-6} {
        error "$name: w/nf = $finger_w um is not on the 0.01 um grid the generator centres"
    }
    return [format %.2f $finger_w]
}

proc prim::generate_device {name model size} {
    variable devices
    variable sd_via_coverage
    switch -- $model {
        sg13_hv_nmos - sg13_hv_pmos {
            set nf [dict get $size nf]
            lassign [generate $name $model w [finger_width $name $size] l [dict get $size l] nf $nf \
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

proc prim::net_track_order {nets supplies quiet} {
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
proc prim::supply_nets {device_list} {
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
proc prim::channel_tracks {order supplies} {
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


# Every terminal gets its stack and its Metal4 drop, longest drops first so
# that short ones fill in around them; returns net -> list of drop x.
proc prim::route_drops {track_y} {
    variable terminals
    set spans [dict create]
    foreach t [lsort -command [list prim::by_drop_length $track_y] $terminals] {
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
proc prim::draw_tracks {order track_y track_w spans} {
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
proc prim::draw_pins {pins ring_x1 track_y track_w spans} {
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


proc prim::by_drop_length {track_y a b} {
    set la [expr {abs([dict get $a y] - [dict get $track_y [dict get $a net]])}]
    set lb [expr {abs([dict get $b y] - [dict get $track_y [dict get $b net]])}]
    if {$la > $lb} { return -1 }
    if {$la < $lb} { return 1 }
    return 0
}

# ---------------------------------------------------------------- guard ring

# The kit's guard ring drawing (sg13g2::guard_ring) around rect, its Activ
# centred on rect's edges, contacts and Metal1 along the whole length. kind
# nwell: n+ tap in an n-well (PMOS), the n-well also painted over the whole
# inside; psub: p+ substrate tap (NMOS).
proc prim::guard_ring {rect kind} {
    lassign $rect x1 y1 x2 y2
    switch -- $kind {
        nwell {
            set params [dict create plus_diff_type hvnsd plus_contact_type hvnsc \
                sub_type nwell guard_sub_type nwell guard_sub_surround 0.62]
            paint_rect nwell {*}$rect
        }
        psub {
            set params [dict create plus_diff_type hvpsd plus_contact_type hvpsc sub_type psub]
        }
        default { error "guard ring kind $kind: nwell or psub" }
    }
    set cx [snap [expr {($x1 + $x2) / 2.0}]]
    set cy [snap [expr {($y1 + $y2) / 2.0}]]
    box values [um $cx] [um $cy] [um $cx] [um $cy]
    suspendall
    tech unlock *
    sg13g2::guard_ring [snap [expr {$x2 - $x1}]] [snap [expr {$y2 - $y1}]] \
        [dict merge $sg13g2::ruleset [dict create full_metal 1] $params]
    tech revert
    resumeall
}

# ---------------------------------------------------------------- unit fingers

# A single-finger MOS from the kit's generator, without a ring of its own,
# its gate contact on gate_side (top or bottom): the unit of a finger row.
# Every finger of a row is an instance of this one cell. Returns its
# geometry in cell coordinates: cell, active (the Activ), drain_x (the left
# column: every finger has its drain on the left), source_x, col_lo col_hi
# (the Via1 strips), head {x y} (the gate contact), head_edge (the y of the
# head's outermost shape), far_edge (the y of the poly end on the other
# side), well (the n-well or {}).
proc prim::unit_cell {model w l gate_side} {
    variable unit_cells
    variable sd_via_coverage
    set key [list $model $w $l $gate_side]
    if {[dict exists $unit_cells $key]} { return [dict get $unit_cells $key] }
    set top [expr {$gate_side eq "top" ? 1 : 0}]
    set cell [magic::gencell_makecell sg13g2::$model w $w l $l nf 1 guard 0 \
        topc $top botc [expr {1 - $top}] viasrc $sd_via_coverage viadrn $sd_via_coverage]
    if {$cell eq ""} { error "the $model generator made no unit cell" }
    writeall force $cell
    set geometry [read_mag $cell.mag]
    set active {}
    foreach layer {hvpdiff hvndiff hvpdiffc hvndiffc hvpmos hvnmos} {
        foreach r [rects_of $geometry $layer] { set active [union $active $r] }
    }
    # Magic stores each Via1 strip as abutting tiles: merge the tall ones by
    # x overlap into the two source/drain columns.
    set strips {}
    foreach r [rects_of $geometry via1] {
        if {[lindex $r 3] - [lindex $r 1] > 0.5} { lappend strips $r }
    }
    set merged [merge_columns $strips]
    set columns {}
    set col_lo Inf
    set col_hi -Inf
    foreach r $merged {
        lassign $r x1 y1 x2 y2
        lappend columns [expr {($x1 + $x2) / 2.0}]
        set col_lo [expr {min($col_lo, $y1)}]
        set col_hi [expr {max($col_hi, $y2)}]
    }
    if {[llength $columns] != 2} { error "unit cell $cell: [llength $columns] source/drain columns, 2 expected" }
    set heads [rects_of $geometry polycont]
    if {[llength $heads] != 1} { error "unit cell $cell: [llength $heads] gate contacts, 1 expected" }
    lassign [lindex $heads 0] hx1 hy1 hx2 hy2
    set head [list [expr {($hx1 + $hx2) / 2.0}] [expr {($hy1 + $hy2) / 2.0}]]
    # The outermost shape on each side: the head's metal on the gate side,
    # the poly end on the other.
    lassign [dict get $geometry bbox] bx1 by1 bx2 by2
    set shapes {}
    foreach layer {poly polycont metal1 metal2 via1} { lappend shapes {*}[rects_of $geometry $layer] }
    set lowest Inf
    set highest -Inf
    foreach r $shapes {
        set lowest [expr {min($lowest, [lindex $r 1])}]
        set highest [expr {max($highest, [lindex $r 3])}]
    }
    set head_edge [expr {$top ? $highest : $lowest}]
    set far_edge [expr {$top ? $lowest : $highest}]
    set well {}
    foreach r [rects_of $geometry nwell] { set well [union $well $r] }
    set unit [dict create cell $cell active $active drain_x [lindex $columns 0] \
        source_x [lindex $columns 1] col_lo $col_lo col_hi $col_hi head $head \
        head_edge $head_edge far_edge $far_edge well $well gate_side $gate_side]
    dict set unit_cells $key $unit
    return $unit
}

# Finger pitch of a row: Activ width plus Act.b, rounded up to 0.01 um.
proc prim::finger_pitch {unit} {
    variable active_space
    lassign [dict get $unit active] x1 y1 x2 y2
    return [expr {ceil(($x2 - $x1 + $active_space) * 100.0 - 1e-6) / 100.0}]
}

# Strap nets of a row in the order drawn from the far side to the gate side:
# the first device's drain, the shared sources, the other drains; so that
# the two drains lie symmetric about the source strap.
proc prim::strap_nets {letters} {
    set drains {}
    set sources {}
    dict for {letter device} $letters {
        set d [dict get $device d]
        set s [dict get $device s]
        if {$d ni $drains} { lappend drains $d }
        if {$s ni $sources} { lappend sources $s }
    }
    return [concat [lrange $drains 0 0] $sources [lrange $drains 1 end]]
}

proc prim::gate_nets {letters} {
    set gates {}
    dict for {letter device} $letters {
        set g [dict get $device g]
        if {$g ni $gates} { lappend gates $g }
    }
    return $gates
}

# A row of unit fingers in local coordinates (finger 0's cell origin at 0,0),
# as a recipe that draw_row paints later at the row's place: pattern is a
# list of letters, D for a dummy; letters maps each other letter to
# {device NAME d NET g NET s NET}; dummy_net ties the dummies' gate, source
# and drain (the well's supply, on the ring); ring is nwell or psub; facing is
# the side of the routing channel (down: the row sits above the channel, so
# the gate contacts and buses are at the bottom).
# Drawn: one instance of the unit cell per finger, the drains' and sources'
# Metal3 straps across the row (a Via2 where a column meets its strap), one
# Metal3 bus per gate net outside the ring with a Metal2 stub from each
# finger's gate contact, the dummies tied to the ring in Metal1, the guard
# ring. Returns a dict: kind row, pattern, recipe lists (instances, shapes,
# stacks), ring_local, ring_kind, terminals, fingers, lengths, extent and
# offset (local coordinates + offset = top coordinates; place_row sets it).
proc prim::finger_row {name unit pattern letters dummy_net ring_kind facing} {
    if {[lindex $pattern 0] ne "D" || [lindex $pattern end] ne "D"} {
        error "row $name: pattern $pattern must begin and end with a dummy D"
    }
    set row [dict create kind row name $name pattern $pattern unit $unit letters $letters \
        pitch [finger_pitch $unit] toward [expr {$facing eq "down" ? -1 : 1}] \
        ring_kind $ring_kind dummy_net $dummy_net offset {0 0} \
        instances {} shapes {} stacks {} fingers {} lengths {} terminals {}]
    set row [row_fingers $row]
    set row [row_ring $row]
    set row [row_straps $row]
    set row [row_gates $row]
    set row [row_dummy_ties $row]
    set row [row_router_terminals $row]
    return [finger_row_extent $row]
}

# A row's route lengths per "net layer" (um), summed.
proc prim::add_length {row key length} {
    set sofar [expr {[dict exists $row lengths $key] ? [dict get $row lengths $key] : 0.0}]
    dict set row lengths $key [expr {$sofar + $length}]
    return $row
}

# The local x of finger i of a row.
proc prim::row_x {row i} {
    return [expr {$i * [dict get $row pitch]}]
}

# One instance of the unit cell per letter; the fingers' list {letter device
# x}; active: the indices of the non-dummy fingers, first_x and last_x theirs.
proc prim::row_fingers {row} {
    set pattern [dict get $row pattern]
    set letters [dict get $row letters]
    set last [expr {[llength $pattern] - 1}]
    set active {}
    for {set i 0} {$i <= $last} {incr i} {
        set x [row_x $row $i]
        set letter [lindex $pattern $i]
        dict lappend row instances [list [dict get $row unit cell] [dict get $row name]_f$i $x 0]
        if {$letter eq "D"} {
            if {$i != 0 && $i != $last} { error "row [dict get $row name]: a dummy inside the row" }
            dict lappend row fingers [list D dummy $x]
            continue
        }
        if {![dict exists $letters $letter]} { error "row [dict get $row name]: letter $letter has no device" }
        dict lappend row fingers [list $letter [dict get $letters $letter device] $x]
        lappend active $i
    }
    return [dict merge $row [dict create active $active last $last \
        first_x [row_x $row [lindex $active 0]] last_x [row_x $row [lindex $active end]]]]
}

# Guard ring centre line: its Activ ring_gap from the fingers' Activ at the
# sides, from the gate contacts and from the far poly ends; gate_y: the
# ring's side toward the channel.
proc prim::row_ring {row} {
    variable ring_gap
    variable ring_width
    set unit [dict get $row unit]
    set toward [dict get $row toward]
    lassign [dict get $unit active] ax1 ay1 ax2 ay2
    set reach [expr {$ring_gap + $ring_width / 2.0}]
    set gate_y [expr {[dict get $unit head_edge] + $toward * $reach}]
    set far_y [expr {[dict get $unit far_edge] - $toward * $reach}]
    set ring [list [snap [expr {$ax1 - $reach}]] [snap [expr {min($gate_y, $far_y)}]] \
        [snap [expr {[row_x $row [dict get $row last]] + $ax2 + $reach}]] [snap [expr {max($gate_y, $far_y)}]]]
    dict set row ring_local $ring
    dict set row ring_gate_y [lindex $ring [expr {$toward < 0 ? 1 : 3}]]
    return $row
}

# The y of each strap between col_lo and col_hi (the source/drain columns'
# Via1 span), the first net farthest from the channel; an error when the
# straps with their via pads do not fit (a track and M3.b, 0.21 um, each).
proc prim::strap_ys {name nets col_lo col_hi toward} {
    variable track_width
    set count [llength $nets]
    set span [expr {$col_hi - $col_lo}]
    if {$span / $count < $track_width + 0.21 - 1e-9} {
        error "row $name: $count straps do not fit on fingers whose contacts span [format %.3f $span] um (at least [format %.2f [expr {$count * ($track_width + 0.21)}]] um needed)"
    }
    set ys [dict create]
    set j 0
    foreach net $nets {
        set frac [expr {($j + 0.5) / $count}]
        dict set ys $net [snap [expr {$toward < 0 ? $col_hi - $frac * $span : $col_lo + $frac * $span}]]
        incr j
    }
    return $ys
}

# Straps: one Metal3 line per drain and source net across the active
# fingers, a Via2 stack where a column meets its net's strap.
proc prim::row_straps {row} {
    variable pad
    variable track_width
    set unit [dict get $row unit]
    set letters [dict get $row letters]
    set drain_x [dict get $unit drain_x]
    set source_x [dict get $unit source_x]
    set x1 [expr {[dict get $row first_x] + $drain_x - $pad / 2.0}]
    set x2 [expr {[dict get $row last_x] + $source_x + $pad / 2.0}]
    set nets [strap_nets $letters]
    set strap_y [strap_ys [dict get $row name] $nets [dict get $unit col_lo] [dict get $unit col_hi] [dict get $row toward]]
    dict for {net y} $strap_y {
        dict lappend row shapes [list m3 $x1 [expr {$y - $track_width / 2.0}] $x2 [expr {$y + $track_width / 2.0}]]
        set row [add_length $row "$net metal3" [expr {$x2 - $x1}]]
    }
    foreach i [dict get $row active] {
        set x [row_x $row $i]
        set device [dict get $letters [lindex [dict get $row pattern] $i]]
        dict lappend row stacks [list [expr {$x + $drain_x}] [dict get $strap_y [dict get $device d]] 2 3]
        dict lappend row stacks [list [expr {$x + $source_x}] [dict get $strap_y [dict get $device s]] 2 3]
    }
    dict set row strap_nets $nets
    dict set row strap_y $strap_y
    return $row
}

# Gates: one Metal3 bus per gate net outside the ring, a Metal2 stub from
# each active finger's gate contact to its bus with a Via2 stack there.
proc prim::row_gates {row} {
    variable pad
    variable track_width
    variable bus_offset
    variable bus_pitch
    variable stub_width
    set letters [dict get $row letters]
    lassign [dict get $row unit head] head_x head_y
    set first_x [dict get $row first_x]
    set last_x [dict get $row last_x]
    set bus_y [dict create]
    set j 0
    foreach net [gate_nets $letters] {
        set y [snap [expr {[dict get $row ring_gate_y] + [dict get $row toward] * ($bus_offset + $j * $bus_pitch)}]]
        dict set bus_y $net $y
        dict lappend row shapes [list m3 [expr {$first_x - $pad / 2.0}] [expr {$y - $track_width / 2.0}] \
            [expr {$last_x + $pad / 2.0}] [expr {$y + $track_width / 2.0}]]
        set row [add_length $row "$net metal3" [expr {$last_x - $first_x + $pad}]]
        incr j
    }
    foreach i [dict get $row active] {
        set x [expr {[row_x $row $i] + $head_x}]
        set g [dict get $letters [lindex [dict get $row pattern] $i] g]
        set by [dict get $bus_y $g]
        dict lappend row shapes [list m2 [expr {$x - $stub_width / 2.0}] [expr {min($head_y, $by)}] \
            [expr {$x + $stub_width / 2.0}] [expr {max($head_y, $by)}]]
        dict lappend row stacks [list $x $by 2 3]
        set row [add_length $row "$g metal2" [expr {abs($by - $head_y)}]]
    }
    dict set row bus_y $bus_y
    return $row
}

# Dummies (the first and the last finger): the gate tied down to the ring's
# Metal1, source and drain by a Metal1 bar to the ring's side.
proc prim::row_dummy_ties {row} {
    variable stub_width
    variable tie_width
    set unit [dict get $row unit]
    lassign [dict get $unit head] head_x head_y
    lassign [dict get $row ring_local] rx1 ry1 rx2 ry2
    set ring_gate_y [dict get $row ring_gate_y]
    set mid_y [expr {([dict get $unit col_lo] + [dict get $unit col_hi]) / 2.0}]
    set bar_y1 [expr {$mid_y - $tie_width / 2.0}]
    set bar_y2 [expr {$mid_y + $tie_width / 2.0}]
    foreach i [list 0 [dict get $row last]] {
        set x [row_x $row $i]
        dict lappend row shapes [list m1 [expr {$x + $head_x - $stub_width / 2.0}] [expr {min($head_y, $ring_gate_y)}] \
            [expr {$x + $head_x + $stub_width / 2.0}] [expr {max($head_y, $ring_gate_y)}]]
        if {$i == 0} {
            dict lappend row shapes [list m1 $rx1 $bar_y1 [expr {$x + [dict get $unit source_x] + 0.15}] $bar_y2]
        } else {
            dict lappend row shapes [list m1 [expr {$x + [dict get $unit drain_x] - 0.15}] $bar_y1 $rx2 $bar_y2]
        }
    }
    return $row
}

# Terminals for the channel router, local coordinates: each strap and bus
# over the active fingers, the ring's body stack beyond the last dummy (no
# gate stub there).
proc prim::row_router_terminals {row} {
    variable body_offset
    set unit [dict get $row unit]
    set first_x [dict get $row first_x]
    set last_x [dict get $row last_x]
    foreach net [dict get $row strap_nets] {
        dict lappend row terminals [list $net m3 [expr {$first_x + [dict get $unit drain_x]}] \
            [expr {$last_x + [dict get $unit source_x]}] [dict get $row strap_y $net]]
    }
    dict for {net y} [dict get $row bus_y] {
        dict lappend row terminals [list $net m3 $first_x $last_x $y]
    }
    lassign [dict get $row ring_local] rx1 ry1 rx2 ry2
    set ring_gate_y [dict get $row ring_gate_y]
    dict lappend row terminals [list [dict get $row dummy_net] ring \
        [expr {[row_x $row [dict get $row last]] + [lindex [dict get $unit head] 0] + 0.6}] [expr {$rx2 + 1.0}] \
        [expr {$ring_gate_y + [dict get $row toward] * $body_offset}] \
        ring_y $ring_gate_y ring_x1 $rx1 ring_x2 $rx2]
    return $row
}

# Extent: the ring with its well surround, the buses, the body stack.
proc prim::finger_row_extent {row} {
    variable ring_width
    variable ring_well_surround
    set ring [dict get $row ring_local]
    set outer [expr {$ring_width / 2.0 + ([dict get $row ring_kind] eq "nwell" ? $ring_well_surround : 0.0) + 0.3}]
    set extent [grow $ring $outer]
    set far_bus [lindex [dict values [dict get $row bus_y]] end]
    dict set row extent [union $extent [list [lindex $extent 0] [expr {$far_bus - 0.7}] \
        [expr {[lindex $ring 2] + 1.4}] [expr {$far_bus + 0.7}]]]
    return $row
}

# Paints a row recipe at its offset.
proc prim::draw_row {row} {
    lassign [dict get $row offset] dx dy
    foreach inst [dict get $row instances] {
        lassign $inst cell use x y
        set px [snap [expr {$x + $dx}]]
        set py [snap [expr {$y + $dy}]]
        box values [um $px] [um $py] [um $px] [um $py]
        getcell $cell child 0 0 parent [um $px] [um $py]
        identify $use
    }
    guard_ring [shift [dict get $row ring_local] $dx $dy] [dict get $row ring_kind]
    foreach shape [dict get $row shapes] {
        lassign $shape layer x1 y1 x2 y2
        paint_rect $layer {*}[shift [list $x1 $y1 $x2 $y2] $dx $dy]
    }
    foreach stack [dict get $row stacks] {
        lassign $stack x y lo hi
        via_stack [expr {$x + $dx}] [expr {$y + $dy}] $lo $hi
    }
}

# The row's terminals for the channel router, at its offset.
proc prim::row_terminals {name} {
    variable devices
    set row [dict get $devices $name]
    lassign [dict get $row offset] dx dy
    foreach t [dict get $row terminals] {
        lassign $t net kind xlo xhi y
        set extra [lrange $t 5 end]
        if {$kind eq "ring"} {
            dict set extra ring_y [expr {[dict get $extra ring_y] + $dy}]
            dict set extra ring_x1 [expr {[dict get $extra ring_x1] + $dx}]
            dict set extra ring_x2 [expr {[dict get $extra ring_x2] + $dx}]
        }
        add_terminal $name $net $net $kind [expr {$xlo + $dx}] [expr {$xhi + $dx}] [expr {$y + $dy}] {*}$extra
    }
}

# A Magic label (not a port) naming net on a Metal3 rectangle.
proc prim::net_label {net x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $net c m3
}
