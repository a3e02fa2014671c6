# Specification stage: holds each measured figure against its row of the
# specification table (spec/<variant>.spec) and prints figure, limit, margin
# and verdict. A binding row recorded in spec/met_rows.txt that is missed, or
# whose figure is missing, fails the gate.

namespace eval kosta::spec {
    # The views a row is judged on, and the corners the KOSTA requirements ask
    # for ("Release 2": typical, slow and fast hv sections). A row is met in full
    # only when met in every view at every one of these corners.
    variable views {sch pex}
    variable required_corners {tt ss ff}
    variable unit_scale {
        V/V 1  degrees 1  MHz 1e6  ns 1e-9  uA 1e-6  dB 1  {uV rms} 1e-6  V 1
        mV 1e-3  Ohm 1  1 1
    }
}

proc kosta::spec::table_path {variant_name} {
    return [file join [kosta::root] spec $variant_name.spec]
}

# Returns a list of row dicts {row kind sense limit unit figure text}.
proc kosta::spec::read_table {path} {
    set rows {}
    foreach record [kosta::data_records $path 7] {
        lassign $record row kind sense limit unit figure text
        if {$kind ni {binding stretch}} { error "$path row $row: kind '$kind' is not binding or stretch" }
        if {$sense ni {{at least} {at most} above under within}} { error "$path row $row: unknown sense '$sense'" }
        if {![string is double -strict $limit]} { error "$path row $row: limit '$limit' is not a number" }
        scale_of $unit
        lappend rows [dict create row $row kind $kind sense $sense limit $limit unit $unit figure $figure text $text]
    }
    if {![llength $rows]} { error "$path holds no rows" }
    return $rows
}

# The row named $name among rows, or "" when there is none.
proc kosta::spec::row_of {rows name} {
    foreach row $rows {
        if {[dict get $row row] eq $name} { return $row }
    }
    return ""
}

proc kosta::spec::scale_of {unit} {
    variable unit_scale
    if {![dict exists $unit_scale $unit]} { error "unit '$unit' has no scale" }
    return [dict get $unit_scale $unit]
}

# A bench figure (SI) in the row's unit, rounded to 12 significant digits:
# the division leaves binary noise (15e-9 s / 1e-9 gives 14.999999999999998),
# and a figure written exactly at a limit must be judged at the limit.
proc kosta::spec::in_row_unit {row value} {
    return [expr {double([format %.12g [expr {double($value) / [scale_of [dict get $row unit]]}]])}]
}

# 1 when a value (row's unit) meets the row.
proc kosta::spec::meets {row value} {
    set limit [dict get $row limit]
    switch -- [dict get $row sense] {
        "at least" { return [expr {$value >= $limit}] }
        "at most"  { return [expr {$value <= $limit}] }
        "above"    { return [expr {$value > $limit}] }
        "under"    { return [expr {$value < $limit}] }
        "within"   { return [expr {$value <= $limit}] }
    }
    error "unknown sense [dict get $row sense]"
}

# Margin in the row's unit: positive when met, negative when missed.
proc kosta::spec::margin {row value} {
    set limit [dict get $row limit]
    switch -- [dict get $row sense] {
        "at least" - "above" { return [expr {$value - $limit}] }
        "at most" - "under" - "within" { return [expr {$limit - $value}] }
    }
    error "unknown sense [dict get $row sense]"
}

# The worst of several values for a row: least for at-least/above rows,
# greatest for at-most/under/within rows.
proc kosta::spec::worst {row values} {
    if {![llength $values]} { error "no values to take the worst of" }
    switch -- [dict get $row sense] {
        "at least" - "above" { return [tcl::mathfunc::min {*}$values] }
        "at most" - "under" - "within" { return [tcl::mathfunc::max {*}$values] }
    }
    error "unknown sense [dict get $row sense]"
}

proc kosta::spec::met_path {} {
    return [file join [kosta::root] spec met_rows.txt]
}

# Returns the recorded {row view corner} triples of one variant.
proc kosta::spec::recorded_met {variant_name {path {}}} {
    if {$path eq ""} { set path [met_path] }
    set entries {}
    foreach record [kosta::data_records $path 4] {
        lassign $record variant row view corner
        if {$variant eq $variant_name} { lappend entries [list $row $view $corner] }
    }
    return $entries
}

