# Specification stage: holds each measured figure against its row of the
# specification table (spec/<variant>.spec) and prints figure, limit, margin
# and verdict. A binding row recorded in spec/met_rows.txt that is missed, or
# whose figure is missing, fails the gate.

namespace eval kosta::spec {
    # The views a row is judged on. The corners are the whole corner set of
    # spec/conditions.tcl (it holds the typical, slow and fast hv sections the
    # KOSTA requirements ask for, "Release 2", each over temperature): a row is
    # met in full only when met in every view at every corner of the set.
    variable views {sch pex}
    # Rows also judged on the mismatch runs (typical corner, schematic view),
    # under the corner name "mismatch": row -> the keys of kosta::mc::summary
    # that hold the least and the greatest of the runs. The worst of the two
    # for the row's sense is judged.
    variable mismatch_rows {cmrr_dc {cmrr_min cmrr_max}}
    variable unit_scale {
        V/V 1  degrees 1  MHz 1e6  ns 1e-9  uA 1e-6  dB 1  {uV rms} 1e-6  V 1
        mV 1e-3  Ohm 1  1 1
    }
}

# The corner set, in the order of spec/conditions.tcl.
proc kosta::spec::corner_set {} {
    return [dict keys $kosta::conditions::corners]
}

# The corners a row is judged at in one view: the corner set, and "mismatch"
# in the schematic view for the rows the mismatch runs judge.
proc kosta::spec::corners_of {row view} {
    variable mismatch_rows
    set corners [corner_set]
    if {$view eq "sch" && [dict exists $mismatch_rows [dict get $row row]]} { lappend corners mismatch }
    return $corners
}

proc kosta::spec::table_path {variant_name} {
    return [file join [kosta::root] spec $variant_name.spec]
}

