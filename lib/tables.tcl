# gm/ID tables of the hv devices (KOSTA requirements, "Release 1").
#
# kosta::tables::write runs benches/gmid_sweep.spice for sg13_hv_nmos and
# sg13_hv_pmos at each temperature of the corner set (spec/conditions.tcl), at
# the kit's typical section mos_tt of cornerMOShv.lib: a DC sweep of VGS from
# 0 to the supply in 5 mV steps, one instance per L and VDS (W 10 um, ng=1,
# source and bulk at 0). Each device and temperature has its own run folder
# build/tables/<device>/<temp> (temp written with m for minus: m40). From
# each instance's ids, gm, gds and cgg it finds, for each inversion level
# gm/ID = 2, 4, .., 20 S/A, the highest VGS where gm/ID reaches the level
# (the strong-inversion side) and interpolates ids, gm, gds, cgg and VGS
# linearly in VGS there; a level that the sweep does not bracket there (not
# reached, or still above the level at the sweep's end) has no row. The rows
# go to tables/<device>.txt, one per (temp, L, VDS, gm/ID), magnitudes for
# the pmos.
#
# The sizing flow reads them with kosta::tables::value (linear in VDS and in
# gm/ID between grid points), lengths, temperatures, vds_grid, gm_id_grid and
# row_for_gm_ro.

source [file join [kosta::root] spec conditions.tcl]

namespace eval kosta::tables {
    # The kit folder under $PDK_ROOT, and the section the tables are made at.
    variable kit_default ihp-sg13g2
    variable library cornerMOShv.lib
    variable section mos_tt
    # The kit file whose header states the hv models' valid L range.
    variable range_library sg13g2_moshv_parm.lib
    # device -> L grid in um. The ends are the models' valid range
    # (sg13g2_moshv_parm.lib: nmos 0.45 - 10 um, pmos 0.40 - 10 um);
    # write refuses a grid outside it.
    variable lengths {
        sg13_hv_nmos {0.45 0.6 0.8 1 1.2 1.5 2 3 5 10}
        sg13_hv_pmos {0.4 0.6 0.8 1 1.2 1.5 2 3 5 10}
    }
    variable width_um 10
    variable fingers 1
    variable vds_values {0.6 1.0 1.65 2.7}
    variable vgs_step 0.005
    variable levels {2 4 6 8 10 12 14 16 18 20}
    # The table's columns: four grid keys, then the values value can return.
    variable key_columns {temp_c l_um vds_v gm_id_s_a}
    variable value_columns {id_w_ua_um gm_w_us_um gm_ro ft_ghz cgg_w_ff_um vgs_v}
    # path -> {mtime size table}: tables read by the lookups.
    variable cache [dict create]
}

proc kosta::tables::devices {} {
    variable lengths
    return [dict keys $lengths]
}

proc kosta::tables::check_device {device} {
    if {$device ni [devices]} { error "no gm/ID table for device '$device' (tables exist for: [devices])" }
}

proc kosta::tables::columns {} {
    variable key_columns
    variable value_columns
    return [concat $key_columns $value_columns]
}

# The temperatures of the corner set, each once, ascending.
proc kosta::tables::corner_temperatures {} {
    set temps {}
    dict for {name corner} $kosta::conditions::corners { lappend temps [dict get $corner temp] }
    return [lsort -real -unique $temps]
}

# The kit's folder (kosta::kit_dir), this file's default kit when none is named.
proc kosta::tables::kit_dir {{kit ""}} {
    variable kit_default
    if {$kit eq ""} { set kit $kit_default }
    return [kosta::kit_dir $kit]
}

proc kosta::tables::kit_file {kit name} {
    set path [file join [kit_dir $kit] libs.tech ngspice models $name]
    if {![file readable $path]} { error "kit $kit has no $name (looked for $path)" }
    return $path
}

# The valid L range {min max} in um of a device's model, as the header of the
# kit's sg13g2_moshv_parm.lib states it ("Valid range for model: L = (0.45 -
# 10)um nmos" and the pmos line under it). Every statement of it in the file
# must agree.
proc kosta::tables::valid_lengths {device {kit ""}} {
    check_device $device
    set kind [lindex [split $device _] end]
    return [stated_range $kit L "\\s+$kind\\M" "L range for $kind"]
}

