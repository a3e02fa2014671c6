# Magic script: one test cell per primitive of layout/primitives.tcl, each
# drawn on its own and placed apart in the top cell primitives, written to
# primitives.gds in the run folder. tests/layout.test runs the kit's KLayout
# DRC on it (every cell must be clean) and reads each cell back.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc primitive_cells.tcl
#
# Cells (the primitive each exercises):
#   prim_via_stack   via_stack from Metal1 to Metal5 (pads on every level)
#   prim_track       a Metal3 track and two Metal4 drops onto it (draw_drop)
#   prim_ring_nwell  guard_ring nwell: n+ tap in an n-well around one hv PMOS finger
#   prim_ring_psub   guard_ring psub: p+ substrate tap around one hv NMOS finger
#   prim_row_pmos    finger_row + draw_row: hv PMOS D A B B A D, 4 um x 1 um
#                    fingers, gate contacts and buses at the bottom, n+ ring
#   prim_row_nmos    the same for hv NMOS facing up, p+ ring, one gate net
#   prim_pin         draw_pins: a Metal3 track brought out to a port stub
# Each cell prints one line "KOSTA primitive CELL ..." with what it drew.

source [file join [file dirname [file normalize [info script]]] primitives.tcl]

namespace eval cells {}

# A fresh cell to draw in; the primitives paint into the loaded cell.
proc cells::start {name} {
    set prim::devices [dict create]
    set prim::drops {}
    set prim::terminals {}
    load $name
}

proc cells::via_stack {} {
    start prim_via_stack
    prim::via_stack 0 0 1 5
    puts "KOSTA primitive prim_via_stack levels 1 5 at 0 0"
}

proc cells::track {} {
    start prim_track
    prim::paint_rect m3 -0.2 -0.2 6.2 0.2
    foreach x {0.5 5.5} {
        prim::via_stack $x 3.0 3 4
        prim::draw_drop $x 3.0 0.0
    }
    puts "KOSTA primitive prim_track metal3 0 drops 2"
}

# The ring around one hv finger (an hv ring alone is not a real case: its
# thick-oxide loop alone is narrower than TGO.f allows).
proc cells::ring {kind model} {
    start prim_ring_$kind
    set unit [prim::unit_cell $model 4.00 1 bottom]
    load prim_ring_$kind
    box values 0um 0um 0um 0um
    getcell [dict get $unit cell] child 0 0 parent 0um 0um
    identify finger
    lassign [dict get $unit active] x1 y1 x2 y2
    set gap [expr {$prim::ring_gap + $prim::ring_width / 2.0}]
    set ring [list [prim::snap [expr {$x1 - $gap}]] [prim::snap [expr {[dict get $unit head_edge] - $gap}]] \
        [prim::snap [expr {$x2 + $gap}]] [prim::snap [expr {[dict get $unit far_edge] + $gap}]]]
    prim::guard_ring $ring $kind
    puts "KOSTA primitive prim_ring_$kind ring $ring"
}

# A finger row of model, its gate contacts toward facing.
proc cells::row {name model w l facing letters} {
    start $name
    set unit [prim::unit_cell $model $w $l [expr {$facing eq "down" ? "bottom" : "top"}]]
    load $name
    set row [prim::finger_row $name $unit {D A B B A D} $letters \
        [expr {$model eq "sg13_hv_pmos" ? "vdd" : "vss"}] \
        [expr {$model eq "sg13_hv_pmos" ? "nwell" : "psub"}] $facing]
    prim::draw_row $row
    dict set prim::devices $name $row
    prim::row_terminals $name
    # Each terminal stacked up to Metal4 where the router would take it.
    foreach t $prim::terminals {
        set x [dict get $t xlo]
        if {[dict get $t kind] eq "ring"} {
            prim::draw_terminal_stack $t $x
        } else {
            prim::via_stack $x [dict get $t y] 3 4
        }
    }
    puts "KOSTA primitive $name fingers [llength [dict get $row fingers]] pattern [join [dict get $row pattern] {}] terminals [llength $prim::terminals]"
}

proc cells::pin {} {
    start prim_pin
    set track_y [dict create sig 0.0]
    set track_w [dict create sig 0.4]
    set spans [dict create sig {3.0}]
    prim::paint_rect m3 2.6 -0.2 3.4 0.2
    prim::draw_pins {sig} 1.0 $track_y $track_w $spans
    puts "KOSTA primitive prim_pin port sig"
}

if {[catch {
    random seed 1
    cellname rename (UNNAMED) primitives
    cells::via_stack
    cells::track
    cells::ring nwell sg13_hv_pmos
    cells::ring psub sg13_hv_nmos
    cells::row prim_row_pmos sg13_hv_pmos 4.00 1 down \
        {A {device MA d da g ga s sab} B {device MB d db g gb s sab}}
    cells::row prim_row_nmos sg13_hv_nmos 4.00 1 up \
        {A {device MA d da g g s vss} B {device MB d db g g s vss}}
    cells::pin
    load primitives
    set x 0
    foreach cell {prim_via_stack prim_track prim_ring_nwell prim_ring_psub prim_row_pmos prim_row_nmos prim_pin} {
        box values [prim::um $x] 0um [prim::um $x] 0um
        getcell $cell child 0 0 parent [prim::um $x] 0um
        identify $cell
        set x [expr {$x + 40}]
    }
    writeall force
    gds write primitives.gds
    puts "KOSTA primitives written primitives.gds"
} message]} {
    puts stderr "KOSTA primitives FAILED: $message"
    puts stderr $::errorInfo
    exit 1
}
exit 0
