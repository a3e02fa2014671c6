# Layout stage: the parameters handed to Magic, a real run on a copy of the
# repository, and the failures the stage must not pass over (Magic exiting
# non-zero, Magic writing nothing, a finger width off the generator's grid).
# The primitives of layout/primitives.tcl: their test cells
# (layout/primitive_cells.tcl) drawn by Magic, checked by the kit's KLayout
# DRC (0 violations) and read back from the GDS (tests/cases/read_primitives.py).
source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval layout_test {}

# A stand-in for magic in its own folder: a shell script with the given body.
proc layout_test::fake_magic {dir body} {
    file mkdir $dir
    set path [kosta::write_file [file join $dir magic] "#!/bin/sh\n$body\n"]
    file attributes $path -permissions 0755
    return $dir
}

# Runs kosta::layout::run in this process with PATH led by $bin_dir and the
# build folder moved to a scratch folder; returns {code message}.
proc layout_test::run_with_path {name bin_dir} {
    set saved_path $::env(PATH)
    set ::env(PATH) "$bin_dir:$saved_path"
    kosta_test::with_build [kosta_test::scratch $name] {
        set code [catch {kosta::layout::run sc_buffer_1p} message]
    }
    set ::env(PATH) $saved_path
    return [list $code $message]
}

test layout-params-1 {params.tcl names every device of the topology with the variant's size, pins in order, the quiet nets} -body {
    set variant [kosta::load_variant sc_buffer_1p]
    set text [kosta::layout::params_text sc_buffer_1p $variant]
    eval $text
    set wrong {}
    foreach {name model nets size} [dict get $kosta_layout devices] {
        if {$model ne [kosta::topology::model_of $name]} { lappend wrong "$name model" }
        if {$size ne [dict get $variant devices $name]} { lappend wrong "$name size" }
    }
    list [dict get $kosta_layout pins] [expr {[llength [dict get $kosta_layout devices]] / 4}] $wrong \
        [dict get $kosta_layout quiet_nets]
} -result {{inp inn out vdd vss ibias} 11 {} ibias}

test layout-real-1 {bin/kosta layout on a copy writes the .mag and the GDS} -body {
    set copy [kosta_test::copy_repo layout_real]
    lassign [kosta_test::kosta $copy layout sc_buffer_1p] code output
    set dir [file join $copy build sc_buffer_1p layout]
    list $code [file size [file join $dir sc_buffer_1p.mag]] [file size [file join $dir sc_buffer_1p.gds]] \
        [regexp {substrate ring [0-9.]+ x [0-9.]+ um} $output]
} -match regexp -result {^0 [1-9][0-9]* [1-9][0-9]* 1$}

test layout-magic-exit-1 {Magic exiting non-zero fails the stage} -body {
    set bin [layout_test::fake_magic [file join [kosta_test::scratch layout_magic_exit_bin] bin] "exit 3"]
    lassign [layout_test::run_with_path layout_magic_exit $bin] code message
    list $code [string match "magic exited 3 in *" $message]
} -result {1 1}

test layout-magic-silent-1 {Magic exiting 0 without writing a layout fails the stage} -body {
    set bin [layout_test::fake_magic [file join [kosta_test::scratch layout_magic_silent_bin] bin] "exit 0"]
    lassign [layout_test::run_with_path layout_magic_silent $bin] code message
    list $code [string match "*did not report a written layout*" $message]
} -result {1 1}

test layout-finger-grid-1 {a pair width whose per-finger value is off the 0.01 um grid is refused} -body {
    set copy [kosta_test::copy_repo layout_finger_grid]
    set text [kosta::read_file [file join $copy sizes sc_buffer_1p.tcl]]
    # M1 and M2 together: the pair's two devices must be equal to be drawn.
    foreach device {M1 M2} {
        set changed [regsub "$device \\{w \[0-9.\]+ l (\[0-9.\]+) nf 4\\}" $text "$device \{w 48.02 l \\1 nf 4\}" text]
        if {!$changed} { error "$device's size (4 fingers) was not found in sizes/sc_buffer_1p.tcl" }
    }
    kosta::write_file [file join $copy sizes sc_buffer_1p.tcl] $text
    lassign [kosta_test::kosta $copy layout sc_buffer_1p] code output
    list $code [regexp {M1: w/nf = 12.005 um is not on the 0.01 um grid} $output]
} -result {1 1}

# ---------------------------------------------------------------- primitives

# The primitives' test cells drawn once in a scratch folder; returns the GDS.
proc layout_test::primitives_gds {} {
    variable primitives_gds
    if {![info exists primitives_gds]} {
        kosta::set_tool_env
        set primitives_gds [kosta::layout::primitive_cells [kosta_test::scratch layout_primitives]]
    }
    return $primitives_gds
}

# What read_primitives.py reads back: a dict "cell figure" -> value.
proc layout_test::read_back {gds} {
    set text [exec $::env(PYTHON_EXE) [file join $::kosta_test_root tests cases read_primitives.py] $gds]
    set figures [dict create]
    foreach line [split [string trim $text] \n] {
        if {[llength $line] != 3} { error "read_primitives.py: unparsed line: $line" }
        lassign $line cell figure value
        dict set figures "$cell $figure" $value
    }
    return $figures
}

