# The unmet list: every specification row not met in full (every view at every
# corner of the corner set, and the mismatch runs where they judge the row),
# every figure of the Release 1 proof that misses the report's printed value
# (spec/proof.tcl, kosta::model::proof_unmet_lines) and every item of
# spec/not_built.txt.
# It is empty only when all are done.

namespace eval kosta::unmet {}

proc kosta::unmet::not_built {} {
    return [kosta::data_records [file join [kosta::root] spec not_built.txt] 3]
}

# Why one judged row is not met in full, or "" when it is.
proc kosta::unmet::row_shortfall {row} {
    set outcome [dict create]
    foreach result [dict get $row results] {
        lassign $result view corner value met
        dict set outcome $view/$corner [list $value $met]
    }
    set done {}
    set missed {}
    set not_run {}
    foreach view $kosta::spec::views {
        foreach corner [kosta::spec::corners_of $row $view] {
            set key $view/$corner
            if {![dict exists $outcome $key]} {
                lappend not_run $key
            } elseif {[lindex [dict get $outcome $key] 1]} {
                lappend done $key
            } else {
                lappend missed "$key [kosta::spec::format_value [lindex [dict get $outcome $key] 0]]"
            }
        }
    }
    if {![llength $missed] && ![llength $not_run]} { return "" }
    set parts {}
    if {[llength $missed]} { lappend parts "MISSED at [join $missed {, }]" }
    if {[llength $done]} { lappend parts "met at [join $done {, }]" }
    if {[llength $not_run]} { lappend parts "not measured at [join $not_run {, }]" }
    return [join $parts "; "]
}

# A variant without a specification of its own has no rows here: its
# reference rows gate nothing (kosta::spec::judging_table).
proc kosta::unmet::rows {variant_name} {
    lassign [kosta::spec::judging_table $variant_name] path mode
    if {$mode ne "own"} { return {} }
    set rows [kosta::spec::read_table $path]
    set lines {}
    foreach row [kosta::spec::judge_all $rows [kosta::spec::measured $variant_name]] {
        set why [row_shortfall $row]
        if {$why eq ""} continue
        set best [expr {[dict get $row worst] eq "" ? "" : " (worst figure [kosta::spec::format_value [dict get $row worst]] [dict get $row unit])"}]
        set tag [expr {[dict get $row kind] eq "stretch" ? "stretch row, gates nothing" : "binding row"}]
        lappend lines "$variant_name [dict get $row row] ($tag: [dict get $row sense] [dict get $row limit] [dict get $row unit]): $why$best"
    }
    return $lines
}

proc kosta::unmet::print {variant_name} {
    set lines [concat [rows $variant_name] [kosta::model::proof_unmet_lines]]
    foreach item [not_built] {
        lassign $item section kind what
        lappend lines "not built ($section, $kind): $what"
    }
    puts "Unmet list ([llength $lines] items; empty only when every row is met and everything is built):"
    foreach line $lines { puts "  - $line" }
    return [llength $lines]
}