# A range "<quantity> = (low - high)um<after>" that the header of the kit's
# sg13g2_moshv_parm.lib states: {low high}, the same wherever it is stated;
# what names it in the errors.
proc kosta::tables::stated_range {kit quantity after what} {
    variable range_library
    set path [kit_file $kit $range_library]
    set pattern "$quantity\\s*=\\s*\\(\\s*(\[0-9.\]+)\\s*-\\s*(\[0-9.\]+)\\s*\\)\\s*um$after"
    set ranges [lsort -unique [lmap {- low high} [regexp -all -inline -line -- $pattern [kosta::read_file $path]] {
        list [expr {double($low)}] [expr {double($high)}]
    }]]
    if {[llength $ranges] == 0} { error "$path states no valid $what" }
    if {[llength $ranges] > 1} { error "$path states different valid ${what}s: $ranges" }
    return [lindex $ranges 0]
}

# The valid W range {min max} in um that the same header states for both hv
# models ("W = (0.30 - 10)um", one line under the two L lines). Every
# statement of it in the file must agree.
proc kosta::tables::valid_widths {{kit ""}} {
    return [stated_range $kit W "" "W range"]
}

# The L grid of a device (um), held against the model's valid range.
proc kosta::tables::length_grid {device {kit ""}} {
    variable lengths
    check_device $device
    set grid [dict get $lengths $device]
    lassign [valid_lengths $device $kit] low high
    foreach l $grid {
        if {$l < $low - 1e-9 || $l > $high + 1e-9} {
            error "$device: L $l um of the grid is outside the model's valid range $low to $high um"
        }
    }
    return $grid
}

# A number as part of a SPICE or folder name: 1.65 -> 1p65, -40 -> m40.
proc kosta::tables::tag {value} {
    return [string map {. p - m} $value]
}

proc kosta::tables::run_dir {device temp} {
    return [kosta::build_dir tables $device [tag $temp]]
}

proc kosta::tables::instance {l vds} {
    return "x_l[tag $l]_vd[tag $vds]"
}

proc kosta::tables::setup_text {device temp kit} {
    variable library
    variable section
    variable vgs_step
    return [join [list \
        "* Conditions of this run, written by kosta::tables::write: $device at $temp C, kit $kit." \
        ".lib $library $section" \
        ".temp $temp" \
        ".csparam vgs_max=$kosta::conditions::supply vgs_step=$vgs_step" ""] \n]
}

# The gate source, one instance per L and VDS with its drain source, and the
# .save lines. For the pmos the sources are reversed (gate and drain below
# the grounded source), so Vgs and the VDS values are magnitudes.
proc kosta::tables::devices_text {device kit} {
    variable vds_values
    variable width_um
    variable fingers
    set pmos [string match *pmos $device]
    set lines [list "* $device instances of this run, written by kosta::tables::write."]
    lappend lines [expr {$pmos ? "Vgs 0 g 0" : "Vgs g 0 0"}]
    foreach l [length_grid $device $kit] {
        foreach vds $vds_values {
            set name [instance $l $vds]
            set suffix [string range $name 1 end]
            set drain d$suffix
            lappend lines [expr {$pmos ? "Vd$suffix 0 $drain $vds" : "Vd$suffix $drain 0 $vds"}]
            lappend lines "$name $drain g 0 0 $device w=${width_um}u l=${l}u ng=$fingers"
            lappend lines ".save [join [lmap q {ids gm gds cgg} {string cat @n. $name .n $device \[ $q \]}]]"
        }
    }
    return "[join $lines \n]\n"
}

# A run folder for one device and temperature: the kit's .spiceinit,
# setup.spice, devices.spice and the deck.
proc kosta::tables::prepare_run {device temp kit} {
    set dir [kosta::fresh_dir [run_dir $device $temp]]
    file copy -force [file join [kit_dir $kit] libs.tech ngspice .spiceinit] [file join $dir .spiceinit]
    kosta::write_file [file join $dir setup.spice] [setup_text $device $temp $kit]
    kosta::write_file [file join $dir devices.spice] [devices_text $device $kit]
    file copy -force [file join [kosta::root] benches gmid_sweep.spice] [file join $dir gmid_sweep.spice]
    return $dir
}

# The vector of quantity q of instance name in a raw dict (ids is written as
# i(@n...[ids])).
proc kosta::tables::vector {vectors device name q} {
    set base "@n.$name.n$device\[$q\]"
    foreach key [list $base "i($base)"] {
        if {[dict exists $vectors $key]} { return [dict get $vectors $key] }
    }
    error "no vector $base in the sweep's raw data"
}

