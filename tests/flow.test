# The main job of the README (`make all VARIANT=...`: bin/kosta all VARIANT)
# as a CI gate, for each variant: the sizing flow (kosta size), netlist,
# every bench at every corner of the set, mismatch runs, layout, the kit's
# KLayout DRC, LVS (Magic extraction and netgen), RC extraction with every
# bench re-run on it, and the specification check. sc_buffer_1p is judged
# against its own specification and spec/met_rows.txt; line_drive_5p, which
# the KOSTA requirements give no limits, is printed against sc_buffer_1p's
# rows as a reference that gates nothing, and must pass every other gate.
# The jobs run in the repository's build/ so that CI prints the unmet list
# from the same figures.
source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval flow_test {
    variable outputs [dict create]
    variable codes [dict create]
}

foreach variant {sc_buffer_1p line_drive_5p} {
    set code [catch {exec tclsh [file join $kosta_test_root bin kosta] all $variant 2>@1} output]
    puts "---- main job output (bin/kosta all $variant) ----"
    puts $output
    puts "---- end of main job output ----"
    dict set flow_test::outputs $variant $output
    dict set flow_test::codes $variant $code
}

proc flow_test::output {variant} {
    variable outputs
    return [dict get $outputs $variant]
}

foreach variant {sc_buffer_1p line_drive_5p} {
    test flow-all-$variant "the main job passes every gate for $variant" -body {
        dict get $flow_test::codes $variant
    } -result 0

    # The same inputs give the same sizes: what the main job wrote into
    # sizes/ equals the copy committed (git HEAD). A checkout without git
    # cannot show it, and fails.
    test flow-size-2-$variant "the sizes and the sizing report the main job wrote for $variant equal the committed sizes/ files" -body {
        set differ {}
        foreach name [list $variant.tcl $variant.txt] {
            set committed [exec git -C $kosta_test_root show HEAD:sizes/$name]
            set written [string trimright [kosta::read_file [file join $kosta_test_root sizes $name]] \n]
            if {$committed ne $written} { lappend differ $name }
        }
        set differ
    } -result {}

    foreach {name pattern} {
        drc   {*drc: VARIANT: PASS*}
        match {*match: VARIANT: PASS*}
        lvs   {*lvs: VARIANT: PASS*}
        pex   {*pex: VARIANT: PASS*}
    } {
        test flow-$name-$variant "the main job's $name gate printed its pass for $variant" -body {
            string match [string map [list VARIANT $variant] $pattern] [flow_test::output $variant]
        } -result 1
    }

    test flow-conditions-$variant "the bench conditions, the load and the figures without a row are printed beside the table of $variant" -body {
        set output [flow_test::output $variant]
        set params [kosta::load_params $variant]
        list [string match "*Bench conditions (spec/conditions.tcl; supply 3.3 V*load [dict get $params load_c] F, load resistor [dict get $params load_r])*" $output] \
             [regexp -line {^  cnet\s+1e-12\s+F\s} $output] \
             [regexp -line {^loop_crossover\s+MHz\s} $output]
    } -result {1 1 1}

    test flow-corners-$variant "the figures of every corner of the set are printed for both views of $variant" -body {
        set output [flow_test::output $variant]
        set missing {}
        foreach view {sch pex} {
            set block [lindex [regexp -inline "Figures at every corner, view $view \[^\n\]*\n(.*?)\n(Figures|Bench)" $output] 1]
            foreach corner [kosta::spec::corner_set] {
                if {![regexp -line "^  $corner\\s+\[-0-9.e+\]+" $block]} { lappend missing $view/$corner }
            }
        }
        set missing
    } -result {}

    # The main job's profile (lib/profile.tcl) reads its records: every stage
    # and both views of the benches are there. Written to a scratch file, not
    # into docs/. No time is judged.
    test flow-profile-$variant "the profile of the main job of $variant reads every stage and both views of the benches" -body {
        set path [file join [kosta_test::scratch flow-profile-$variant] profile.md]
        set text [kosta_test::capture_stdout { kosta::profile::command $variant $path }]
        set missing {}
        foreach stage $kosta::profile::stages {
            if {![regexp -line "^\\| $stage \\| \[0-9.\]+ \\| \[0-9.\]+ % \\|" $text]} { lappend missing $stage }
        }
        foreach view {sch pex refinement mismatch} {
            if {![regexp -line "^\\| $view \\| \[0-9.\]+ \\| \[0-9.\]+ % \\|\$" $text]} { lappend missing "view $view" }
        }
        list [string match "*Run: `bin/kosta all $variant` at commit *" $text] $missing [file exists $path]
    } -result {1 {} 1}

    test flow-mismatch-$variant "the main job of $variant runs the 30 listed mismatch seeds and prints the offset and CMRR with the seeds of the extremes" -body {
        set output [flow_test::output $variant]
        list [regexp "mc: $variant: 30 mismatch runs, seeds 1 \\.\\. 30" $output] \
             [regexp {least -?[0-9.]+ mV \(seed [0-9]+\), greatest -?[0-9.]+ mV \(seed [0-9]+\)} $output] \
             [regexp {datasheet input offset: MIN -?[0-9.]+ mV \(seed [0-9]+\), TYP} $output] \
             [regexp -line {^  mismatch\s+-\s+-\s+-\s+-\s+-\s+[0-9.]+} $output]
    } -result {1 1 1 1}
}

