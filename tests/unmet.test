# The unmet list: rows not met in full and items not built; garbled source fails.
source [file join [file dirname [file normalize [info script]]] common.tcl]

set table [kosta::spec::read_table [kosta::spec::table_path sc_buffer_1p]]
proc row_named {name} { kosta::spec::row_of $::table $name }

# A judged row with the given {view corner value} results.
proc judged {name results} {
    set row [row_named $name]
    set list {}
    foreach r $results { lappend list [list {*}$r [kosta::spec::meets $row [lindex $r 2]]] }
    dict merge $row [dict create results $list worst "" verdict ""]
}

# Results for one row at every corner of the set in both views, all $value.
proc everywhere {value} {
    set results {}
    foreach view {sch pex} { foreach corner [kosta::spec::corner_set] { lappend results [list $view $corner $value] } }
    return $results
}

test unmet-row-all-met-1 {a row met in every view at every corner of the set is not on the list} -body {
    kosta::unmet::row_shortfall [judged dc_gain [everywhere 6000]]
} -result {}

test unmet-row-typical-only-1 {a row met at typical only stays on the list, naming the corners not measured} -body {
    kosta::unmet::row_shortfall [judged dc_gain {{sch tt 6000} {pex tt 6000}}]
} -result [apply {{} {
    set missing {}
    foreach view {sch pex} { foreach corner [kosta::spec::corner_set] { if {$corner ne "tt"} { lappend missing $view/$corner } } }
    return "met at sch/tt, pex/tt; not measured at [join $missing {, }]"
}}]

test unmet-row-one-corner-1 {a row missed at one corner of one view stays on the list with that corner and figure} -body {
    set results [everywhere 6000]
    lset results [lsearch -exact $results {pex ff_125 6000}] {pex ff_125 4000}
    kosta::unmet::row_shortfall [judged dc_gain $results]
} -match glob -result {MISSED at pex/ff_125 4000; met at sch/tt, *}

test unmet-row-mismatch-1 {the CMRR row met at every corner but not measured over the mismatch runs stays on the list} -body {
    kosta::unmet::row_shortfall [judged cmrr_dc [everywhere 70]]
} -result "met at [join [lmap r [everywhere 70] {join [lrange $r 0 1] /}] {, }]; not measured at sch/mismatch"

test unmet-row-mismatch-2 {the CMRR row met everywhere and over the mismatch runs is not on the list} -body {
    kosta::unmet::row_shortfall [judged cmrr_dc [concat [everywhere 70] {{sch mismatch 65}}]]
} -result {}

test unmet-row-missed-1 {a missed view is named with its figure} -body {
    kosta::unmet::row_shortfall [judged supply_current {{sch tt 700} {pex tt 800}}]
} -match glob -result {MISSED at pex/tt 800; met at sch/tt;*}

test unmet-not-built-1 {every not-built item parses; line_drive_5p and the generator's parameters are built and off the list, and no bench that is built is on it} -body {
    set items [kosta::unmet::not_built]
    list [expr {[llength $items] > 0}] [lsearch -all -inline -glob $items {*line_drive_5p*}] \
        [lsearch -all -inline -index 1 $items generator] [lsearch -all -inline -index 1 $items variant] \
        [lsearch -all -inline -index 1 $items bench]
} -result {1 {} {} {} {{{Next release} bench {bias block start-up and line benches}}}}

test unmet-garbled-1 {a garbled line in spec/not_built.txt fails the list} -body {
    set copy [kosta_test::copy_repo unmet-garbled]
    set path [file join $copy spec not_built.txt]
    kosta::write_file $path "[kosta::read_file $path]{Release 9} unbalanced \{brace\n"
    lassign [kosta_test::kosta $copy unmet sc_buffer_1p] code output
    list $code [string match {*unparsed line*} $output]
} -result {1 1}

test unmet-missing-source-1 {a missing spec/not_built.txt fails the list} -body {
    set copy [kosta_test::copy_repo unmet-missing]
    file delete [file join $copy spec not_built.txt]
    lindex [kosta_test::kosta $copy unmet sc_buffer_1p] 0
} -result 1

cleanupTests
