# Magic script: the placement of the two-stage Miller op-amp of
# lib/topology.tcl with the sizes of one variant. kosta::layout::run
# (lib/layout.tcl) writes params.tcl into the run folder and starts, in that
# folder,
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc two_stage.tcl
# The drawing itself is done by the primitives of layout/primitives.tcl.
#
# What it places, from the matching groups of lib/topology.tcl:
#   upper row (above the routing channel): the input pair M1/M2 as unit
#     fingers D ABBA..ABBA D in one row inside an n+ guard ring in the n-well
#     (vdd); the bias mirror M6, M7, M8, each a kit device whose every
#     finger is the unit (M6's finger), each with its own n+ ring;
#   lower row: the load mirror M3/M4 as unit fingers D ABBA..ABBA D inside a
#     p+ substrate ring (vss); the second stage M5 with its own p+ ring; Rz
#     and Cc side by side (the Miller strip from stage1 to out); the bypass
#     M9 at the far end, away from the pair.
# Every terminal reaches its net's Metal3 track in the channel between the
# rows by a Metal4 drop; the quiet net ibias runs next to vdd. A Metal1
# substrate ring (the kit's lv p-tap ring) surrounds the block, tied to the
# ground net. The six pins are Metal3 stubs left of that ring, labelled as
# ports in the order of params.tcl; the internal nets carry plain labels.

source [file join [file dirname [file normalize [info script]]] primitives.tcl]

namespace eval two_stage {
    # Which groups go in which row, left to right (bypass: a group's bypass
    # device, placed on its own).
    variable upper_row {pair bias}
    variable lower_row {load second miller bypass}
}

# The letters of a common-centroid row: D, then A B B A repeated, then D;
# each device gets half of the pattern's fingers.
proc two_stage::centroid_pattern {fingers_each} {
    if {$fingers_each < 2 || $fingers_each % 2} {
        error "a common-centroid row needs an even finger count per device, not $fingers_each"
    }
    set pattern D
    for {set i 0} {$i < $fingers_each / 2} {incr i} { lappend pattern A B B A }
    lappend pattern D
    return $pattern
}

proc two_stage::device_entry {device_list name} {
    foreach {n model nets size} $device_list {
        if {$n eq $name} { return [list $model $nets $size] }
    }
    error "no device $name in params.tcl"
}

# A common-centroid group as a finger row (primitives finger_row).
proc two_stage::centroid_row {group_name group device_list facing} {
    lassign [dict get $group devices] dev_a dev_b
    lassign [device_entry $device_list $dev_a] model nets_a size_a
    lassign [device_entry $device_list $dev_b] model_b nets_b size_b
    if {$model ne $model_b || $size_a ne $size_b} {
        error "group $group_name: $dev_a and $dev_b differ ($model $size_a, $model_b $size_b)"
    }
    set nf [dict get $size_a nf]
    set finger_w [expr {[dict get $size_a w] / double($nf)}]
    if {abs($finger_w * 100 - round($finger_w * 100)) > 1e-6} {
        error "$dev_a: w/nf = $finger_w um is not on the 0.01 um grid the generator centres"
    }
    set unit [prim::unit_cell $model [format %.2f $finger_w] [dict get $size_a l] \
        [expr {$facing eq "down" ? "bottom" : "top"}]]
    set letters [dict create]
    foreach letter {A B} device [list $dev_a $dev_b] nets [list $nets_a $nets_b] {
        lassign $nets d g s
        dict set letters $letter [dict create device $device d $d g $g s $s]
    }
    return [prim::finger_row $group_name $unit [centroid_pattern $nf] $letters \
        [dict get $group dummy] [dict get $group ring] $facing]
}

# The names placed in one row, left to right; rows are built, devices
# generated.
proc two_stage::fill_row {groups names device_list facing} {
    set placed {}
    foreach what $names {
        if {$what eq "bypass"} {
            dict for {gname group} $groups {
                if {[dict exists $group bypass]} {
                    set name [dict get $group bypass]
                    prim::generate_device $name {*}[lreplace [device_entry $device_list $name] 1 1]
                    lappend placed $name
                }
            }
            continue
        }
        set group [dict get $groups $what]
        switch -- [dict get $group style] {
            common_centroid {
                dict set prim::devices $what [centroid_row $what $group $device_list $facing]
                lappend placed $what
            }
            default {
                foreach name [dict get $group devices] {
                    prim::generate_device $name {*}[lreplace [device_entry $device_list $name] 1 1]
                    lappend placed $name
                }
            }
        }
    }
    return $placed
}

