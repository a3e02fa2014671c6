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

test unmet-row-all-met-1 {a row met in every view at every required corner is not on the list} -body {
    set results {}
    foreach view {sch pex} { foreach corner {tt ss ff} { lappend results [list $view $corner 6000] } }
    kosta::unmet::row_shortfall [judged dc_gain $results]
} -result {}

test unmet-row-typical-only-1 {a row met at typical only stays on the list, naming the corners not measured} -body {
    kosta::unmet::row_shortfall [judged dc_gain {{sch tt 6000} {pex tt 6000}}]
} -result {met at sch/tt, pex/tt; not measured at sch/ss, sch/ff, pex/ss, pex/ff}

test unmet-row-missed-1 {a missed view is named with its figure} -body {
    kosta::unmet::row_shortfall [judged supply_current {{sch tt 700} {pex tt 800}}]
} -match glob -result {MISSED at pex/tt 800; met at sch/tt;*}

test unmet-not-built-1 {every not-built item parses; the list names line_drive_5p and no bench that is built} -body {
    set items [kosta::unmet::not_built]
    list [expr {[llength $items] > 0}] [expr {[lsearch -glob $items {*line_drive_5p*}] >= 0}] \
        [lsearch -all -inline -index 1 $items bench]
} -result {1 1 {{{Next release} bench {bias block start-up and line benches}}}}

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