# Figures of every view and corner that has a figures file. Returns
# {measured refused}: measured is a dict view -> corner -> figure -> value;
# refused lists "view/corner: why" for figures files made from another
# netlist than the view's current one (left out of measured). A figures file
# that exists but does not parse is an error.
proc kosta::spec::read_measured {variant_name} {
    variable views
    set measured [dict create]
    set refused {}
    foreach view $views {
        foreach corner [dict keys $kosta::conditions::corners] {
            if {![file exists [kosta::sim::figures_path $variant_name $view $corner]]} continue
            lassign [kosta::sim::read_figures $variant_name $view $corner] figures problem
            if {$problem ne ""} {
                lappend refused "$view/$corner: $problem"
            } else {
                dict set measured $view $corner $figures
            }
        }
    }
    return [list $measured $refused]
}

proc kosta::spec::measured {variant_name} {
    return [lindex [read_measured $variant_name] 0]
}

# One row's figure at one view and corner, in the row's unit, or "" when not measured.
proc kosta::spec::figure_at {measured row view corner} {
    set figure [dict get $row figure]
    if {[dict exists $measured $view $corner $figure]} {
        return [in_row_unit $row [dict get $measured $view $corner $figure]]
    }
    return ""
}

# Judges every row on every view and corner measured. Returns a list of dicts
# {row ... results {{view corner value met} ...} worst verdict}.
proc kosta::spec::judge_all {rows measured} {
    variable views
    set judged {}
    foreach row $rows {
        set results {}
        set values {}
        foreach view $views {
            foreach corner [dict keys $kosta::conditions::corners] {
                set value [figure_at $measured $row $view $corner]
                if {$value eq ""} continue
                lappend results [list $view $corner $value [meets $row $value]]
                lappend values $value
            }
        }
        if {![llength $values]} {
            set verdict "not measured"
            set worst ""
        } else {
            set worst [worst $row $values]
            set verdict [expr {[meets $row $worst] ? "met" : "MISSED"}]
        }
        lappend judged [dict merge $row [dict create results $results worst $worst verdict $verdict]]
    }
    return $judged
}

proc kosta::spec::format_value {value} {
    if {$value eq ""} { return "-" }
    return [format %.4g $value]
}

# One fixed-width cell per view and corner, in table order: the text that
# the command prefix cell_of returns when called with the view and corner.
proc kosta::spec::view_corner_cells {cell_of} {
    variable views
    set cells ""
    foreach view $views {
        foreach corner [dict keys $kosta::conditions::corners] {
            append cells [format " %12s" [{*}$cell_of $view $corner]]
        }
    }
    return $cells
}

proc kosta::spec::view_corner_label {view corner} {
    return $view/$corner
}

# A judged row's figure at one view and corner, formatted ("-" when not measured).
proc kosta::spec::result_cell {row view corner} {
    foreach result [dict get $row results] {
        if {[lindex $result 0] eq $view && [lindex $result 1] eq $corner} { return [format_value [lindex $result 2]] }
    }
    return [format_value ""]
}

proc kosta::spec::print_table {variant_name judged} {
    set header [format "%-15s %-8s %-20s" row kind limit]
    append header [view_corner_cells kosta::spec::view_corner_label]
    append header [format " %10s  %s" margin verdict]
    puts "Specification for $variant_name (figures in the row's unit; margin of the worst figure)"
    puts $header
    foreach row $judged {
        set line [format "%-15s %-8s %-20s" [dict get $row row] [dict get $row kind] \
            "[dict get $row sense] [dict get $row limit] [dict get $row unit]"]
        append line [view_corner_cells [list kosta::spec::result_cell $row]]
        set margin [expr {[dict get $row worst] eq "" ? "" : [margin $row [dict get $row worst]]}]
        append line [format " %10s  %s" [format_value $margin] [dict get $row verdict]]
        puts $line
    }
}

# ---------------------------------------------------------------------------
# Figures without a row (spec/figures.txt) and the bench conditions.

proc kosta::spec::figure_list_path {} {
    return [file join [kosta::root] spec figures.txt]
}