test flow-size-1 {the main job's sizing flow met every aim for sc_buffer_1p and wrote the sizes} -body {
    set output [flow_test::output sc_buffer_1p]
    list [regexp {refinement: every aim met after round [0-9]+} $output] \
         [string match "*size: wrote *sizes/sc_buffer_1p.tcl and *sizes/sc_buffer_1p.txt*" $output]
} -result {1 1}

test flow-size-reference-1 {line_drive_5p is sized against the reference rows and its sizes are written with the aims it did not reach printed} -body {
    set output [flow_test::output line_drive_5p]
    list [string match "*aims: the rows of spec/sc_buffer_1p.spec, a reference (line_drive_5p has no specification of its own*" $output] \
         [regexp {refinement: (every aim met or given up after round [0-9]+|no rule can act on the aims still missed|aims not reached \(reference variant, gating nothing\):)} $output] \
         [string match "*size: wrote *sizes/line_drive_5p.tcl and *sizes/line_drive_5p.txt*" $output]
} -result {1 1 1}

test flow-check-1 {sc_buffer_1p: every row recorded as met is met} -body {
    string match {*check: every row recorded as met in spec/met_rows.txt is met in this run*} [flow_test::output sc_buffer_1p]
} -result 1

test flow-table-1 {the table of sc_buffer_1p shows the typical figures of both views and the worst with its view and corner, met, for every binding row} -body {
    set output [flow_test::output sc_buffer_1p]
    set missing {}
    set number {[-0-9.e+]+}
    foreach row {supply_current dc_gain ugf phase_margin settling_0p1 cmrr_dc} {
        if {![regexp -line "^$row\\s+binding\\s+.*\\s$number\\s+$number\\s+$number\\s+(sch|pex)/\\S+\\s+$number\\s+met\$" $output]} {
            lappend missing $row
        }
    }
    set missing
} -result {}

test flow-reference-1 {line_drive_5p's table is headed as a reference gating nothing, every row of sc_buffer_1p's specification is printed with a reference verdict, and the check passes without a row gating it} -body {
    set output [flow_test::output line_drive_5p]
    set missing {}
    set number {[-0-9.e+]+}
    foreach row [kosta::spec::read_table [kosta::spec::table_path sc_buffer_1p]] {
        set name [dict get $row row]
        if {![regexp -line "^$name\\s+ref\\s+.*\\s$number\\s+$number\\s+$number\\s+(sch|pex)/\\S+\\s+$number\\s+ref (met|missed)\$" $output]} {
            lappend missing $name
        }
    }
    list [string match "*Reference only, gating nothing: line_drive_5p against the rows of the specification for sc_buffer_1p*" $output] \
         $missing [string match "*check: line_drive_5p has no specification of its own: no row gates it*" $output]
} -result {1 {} 1}

cleanupTests