# The table a variant is judged against: {path own} when it has one of its
# own, else {path reference} with the reference table of
# spec/parameters.tcl (its verdicts are printed, headed as a reference, and
# gate nothing).
proc kosta::spec::judging_table {variant_name} {
    set own [table_path $variant_name]
    if {[file exists $own]} { return [list $own own] }
    set reference [table_path $kosta::parameters::reference_table]
    if {![file exists $reference]} { error "$variant_name has no specification table and the reference table $reference is missing" }
    return [list $reference reference]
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

# Figures of every view and corner that has a figures file, and of the
# mismatch runs. Returns {measured refused}: measured is a dict view -> corner
# -> figure -> value; refused lists "view/corner: why" for figures files made
# from another netlist than the view's current one and for mismatch runs that
# are incomplete (left out of measured). A figures file that exists but does
# not parse is an error. The mismatch runs fill three entries of the
# schematic view: "mismatch" (the figure each row is judged on, the worse end
# for its sense) and "mismatch_least" / "mismatch_greatest" (both ends, for
# the datasheet's MIN and MAX).
proc kosta::spec::read_measured {variant_name} {
    variable views
    set measured [dict create]
    set refused {}
    foreach view $views {
        foreach corner [corner_set] {
            if {![file exists [kosta::sim::figures_path $variant_name $view $corner]]} continue
            lassign [kosta::sim::read_figures $variant_name $view $corner] figures problem
            if {$problem ne ""} {
                lappend refused "$view/$corner: $problem"
            } else {
                dict set measured $view $corner $figures
            }
        }
    }
    if {[file exists [kosta::build_dir $variant_name mc]]} {
        set rows [read_table [lindex [judging_table $variant_name] 0]]
        if {[catch {mismatch_range [kosta::mc::summary $variant_name] $rows} range]} {
            lappend refused "sch/mismatch: $range"
        } else {
            set measured [with_mismatch $measured $range $rows]
        }
    }
    return [list $measured $refused]
}

# measured with the mismatch entries of the schematic view added from a
# range (mismatch_range): "mismatch" holds the worse end for each row's
# sense, "mismatch_least" and "mismatch_greatest" the two ends.
proc kosta::spec::with_mismatch {measured range rows} {
    dict for {figure ends} $range {
        lassign $ends least greatest
        set row ""
        foreach candidate $rows {
            if {[dict get $candidate figure] eq $figure} { set row $candidate; break }
        }
        dict set measured sch mismatch $figure [worst $row $ends]
        dict set measured sch mismatch_least $figure $least
        dict set measured sch mismatch_greatest $figure $greatest
    }
    return $measured
}

# The least and the greatest of the mismatch runs for each figure of the
# rows they judge: a dict figure -> {least greatest} (SI). The two summary
# keys are read as a pair and ordered here, so a summary whose keys hold
# them the other way round gives the same range.
proc kosta::spec::mismatch_range {summary rows} {
    variable mismatch_rows
    set range [dict create]
    dict for {name keys} $mismatch_rows {
        set row [row_of $rows $name]
        if {$row eq ""} { error "mismatch row $name is not in the specification table" }
        foreach key $keys {
            if {![dict exists $summary $key]} { error "the mismatch summary has no $key" }
        }
        set values [lmap key $keys {dict get $summary $key}]
        dict set range [dict get $row figure] [list [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
    }
    return $range
}

# The figures the mismatch runs give the rows they judge: for each, the
# least or the greatest of the runs, whichever is worse for the row's sense.
proc kosta::spec::mismatch_figures {summary rows} {
    return [dict get [with_mismatch {} [mismatch_range $summary $rows] $rows] sch mismatch]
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
# {row ... results {{view corner value met} ...} worst worst_at verdict};
# worst_at is the view/corner of the worst figure (the first in table order
# where several share it).
proc kosta::spec::judge_all {rows measured} {
    variable views
    set judged {}
    foreach row $rows {
        set results {}
        foreach view $views {
            foreach corner [corners_of $row $view] {
                set value [figure_at $measured $row $view $corner]
                if {$value eq ""} continue
                lappend results [list $view $corner $value [meets $row $value]]
            }
        }
        set worst ""
        set worst_at ""
        set verdict "not measured"
        if {[llength $results]} {
            set worst [worst $row [lmap result $results {lindex $result 2}]]
            foreach result $results {
                if {[lindex $result 2] == $worst} { set worst_at [lindex $result 0]/[lindex $result 1]; break }
            }
            set verdict [expr {[meets $row $worst] ? "met" : "MISSED"}]
        }
        lappend judged [dict merge $row [dict create results $results worst $worst worst_at $worst_at verdict $verdict]]
    }
    return $judged
}

proc kosta::spec::format_value {value} {
    if {$value eq ""} { return "-" }
    return [format %.4g $value]
}

# A judged row's figure at one view and corner, formatted ("-" when not measured).
proc kosta::spec::result_cell {row view corner} {
    foreach result [dict get $row results] {
        if {[lindex $result 0] eq $view && [lindex $result 1] eq $corner} { return [format_value [lindex $result 2]] }
    }
    return [format_value ""]
}

# The table: per row the typical figure in each view, the worst figure over
# every view and corner, where it was found, its margin and the verdict.
# mode "reference": the variant has no specification of its own; the rows
# are the reference table's, the heading says so, and each verdict reads
# "ref met" or "ref missed" (gating nothing).
proc kosta::spec::print_table {variant_name judged {mode own}} {
    if {$mode eq "reference"} {
        set reference $kosta::parameters::reference_table
        puts "Reference only, gating nothing: $variant_name against the rows of the specification for $reference\
(spec/$reference.spec). The KOSTA requirements give $variant_name no limits of its own; figures in the row's unit;\
worst over both views and every corner, and the mismatch runs where named"
    } else {
        puts "Specification for $variant_name (limits are the specification's; figures in the row's unit;\
worst over both views and every corner, and the mismatch runs where named)"
    }
    puts [format "%-15s %-8s %-20s %10s %10s %10s %-14s %10s  %s" row kind limit sch/tt pex/tt worst "worst at" margin verdict]
    foreach row $judged {
        set margin [expr {[dict get $row worst] eq "" ? "" : [margin $row [dict get $row worst]]}]
        set worst_at [expr {[dict get $row worst_at] eq "" ? "-" : [dict get $row worst_at]}]
        set kind [dict get $row kind]
        set verdict [dict get $row verdict]
        if {$mode eq "reference"} {
            set kind ref
            set verdict [dict get {met {ref met} MISSED {ref missed} {not measured} {not measured}} $verdict]
        }
        puts [format "%-15s %-8s %-20s %10s %10s %10s %-14s %10s  %s" [dict get $row row] $kind \
            "[dict get $row sense] [dict get $row limit] [dict get $row unit]" \
            [result_cell $row sch tt] [result_cell $row pex tt] [format_value [dict get $row worst]] \
            $worst_at [format_value $margin] $verdict]
    }
}

# Every row's figure at every corner of one view: a line per corner, a column per row.
proc kosta::spec::print_corner_matrix {judged view} {
    puts "Figures at every corner, view $view (row's unit; * marks a figure that misses its row):"
    set header [format "  %-9s" corner]
    foreach row $judged { append header [format " %14s" [dict get $row row]] }
    puts $header
    set corners [corner_set]
    if {$view eq "sch"} { lappend corners mismatch }
    foreach corner $corners {
        set line [format "  %-9s" $corner]
        set any 0
        foreach row $judged {
            set cell [result_cell $row $view $corner]
            foreach result [dict get $row results] {
                lassign $result v c value met
                if {$v eq $view && $c eq $corner} { set any 1; if {!$met} { append cell * } }
            }
            append line [format " %14s" $cell]
        }
        if {$corner ne "mismatch" || $any} { puts $line }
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

# A figure of the list at one view and corner, in its unit, or "" when not measured.
proc kosta::spec::figure_value {item measured view corner} {
    if {![dict exists $measured $view $corner [dict get $item figure]]} { return "" }
    return [in_row_unit $item [dict get $measured $view $corner [dict get $item figure]]]
}

# {least least_at greatest greatest_at} of a figure over every view and corner
# of the corner set and both ends of the mismatch runs (empty strings when it
# was measured nowhere). Both ends of the mismatch runs are found at
# "sch/mismatch".
proc kosta::spec::figure_range {item measured} {
    variable views
    set least ""
    set least_at ""
    set greatest ""
    set greatest_at ""
    foreach view $views {
        foreach corner [concat [corner_set] mismatch_least mismatch_greatest] {
            set value [figure_value $item $measured $view $corner]
            if {$value eq ""} continue
            set at $view/[expr {[string match mismatch_* $corner] ? "mismatch" : $corner}]
            if {$least eq "" || $value < $least} { set least $value; set least_at $at }
            if {$greatest eq "" || $value > $greatest} { set greatest $value; set greatest_at $at }
        }
    }
    return [list $least $least_at $greatest $greatest_at]
}

# One datasheet line: MIN and MAX over both views, every corner and both
# ends of the mismatch runs where they judge the figure, each with where it
# was found;
# TYP is the extracted view at the typical corner (the schematic's when the
# extracted view was not run).
proc kosta::spec::datasheet_line {item measured text} {
    lassign [figure_range $item $measured] least least_at greatest greatest_at
    set typical [figure_value $item $measured pex tt]
    if {$typical eq ""} { set typical [figure_value $item $measured sch tt] }
    return [format "%-19s %-8s %10s %-14s %10s %10s %-14s  %s" [dict get $item figure] [dict get $item unit] \
        [format_value $least] [expr {$least_at eq "" ? "-" : $least_at}] [format_value $typical] \
        [format_value $greatest] [expr {$greatest_at eq "" ? "-" : $greatest_at}] $text]
}

# The datasheet table: every row's figure and every figure of spec/figures.txt
# (no row: gates nothing), MIN / TYP / MAX with the basis stated.
proc kosta::spec::print_datasheet {rows figure_list measured} {
    set corners [corner_set]
    puts "Datasheet figures: MIN and MAX over the schematic and extracted views at the [llength $corners] corners\
([join $corners {, }]) and, for the rows named in kosta::spec::mismatch_rows, the least and the greatest of the mismatch runs;\
TYP: extracted view at tt. No row of these gates anything here; the table above judges."
    puts [format "%-19s %-8s %10s %-14s %10s %10s %-14s  %s" figure unit MIN at TYP MAX at what]
    set done {}
    foreach row $rows {
        if {[dict get $row figure] in $done} continue
        lappend done [dict get $row figure]
        puts [datasheet_line $row $measured [dict get $row text]]
    }
    foreach item $figure_list {
        puts [datasheet_line $item $measured [dict get $item text]]
    }
}

# The datasheet line of the input offset from a mismatch summary: MIN the
# least offset of the runs, MAX the greatest, each with its seed.
proc kosta::spec::offset_line {summary} {
    return [format "  datasheet input offset: MIN %.4f mV (seed %s), TYP %.4f mV (mean), MAX %.4f mV (seed %s), sigma %s" \
        [expr {[dict get $summary offset_min] * 1e3}] [dict get $summary offset_min_seed] \
        [expr {[dict get $summary offset_mean] * 1e3}] \
        [expr {[dict get $summary offset_max] * 1e3}] [dict get $summary offset_max_seed] \
        [kosta::mc::sigma_text [dict get $summary offset_sigma]]]
}

# The figures of the mismatch runs (kosta::mc), with their seeds; the basis
# of the MIN and MAX of the offset. Nothing is printed when they were not
# run; a refused summary is printed by the gate's failure lines.
proc kosta::spec::print_mismatch {variant_name} {
    if {![file exists [kosta::build_dir $variant_name mc]]} {
        puts "Mismatch runs: not run (kosta mc $variant_name)"
        return
    }
    if {[catch {kosta::mc::summary $variant_name} summary]} return
    puts -nonewline [kosta::mc::figures_text $variant_name $summary]
    puts [offset_line $summary]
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
    puts "Bench numerics (spec/conditions.tcl, chosen by the convergence study: kosta study VARIANT, docs/VARIANT/numerics.md):"
    foreach record [kosta::sim::numerics_table] {
        puts [format "  %-19s %-12s %-8s %-8s %s" [dict get $record name] [dict get $record bench] \
            [dict get $record chosen] [dict get $record unit] [dict get $record meaning]]
    }
}

# Recorded binding rows that are missed or not measured, and recorded rows
# that are not binding. Returns a list of messages.
proc kosta::spec::recorded_misses {variant_name rows measured {met_file {}}} {
    set misses {}
    foreach entry [recorded_met $variant_name $met_file] {
        lassign $entry row_name view corner
        set found [row_of $rows $row_name]
        if {$found eq ""} { lappend misses "$row_name: recorded as met but not in the specification table"; continue }
        # Stretch rows are measured and printed and gate nothing: the record
        # holds binding rows only.
        if {[dict get $found kind] ne "binding"} {
            lappend misses "$row_name at $view/$corner: a [dict get $found kind] row is recorded in spec/met_rows.txt, which holds binding rows only (stretch rows gate nothing)"
            continue
        }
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
    lassign [judging_table $variant_name] path mode
    set rows [read_table $path]
    set figure_list [read_figure_list [figure_list_path]]
    lassign [read_measured $variant_name] measured refused
    set judged [judge_all $rows $measured]
    print_table $variant_name $judged $mode
    foreach view $kosta::spec::views { print_corner_matrix $judged $view }
    print_datasheet $rows $figure_list $measured
    print_mismatch $variant_name
    print_conditions [kosta::load_variant $variant_name]
    set misses [recorded_misses $variant_name $rows $measured $met_file]
    lappend misses {*}[kosta::layout_figures::print_section $variant_name]
    if {$mode eq "reference" && [llength [recorded_met $variant_name $met_file]]} {
        lappend misses "spec/met_rows.txt records rows of $variant_name, which has no specification of its own: its reference rows gate nothing"
    }
    foreach item $refused { lappend misses "figures refused, $item" }
    foreach name [unnamed_figures $rows $figure_list $measured] {
        lappend misses "figure $name is measured but neither a specification row nor spec/figures.txt names it"
    }
    foreach miss $misses { puts "check: FAIL: $miss" }
    if {[llength $misses]} { return 1 }
    if {$mode eq "reference"} {
        puts "check: $variant_name has no specification of its own: no row gates it; every figure was measured and named"
        return 0
    }
    puts "check: every row recorded as met in spec/met_rows.txt is met in this run"
    return 0
}