# Returns a list of dicts {figure unit text}.
proc kosta::spec::read_figure_list {path} {
    set list {}
    foreach record [kosta::data_records $path 3] {
        lassign $record figure unit text
        scale_of $unit
        lappend list [dict create figure $figure unit $unit text $text]
    }
    return $list
}

# Figures measured that neither a row nor the figure list names.
proc kosta::spec::unnamed_figures {rows figure_list measured} {
    set named [concat [lmap row $rows {dict get $row figure}] [lmap item $figure_list {dict get $item figure}]]
    set unnamed {}
    dict for {view corners} $measured {
        dict for {corner figures} $corners {
            foreach name [dict keys $figures] {
                if {$name ni $named && $name ni $unnamed} { lappend unnamed $name }
            }
        }
    }
    return $unnamed
}

# A figure of the list at one view and corner, formatted ("-" when not measured).
proc kosta::spec::figure_cell {item measured view corner} {
    set value ""
    if {[dict exists $measured $view $corner [dict get $item figure]]} {
        set value [in_row_unit $item [dict get $measured $view $corner [dict get $item figure]]]
    }
    return [format_value $value]
}

proc kosta::spec::print_figure_list {figure_list measured} {
    puts "Figures with no specification row (datasheet; they gate nothing):"
    puts "[format "%-19s %-8s" figure unit][view_corner_cells kosta::spec::view_corner_label]  what"
    foreach item $figure_list {
        set line [format "%-19s %-8s" [dict get $item figure] [dict get $item unit]]
        append line [view_corner_cells [list kosta::spec::figure_cell $item $measured]]
        puts "$line  [dict get $item text]"
    }
}

proc kosta::spec::print_conditions {variant} {
    puts "Bench conditions (spec/conditions.tcl; supply $kosta::conditions::supply V, input common mode\
$kosta::conditions::common_mode V, reference $kosta::conditions::ibias A into ibias, load\
[dict get $variant load_c] F, load resistor [dict get $variant load_r]):"
    foreach {name value unit meaning} $kosta::conditions::bench {
        puts [format "  %-14s %-8s %-4s %s" $name $value $unit $meaning]
    }
    dict for {corner set} $kosta::conditions::corners {
        puts "  corner $corner: [dict get $set mos], [dict get $set res], [dict get $set cap], [dict get $set temp] C"
    }
}

# Recorded binding rows that are missed or not measured. Returns a list of messages.
proc kosta::spec::recorded_misses {variant_name rows measured {met_file {}}} {
    set misses {}
    foreach entry [recorded_met $variant_name $met_file] {
        lassign $entry row_name view corner
        set found [row_of $rows $row_name]
        if {$found eq ""} { lappend misses "$row_name: recorded as met but not in the specification table"; continue }
        set value [figure_at $measured $found $view $corner]
        if {$value eq ""} {
            lappend misses "$row_name at $view/$corner: recorded as met, not measured in this run"
        } elseif {![meets $found $value]} {
            lappend misses "$row_name at $view/$corner: recorded as met, missed: [format_value $value] [dict get $found unit] against [dict get $found sense] [dict get $found limit]"
        }
    }
    return $misses
}

# The gate: prints the table, the figures without a row and the bench
# conditions; fails when a recorded row is missed or unmeasured, when a
# figures file was made from another netlist, or when a figure has no name
# in the table or the figure list.
proc kosta::spec::gate {variant_name {met_file {}}} {
    set rows [read_table [table_path $variant_name]]
    set figure_list [read_figure_list [figure_list_path]]
    lassign [read_measured $variant_name] measured refused
    print_table $variant_name [judge_all $rows $measured]
    print_figure_list $figure_list $measured
    print_conditions [kosta::load_variant $variant_name]
    set misses [recorded_misses $variant_name $rows $measured $met_file]
    foreach item $refused { lappend misses "figures refused, $item" }
    foreach name [unnamed_figures $rows $figure_list $measured] {
        lappend misses "figure $name is measured but neither a specification row nor spec/figures.txt names it"
    }
    foreach miss $misses { puts "check: FAIL: $miss" }
    if {[llength $misses]} { return 1 }
    puts "check: every row recorded as met in spec/met_rows.txt is met in this run"
    return 0
}
