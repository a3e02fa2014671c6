# Layout stage: Magic draws the block with layout/two_stage.tcl (placement)
# and layout/primitives.tcl (the drawing) from the
# variant's sizes and lib/topology.tcl. This file writes the sizes into the
# run folder (params.tcl), runs Magic there and checks that the .mag and the
# GDS came out.

namespace eval kosta::layout {}

proc kosta::layout::magicrc {} {
    return [file join [kosta::kit_dir] libs.tech magic ihp-sg13g2.magicrc]
}

# params.tcl: the variant name, the pins in subcircuit order, the quiet nets
# (kept beside vdd in the routing channel), the matching groups and one entry per device
# {name model nets size}; no machine paths.
proc kosta::layout::params_text {variant_name variant} {
    set sizes [dict get $variant devices]
    set devices {}
    foreach {name model terminals} [kosta::topology::devices] {
        if {![dict exists $sizes $name]} { error "variant $variant_name has no size for device $name" }
        append devices "        [list $name $model $terminals [dict get $sizes $name]]\n"
    }
    return [join [list \
        "# Written by bin/kosta layout $variant_name from sizes/$variant_name.tcl and lib/topology.tcl;" \
        "# read by layout/two_stage.tcl in this folder." \
        "set kosta_layout \{" \
        "    variant [list $variant_name]" \
        "    pins [list [kosta::topology::pins]]" \
        "    quiet_nets [list [kosta::topology::quiet_nets]]" \
        "    groups [list [kosta::topology::groups]]" \
        "    devices \{" \
        "$devices    \}" \
        "\}" ""] \n]
}

# Fresh build/<variant>/layout/, Magic run there; returns the GDS path.
# A non-zero exit of Magic, a missing or empty .mag or GDS is an error.
proc kosta::layout::run {variant_name} {
    set variant [kosta::load_variant $variant_name]
    kosta::require_tool magic
    set dir [kosta::fresh_dir [kosta::build_dir $variant_name layout]]
    kosta::write_file [file join $dir params.tcl] [params_text $variant_name $variant]
    set script [file join [kosta::root] layout two_stage.tcl]
    if {[catch {kosta::run_logged $dir magic.log magic -dnull -noconsole -rcfile [magicrc] $script} message]} {
        # Name the script's own reason when it gave one.
        set reason ""
        catch {regexp -line {^KOSTA layout FAILED: (.*)$} [kosta::read_file [file join $dir magic.log]] -> reason}
        if {$reason ne ""} { error "layout/two_stage.tcl failed: $reason (see [file join $dir magic.log])" }
        error $message
    }
    set log [kosta::read_file [file join $dir magic.log]]
    if {![string match "*KOSTA layout written*" $log]} {
        error "Magic did not report a written layout (see [file join $dir magic.log])"
    }
    foreach ext {mag gds} {
        set path [file join $dir $variant_name.$ext]
        if {![file exists $path] || [file size $path] == 0} {
            error "Magic wrote no $variant_name.$ext (see [file join $dir magic.log])"
        }
    }
    if {[regexp {KOSTA layout \S+ ring (\S+ x \S+ um)} $log -> size]} {
        puts "layout: $variant_name drawn, substrate ring $size"
    }
    puts "layout: [file join $dir $variant_name.gds]"
    # The layout's PNG in the variant's report folder (kosta::layout_figures::report_dir).
    puts "layout: image [kosta::layout_figures::render $variant_name]"
    return [file join $dir $variant_name.gds]
}

# The primitives' test cells (layout/primitive_cells.tcl) drawn by Magic in
# dir; returns the GDS path (top cell primitives). A non-zero exit, a
# missing report line or a missing GDS is an error.
proc kosta::layout::primitive_cells {dir} {
    kosta::require_tool magic
    file mkdir $dir
    set script [file join [kosta::root] layout primitive_cells.tcl]
    kosta::run_logged $dir magic.log magic -dnull -noconsole -rcfile [magicrc] $script
    set log [kosta::read_file [file join $dir magic.log]]
    set gds [file join $dir primitives.gds]
    if {![string match "*KOSTA primitives written*" $log] || ![file exists $gds] || [file size $gds] == 0} {
        error "Magic did not write the primitives' test cells (see [file join $dir magic.log])"
    }
    return $gds
}
