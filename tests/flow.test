# The main job of the README (`make all`: bin/kosta all sc_buffer_1p) as a CI
# gate: the sizing flow (kosta size), netlist, every bench at every corner of the set, layout, the kit's KLayout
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

test flow-size-1 {the main job's sizing flow met every aim and wrote the sizes} -body {
    list [regexp {refinement: every aim met after round [0-9]+} $output] \
         [string match "*size: wrote *sizes/sc_buffer_1p.tcl and *sizes/sc_buffer_1p.txt*" $output]
} -result {1 1}

# The same inputs give the same sizes: what the main job wrote into sizes/
# equals the copy committed (git HEAD). A checkout without git cannot show it,
# and fails.
test flow-size-2 {the sizes and the sizing report the main job wrote equal the committed sizes/ files} -body {
    set differ {}
    foreach name {sc_buffer_1p.tcl sc_buffer_1p.txt} {
        set committed [exec git -C $kosta_test_root show HEAD:sizes/$name]
        set written [string trimright [kosta::read_file [file join $kosta_test_root sizes $name]] \n]
        if {$committed ne $written} { lappend differ $name }
    }
    set differ
} -result {}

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

test flow-table-1 {the table shows the typical figures of both views and the worst with its view and corner, met, for every binding row} -body {
    set missing {}
    set number {[-0-9.e+]+}
    foreach row {supply_current dc_gain ugf phase_margin settling_0p1 cmrr_dc} {
        if {![regexp -line "^$row\\s+binding\\s+.*\\s$number\\s+$number\\s+$number\\s+(sch|pex)/\\S+\\s+$number\\s+met\$" $output]} {
            lappend missing $row
        }
    }
    set missing
} -result {}

test flow-corners-1 {the figures of every corner of the set are printed for both views} -body {
    set missing {}
    foreach view {sch pex} {
        set block [lindex [regexp -inline "Figures at every corner, view $view \[^\n\]*\n(.*?)\n(Figures|Bench)" $output] 1]
        foreach corner [kosta::spec::corner_set] {
            if {![regexp -line "^  $corner\\s+\[-0-9.e+\]+" $block]} { lappend missing $view/$corner }
        }
    }
    set missing
} -result {}

test flow-mismatch-1 {the main job runs the 30 listed mismatch seeds and prints the offset and CMRR with the seeds of the extremes} -body {
    list [regexp {mc: sc_buffer_1p: 30 mismatch runs, seeds 1 \.\. 30} $output] \
         [regexp {least -?[0-9.]+ mV \(seed [0-9]+\), greatest -?[0-9.]+ mV \(seed [0-9]+\)} $output] \
         [regexp {datasheet input offset: MIN -?[0-9.]+ mV \(seed [0-9]+\), TYP} $output] \
         [regexp -line {^  mismatch\s+-\s+-\s+-\s+-\s+-\s+[0-9.]+} $output]
} -result {1 1 1 1}

cleanupTests