test layout-primitives-drc-1 {every primitive's test cell passes the kit's KLayout DRC (main, antenna, extra rules with LU.a/LU.b): 0 violations} -body {
    set gds [layout_test::primitives_gds]
    set dir [kosta_test::scratch layout_primitives_drc]
    set code [kosta::drc::run_deck $dir $gds primitives]
    set result [kosta::drc::judge [file join $dir primitives_primitives_full.lyrdb]]
    list $code [dict get $result verdict] [dict get $result total] [kosta::drc::check_logs $dir primitives $code]
} -result {0 PASS 0 {}}

test layout-primitives-read-1 {each primitive's test cell read back from the GDS holds what it was asked to draw} -body {
    set f [layout_test::read_back [layout_test::primitives_gds]]
    set wrong {}
    foreach {key want} {
        "prim_via_stack via1_polygons" 1 "prim_via_stack via4_polygons" 1
        "prim_via_stack metal1_polygons" 1 "prim_via_stack metal5_polygons" 1
        "prim_track metal4_polygons" 2 "prim_track via3_polygons" 4
        "prim_ring_nwell activ_rings" 1 "prim_ring_nwell ring_holes" 1 "prim_ring_nwell nwell_polygons" 1
        "prim_ring_psub activ_rings" 1 "prim_ring_psub ring_holes" 1 "prim_ring_psub nwell_polygons" 0
        "prim_row_pmos channels" 6 "prim_row_pmos channel_rows" 1 "prim_row_pmos channel_pitches" 1
        "prim_row_pmos activ_rings" 1 "prim_row_pmos ring_holes" 1 "prim_row_pmos nwell_polygons" 1
        "prim_row_nmos channels" 6 "prim_row_nmos channel_rows" 1 "prim_row_nmos channel_pitches" 1
        "prim_row_nmos activ_rings" 1 "prim_row_nmos nwell_polygons" 0
        "prim_pin pin_texts" sig "prim_pin pin_shapes" 1
    } {
        if {![dict exists $f $key]} { lappend wrong "$key: not read back" } elseif {[dict get $f $key] ne $want} {
            lappend wrong "$key: [dict get $f $key], $want expected"
        }
    }
    # Every ring is contacted: contacts on the ring cells beyond the finger's own.
    foreach cell {prim_ring_nwell prim_ring_psub} {
        if {[dict get $f "$cell contacts"] < 40} { lappend wrong "$cell: [dict get $f "$cell contacts"] contacts" }
    }
    set wrong
} -result {}

test layout-primitives-read-2 {a garbled primitives GDS is not read back as a pass} -body {
    set path [file join [kosta_test::scratch layout_primitives_garbled] primitives.gds]
    kosta::write_file $path "not a GDS file\n"
    catch {layout_test::read_back $path} message
    list [catch {layout_test::read_back $path}] [expr {[string length $message] > 0}]
} -result {1 1}

test layout-row-straps-1 {a finger too short for its straps is refused with the reason, not drawn} -body {
    set copy [kosta_test::copy_repo layout_short_finger]
    set text [kosta::read_file [file join $copy sizes sc_buffer_1p.tcl]]
    if {![regsub {M3 \{w [0-9.]+ l ([0-9.]+) nf 2\}} $text "M3 \{w 2.4 l \\1 nf 2\}" text]} { error "M3 not found" }
    if {![regsub {M4 \{w [0-9.]+ l ([0-9.]+) nf 2\}} $text "M4 \{w 2.4 l \\1 nf 2\}" text]} { error "M4 not found" }
    kosta::write_file [file join $copy sizes sc_buffer_1p.tcl] $text
    lassign [kosta_test::kosta $copy layout sc_buffer_1p] code output
    list $code [regexp {row load: 3 straps do not fit on fingers} $output]
} -result {1 1}

# The strap rule of a finger row (prim::strap_ys, pure Tcl): each strap needs
# a 0.4 um track and M3.b (0.21 um), 0.61 um of the columns' span. At
# exactly that span the straps are placed; 0.005 um (one grid step) less is
# refused with the reason. Both orders of facing give the far net first.
if {[info procs ::prim::strap_ys] eq ""} { source [file join $kosta_test_root layout primitives.tcl] }
test layout-strap-limit-1 {three straps on a column span of exactly 3 x 0.61 um are placed, first net farthest from the channel, for either facing} -body {
    lmap toward {-1 1} { dict map {net y} [prim::strap_ys row {a b c} 0.0 1.83 $toward] { format %.3f $y } }
} -result {{a 1.525 b 0.915 c 0.305} {a 0.305 b 0.915 c 1.525}}

test layout-strap-limit-2 {three straps on a span one grid step (0.005 um) short of 3 x 0.61 um are refused, naming the row and the span} -body {
    prim::strap_ys load {a b c} 0.0 1.825 -1
} -returnCodes error -result {row load: 3 straps do not fit on fingers whose contacts span 1.825 um (at least 1.83 um needed)}

test layout-pair-unequal-1 {a pair whose two devices differ is refused, naming both} -body {
    set copy [kosta_test::copy_repo layout_pair_unequal]
    set text [kosta::read_file [file join $copy sizes sc_buffer_1p.tcl]]
    if {![regsub {M2 \{w ([0-9.]+) l} $text "M2 \{w 40 l" text]} { error "M2 not found" }
    kosta::write_file [file join $copy sizes sc_buffer_1p.tcl] $text
    lassign [kosta_test::kosta $copy layout sc_buffer_1p] code output
    list $code [regexp {group pair: M1 and M2 differ} $output]
} -result {1 1}

cleanupTests