# Rows {temp l vds level ids gm gds cgg vgs} of one instance (magnitudes, SI
# units): at each level, the crossing of gm/ID down through the level at the
# highest VGS, each quantity linear in VGS between the two sweep points.
proc kosta::tables::level_rows {temp l vds vgs ids gm gds cgg} {
    variable levels
    set ratio [lmap i $ids g $gm { expr {abs($i) > 0 ? abs($g) / abs($i) : 0.0} }]
    set rows {}
    set last [expr {[llength $vgs] - 1}]
    foreach level $levels {
        # The highest sweep point where gm/ID reaches the level; it must
        # have a point above it where gm/ID is below the level.
        for {set k $last} {$k >= 0 && [lindex $ratio $k] < $level} {incr k -1} {}
        if {$k < 0 || $k == $last} continue
        set r0 [lindex $ratio $k]
        set r1 [lindex $ratio [expr {$k + 1}]]
        set f [expr {($r0 - $level) / ($r0 - $r1)}]
        set row [list $temp $l $vds $level]
        foreach values [list $ids $gm $gds $cgg $vgs] {
            set a [expr {abs([lindex $values $k])}]
            set b [expr {abs([lindex $values [expr {$k + 1}]])}]
            lappend row [expr {$a + $f * ($b - $a)}]
        }
        lappend rows $row
    }
    return $rows
}

# A table line from {temp l vds level ids gm gds cgg vgs} (SI units).
proc kosta::tables::format_row {row} {
    variable width_um
    lassign $row temp l vds level ids gm gds cgg vgs
    set pi [expr {acos(-1)}]
    return [format "%g %g %g %g %.5g %.5g %.5g %.5g %.5g %.5g" $temp $l $vds $level \
        [expr {$ids * 1e6 / $width_um}] [expr {$gm * 1e6 / $width_um}] [expr {$gm / $gds}] \
        [expr {$gm / (2 * $pi * $cgg) / 1e9}] [expr {$cgg * 1e15 / $width_um}] $vgs]
}

# The rows of one finished run folder (device at temp).
proc kosta::tables::run_rows {device temp dir kit} {
    variable vds_values
    set log [file join $dir gmid_sweep.log]
    set failure [kosta::sim::failure_line [kosta::read_file $log]]
    if {$failure ne ""} { error "$device at $temp C: $log reports: $failure" }
    set vectors [kosta::read_raw [file join $dir gmid_raw.txt]]
    if {![dict exists $vectors v(v-sweep)]} { error "$device at $temp C: no sweep vector in [file join $dir gmid_raw.txt]" }
    set vgs [dict get $vectors v(v-sweep)]
    set rows {}
    foreach l [length_grid $device $kit] {
        foreach vds $vds_values {
            set name [instance $l $vds]
            lappend rows {*}[level_rows $temp $l $vds $vgs \
                {*}[lmap q {ids gm gds cgg} { vector $vectors $device $name $q }]]
        }
    }
    return $rows
}

proc kosta::tables::table_text {device kit temps rows} {
    variable library
    variable section
    variable width_um
    variable fingers
    variable vds_values
    variable vgs_step
    variable levels
    set lines [list \
        "# gm/ID table of $device: kit $kit, section $section of $library, typical." \
        "# Written by `make tables` (kosta::tables::write, deck benches/gmid_sweep.spice)." \
        "# W $width_um um, nf $fingers (ng=$fingers), source and bulk at 0; DC sweep of VGS 0 to $kosta::conditions::supply V in [format %g [expr {$vgs_step * 1000}]] mV steps." \
        "# Temperatures [join $temps { }] C (the corner set of spec/conditions.tcl)." \
        "# VDS [join $vds_values { }] V; L [join [length_grid $device $kit] { }] um." \
        "# gm_id_s_a is the inversion-level axis ([join $levels { }] S/A): each quantity is interpolated linearly in VGS" \
        "# at the highest VGS where gm/ID reaches the level (strong-inversion side); a level not reached there has no row." \
        "# Units: id_w = ID/W uA/um, gm_w = gm/W uS/um, gm_ro = gm/gds, ft = gm/(2 pi Cgg) GHz, cgg_w = Cgg/W fF/um, VGS V."]
    if {[string match *pmos $device]} {
        lappend lines "# pmos: VGS, VDS and ID are magnitudes."
    }
    lappend lines "# columns: [join [columns] { }]"
    foreach row $rows { lappend lines [format_row $row] }
    return "[join $lines \n]\n"
}

