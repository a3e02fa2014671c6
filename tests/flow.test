# The main job of the README (`make all`: bin/kosta all sc_buffer_1p) as a CI
# gate: netlist, every bench at the typical corner, layout, the kit's KLayout
# DRC, LVS (Magic extraction and netgen), RC extraction with every bench re-run
# on it, and the specification check against spec/met_rows.txt. It runs in the
# repository's build/ so that CI prints the unmet list from the same figures.
source [file join [file dirname [file normalize [info script]]] common.tcl]

set variant sc_buffer_1p
set code [catch {exec tclsh [file join $kosta_test_root bin kosta] all $variant 2>@1} output]
puts "---- main job output (bin/kosta all $variant) ----"
puts $output
puts "---- end of main job output ----"

test flow-all-1 {the main job passes every gate for sc_buffer_1p} -body {
    set code
} -result 0

foreach {name pattern} {
    drc   {*drc: sc_buffer_1p: PASS*}
    lvs   {*lvs: sc_buffer_1p: PASS*}
    pex   {*pex: sc_buffer_1p: PASS*}
    check {*check: every row recorded as met in spec/met_rows.txt is met in this run*}
} {
    test flow-$name-1 "the main job's $name gate printed its pass" -body {
        string match $pattern $output
    } -result 1
}

test flow-conditions-1 {the bench conditions and the figures without a row are printed beside the table} -body {
    list [string match "*Bench conditions (spec/conditions.tcl; supply 3.3 V*" $output] \
         [regexp -line {^  cnet\s+1e-12\s+F\s} $output] \
         [regexp -line {^loop_crossover\s+MHz\s} $output]
} -result {1 1 1}

test flow-table-1 {the table shows schematic and extracted figures, met, for every binding row} -body {
    set missing {}
    foreach row {supply_current dc_gain ugf phase_margin settling_0p1 cmrr_dc} {
        if {![regexp -line "^$row\\s+binding\\s+.*\\s(\[0-9.e+-\]+)\\s+(\[0-9.e+-\]+)\\s+\[-0-9.e+\]+\\s+met\$" $output]} {
            lappend missing $row
        }
    }
    set missing
} -result {}

cleanupTests