# Straps, pads and terminal entries of every placed device and row.
proc two_stage::prepare_terminals {names device_list facing} {
    foreach name $names {
        set f [dict get $prim::devices $name]
        if {[dict get $f kind] eq "row"} {
            prim::draw_row $f
            prim::row_terminals $name
            continue
        }
        lassign [device_entry $device_list $name] model nets
        switch -- $model {
            sg13_hv_nmos - sg13_hv_pmos { prim::draw_mos_straps $name; prim::mos_terminals $name $nets $facing }
            rppd { prim::draw_rppd_end_pads $name; prim::rppd_terminals $name $nets $facing }
            cap_cmim { prim::cap_terminals $name $nets $facing }
        }
    }
}

# What the rows drew, for the log: each row's pattern and pitch, and the
# length of each net's route inside the rows per layer.
proc two_stage::report_rows {names} {
    foreach name $names {
        set f [dict get $prim::devices $name]
        if {[dict get $f kind] ne "row"} continue
        lassign [dict get $f offset] dx dy
        puts "KOSTA layout row $name pattern [join [dict get $f pattern] {}] pitch [format %.2f [dict get $f pitch]] um"
        foreach finger [dict get $f fingers] {
            lassign $finger letter device x
            puts "KOSTA layout finger $name $letter $device x [format %.3f [expr {$x + $dx}]]"
        }
        dict for {key length} [dict get $f lengths] {
            puts "KOSTA layout route $name $key [format %.2f $length] um"
        }
    }
}

proc two_stage::build {params} {
    variable upper_row
    variable lower_row
    set variant [dict get $params variant]
    set pins [dict get $params pins]
    set device_list [dict get $params devices]
    set groups [dict get $params groups]
    lassign [prim::supply_nets $device_list] vdd vss

    # Fixed seed: the generated cells get the same names run after run.
    random seed 1
    cellname rename (UNNAMED) $variant
    load $variant

    set all_nets {}
    foreach {name model nets size} $device_list {
        foreach net $nets { if {$net ni $all_nets} { lappend all_nets $net } }
    }
    foreach pin $pins { if {$pin ni $all_nets} { error "pin $pin is on no device" } }
    set upper [fill_row $groups $upper_row $device_list down]
    set lower [fill_row $groups $lower_row $device_list up]

    set order [prim::net_track_order $all_nets [list $vdd $vss] [dict get $params quiet_nets]]
    lassign [prim::channel_tracks $order [list $vdd $vss]] track_y track_w channel_top
    prim::place_row $lower 0 -1.0 up
    prim::place_row $upper 0 [expr {$channel_top + 1.0}] down
    prepare_terminals $lower $device_list up
    prepare_terminals $upper $device_list down
    set spans [prim::route_drops $track_y]
    set block [prim::union [prim::union [prim::row_extent $upper] [prim::row_extent $lower]] \
        [prim::draw_tracks $order $track_y $track_w $spans]]
    # Internal nets named by a label at the left end of their track.
    foreach net $order {
        if {$net in $pins || ![dict exists $spans $net]} continue
        set x1 [expr {[lindex [lsort -real [dict get $spans $net]] 0] - $prim::pad}]
        set hw [expr {[dict get $track_w $net] / 2.0}]
        set y [dict get $track_y $net]
        prim::net_label $net $x1 [expr {$y - $hw}] [expr {$x1 + 0.4}] [expr {$y + $hw}]
    }

    # Substrate ring (the kit's lv p-tap ring) around everything; the vss
    # track is stacked down to its Metal1 where it crosses the left side.
    set ring [prim::grow $block $prim::ring_margin]
    lassign $ring rx1 ry1 rx2 ry2
    box values [prim::um $rx1] [prim::um $ry1] [prim::um $rx2] [prim::um $ry2]
    sg13g2::subconn_guard_draw
    prim::draw_pins $pins $rx1 $track_y $track_w $spans
    if {$vss ni $pins} {
        set vss_y [dict get $track_y $vss]
        set hw [expr {[dict get $track_w $vss] / 2.0}]
        prim::paint_rect m3 $rx1 [expr {$vss_y - $hw}] [lindex [lsort -real [dict get $spans $vss]] 0] [expr {$vss_y + $hw}]
    }
    prim::via_stack $rx1 [dict get $track_y $vss] 1 3
    report_rows [concat $upper $lower]
    return [dict create ring $ring]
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