# Runs the sweeps of both devices at every temperature of the corner set
# (kosta::pool, at most its width at once) and writes <out_dir>/<device>.txt
# (default: the repository's tables/). Returns {device path rows ...}.
proc kosta::tables::write {{out_dir ""} {kit ""}} {
    variable kit_default
    variable library
    variable section
    if {$kit eq ""} { set kit $kit_default }
    if {$out_dir eq ""} { set out_dir [file join [kosta::root] tables] }
    kit_dir $kit
    if {$section ni [kosta::sim::kit_sections $library $kit]} {
        error "kit $kit: section $section is not in $library (it holds: [kosta::sim::kit_sections $library $kit])"
    }
    kosta::require_tool ngspice
    set temps [corner_temperatures]
    set jobs {}
    foreach device [devices] {
        foreach temp $temps {
            set dir [prepare_run $device $temp $kit]
            lappend jobs [list $device/$temp $dir gmid_sweep.log env PDK=$kit ngspice -b gmid_sweep.spice]
        }
    }
    set codes [kosta::pool::run $jobs]
    set failures {}
    foreach job $jobs {
        lassign $job name dir
        if {[dict get $codes $name]} {
            lappend failures "$name: ngspice exited [dict get $codes $name] (see [file join $dir gmid_sweep.log])"
        }
    }
    if {[llength $failures]} { error "gm/ID sweeps failed:\n[join $failures \n]" }
    file mkdir $out_dir
    set written {}
    foreach device [devices] {
        set rows {}
        foreach temp $temps {
            lappend rows {*}[run_rows $device $temp [run_dir $device $temp] $kit]
        }
        set path [kosta::write_file [file join $out_dir $device.txt] [table_text $device $kit $temps $rows]]
        lappend written $device $path [llength $rows]
    }
    return $written
}

# For `make tables` and bin/kosta: writes the tables and prints what it wrote.
proc kosta::tables::command {{out_dir ""} {kit ""}} {
    set started [clock milliseconds]
    set written [write $out_dir $kit]
    foreach {device path rows} $written {
        puts "tables: $device: $rows rows in $path"
    }
    puts [format "tables: sweeps and tables in %.1f s, %d worker(s) at once" \
        [expr {([clock milliseconds] - $started) / 1000.0}] [kosta::pool::width]]
    return
}

proc kosta::tables::table_path {device {dir ""}} {
    check_device $device
    if {$dir eq ""} { set dir [file join [kosta::root] tables] }
    return [file join $dir $device.txt]
}

# Reads <dir>/<device>.txt (default: tables/). Returns a dict: path, rows
# (key {temp l vds gm_id} -> the value columns), and the grids temps,
# lengths, vds and levels (ascending). A missing file, a line that is not
# ten numbers, a row given twice or a columns line other than the expected
# one is an error naming the file (and line).
proc kosta::tables::load {device {dir ""}} {
    set path [table_path $device $dir]
    if {![file readable $path]} { error "gm/ID table of $device: file $path is missing (make tables writes it)" }
    set rows [dict create]
    set columns_seen 0
    set number 0
    foreach line [split [kosta::read_file $path] \n] {
        incr number
        set trimmed [string trim $line]
        if {$trimmed eq ""} continue
        if {[string index $trimmed 0] eq "#"} {
            if {[regexp {^#\s*columns:\s*(.*)$} $trimmed -> names]} {
                if {$names ne [columns]} { error "$path line $number: columns '$names', want '[columns]'" }
                set columns_seen 1
            }
            continue
        }
        set fields [regexp -all -inline {\S+} $trimmed]
        if {[llength $fields] != [llength [columns]] || [lsearch -not -inline [lmap f $fields {kosta::mc::number $f}] 1] ne ""} {
            error "$path line $number: unparsed line '$trimmed' (want [llength [columns]] numbers)"
        }
        set key [lmap f [lrange $fields 0 3] { format %g $f }]
        if {[dict exists $rows $key]} { error "$path line $number: row $key is given twice" }
        dict set rows $key [lrange $fields 4 end]
    }
    if {!$columns_seen} { error "$path: no columns line (# columns: [columns])" }
    if {![dict size $rows]} { error "$path: no rows" }
    set table [dict create path $path rows $rows]
    foreach {grid i} {temps 0 lengths 1 vds 2 levels 3} {
        dict set table $grid [lsort -real -unique [lmap key [dict keys $rows] { lindex $key $i }]]
    }
    return $table
}

# The table of a device in tables/, read once and again when the file changes.
proc kosta::tables::table {device} {
    variable cache
    set path [table_path $device]
    if {[file readable $path]} {
        set stamp [list [file mtime $path] [file size $path]]
        if {[dict exists $cache $path] && [lrange [dict get $cache $path] 0 1] eq $stamp} {
            return [lindex [dict get $cache $path] 2]
        }
    }
    set table [load $device]
    dict set cache $path [list {*}$stamp $table]
    return $table
}

proc kosta::tables::lengths {device} { return [dict get [table $device] lengths] }
proc kosta::tables::temperatures {device} { return [dict get [table $device] temps] }
proc kosta::tables::vds_grid {device} { return [dict get [table $device] vds] }
proc kosta::tables::gm_id_grid {device} { return [dict get [table $device] levels] }

proc kosta::tables::check_number {what value} {
    if {![string is double -strict $value]} { error "$what '$value' is not a number" }
}

# The grid point equal to value (as the table writes it), or an error
# listing the grid.
proc kosta::tables::on_grid {device what unit value grid} {
    check_number $what $value
    foreach point $grid {
        if {abs($point - $value) < 1e-9} { return $point }
    }
    error "$device: $what $value $unit is not on the table's grid ([join $grid { }] $unit)"
}

# The grid points around value with their weights: {{point 1.0}} on a grid
# point, else {{below 1-f} {above f}}; outside the grid an error naming the
# value and the range.
proc kosta::tables::weights {device what unit value grid} {
    check_number $what $value
    set low [lindex $grid 0]
    set high [lindex $grid end]
    if {$value < $low - 1e-9 || $value > $high + 1e-9} {
        error "$device: $what $value $unit is outside the table's range $low to $high $unit"
    }
    foreach point $grid {
        if {abs($point - $value) < 1e-9} { return [list [list $point 1.0]] }
    }
    foreach a [lrange $grid 0 end-1] b [lrange $grid 1 end] {
        if {$value > $a && $value < $b} {
            set f [expr {($value - $a) / double($b - $a)}]
            return [list [list $a [expr {1.0 - $f}]] [list $b $f]]
        }
    }
}

# The value of column at (temp, l, vds, gm_id): temp and l on the grid,
# linear in vds and in gm_id between grid points.
proc kosta::tables::value {device column temp l vds gm_id} {
    variable value_columns
    set index [lsearch -exact $value_columns $column]
    if {$index < 0} { error "no column '$column' in the gm/ID tables (columns: $value_columns)" }
    set table [table $device]
    set temp [on_grid $device temperature C $temp [dict get $table temps]]
    set l [on_grid $device L um $l [dict get $table lengths]]
    set result 0.0
    foreach pv [weights $device VDS V $vds [dict get $table vds]] {
        foreach pg [weights $device gm/ID S/A $gm_id [dict get $table levels]] {
            set key [list $temp $l [lindex $pv 0] [lindex $pg 0]]
            if {![dict exists $table rows $key]} {
                error "$device has no row at $temp C, L $l um, VDS [lindex $pv 0] V, gm/ID [lindex $pg 0] S/A (the sweep does not reach that level there)"
            }
            set v [lindex [dict get $table rows $key] $index]
            set result [expr {$result + [lindex $pv 1] * [lindex $pg 1] * $v}]
        }
    }
    return $result
}

# The shortest L of the grid whose gm_ro at (temp, vds, gm_id) reaches
# min_gm_ro: a dict of every column there (l_um included, the others by
# value). If no L reaches it, an error naming the device, the need and the
# gm_ro at the longest L.
proc kosta::tables::row_for_gm_ro {device temp vds gm_id min_gm_ro} {
    variable value_columns
    check_number "gm_ro needed" $min_gm_ro
    foreach l [lengths $device] {
        set gm_ro [value $device gm_ro $temp $l $vds $gm_id]
        if {$gm_ro >= $min_gm_ro} {
            set row [dict create temp_c $temp l_um $l vds_v $vds gm_id_s_a $gm_id]
            foreach column $value_columns {
                dict set row $column [value $device $column $temp $l $vds $gm_id]
            }
            return $row
        }
    }
    error "$device: no L of the grid reaches gm_ro $min_gm_ro at $temp C, VDS $vds V, gm/ID $gm_id S/A; the longest L $l um gives [format %.5g $gm_ro]"
}
