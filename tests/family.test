# The family sweep (lib/family.tcl, spec/family.tcl, lib/family_plot.py,
# `make family`): the grid and its points, the judging of a figure against
# each row of the reference specification on both sides of its limit, the
# report of points that were not sized or whose benches failed, the plot's
# refusal of a line it cannot read, an unknown point name, the short form
# (`kosta family cl1p_rnone` on a copy of the repository: sized, simulated at
# tt on the schematic, reported into build/family/ only, with sc_buffer_1p's
# sizes), and the committed report docs/family/family.md of the whole grid.
source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval family_test {
    # The point whose load, Cc and current budget are sc_buffer_1p's.
    variable same_as_reference cl1p_rnone
}

# The rows of the reference specification (sc_buffer_1p's).
proc family_test::rows {} {
    return [kosta::family::reference_rows]
}

# A figure (SI) of a row at value (the row's unit).
proc family_test::si {row value} {
    return [expr {$value * [kosta::spec::scale_of [dict get $row unit]]}]
}

# The verdict of one row on one figure value (the row's unit).
proc family_test::verdict_of {row value} {
    set verdicts [kosta::family::judge [list $row] [dict create [dict get $row figure] [si $row $value]]]
    return [lindex [dict get $verdicts [dict get $row row]] 0]
}

# The first 8 bytes of a file ("" when it is missing).
proc family_test::head {path} {
    if {![file exists $path]} { return "" }
    set fh [open $path rb]
    set head [read $fh 8]
    close $fh
    return $head
}

proc family_test::is_png {path} {
    return [expr {[head $path] eq "\x89PNG\r\n\x1a\n"}]
}

# The bytes of a file, or "missing".
proc family_test::bytes {path} {
    if {![file exists $path]} { return missing }
    set fh [open $path rb]
    set data [read $fh]
    close $fh
    return $data
}

# The devices whose sizes differ between two sizes dicts, with both sizes.
proc family_test::size_differences {ours theirs} {
    set differ {}
    foreach {device model terminals} [kosta::topology::devices] {
        set a [dict get $ours $device]
        set b [dict get $theirs $device]
        set same [expr {[lsort [dict keys $a]] eq [lsort [dict keys $b]]}]
        if {$same} {
            dict for {key value} $a {
                if {$value != [dict get $b $key]} { set same 0 }
            }
        }
        if {!$same} { lappend differ "$device {$a} against {$b}" }
    }
    return $differ
}

# A result of run_point made up for the report procs: point, figures (SI),
# and the sizing's outcome.
proc family_test::result {point figures args} {
    set result [dict create point $point params [kosta::family::params $point] sized 1 error "" \
        failure "" figures $figures missed {} given_up {} sizes {} rounds 3 seconds 1.0]
    set result [dict merge $result [dict create {*}$args]]
    dict set result verdicts [kosta::family::judge [rows] [dict get $result figures]]
    return $result
}

# Figures that meet every binding row: each row's limit moved 10 % inside.
proc family_test::meeting_figures {} {
    set figures [dict create]
    foreach row [rows] {
        if {[dict get $row kind] ne "binding"} continue
        set limit [dict get $row limit]
        set inside [expr {[dict get $row sense] in {{at least} above} ? $limit * 1.1 : $limit * 0.9}]
        dict set figures [dict get $row figure] [si $row $inside]
    }
    return $figures
}

# ---------------------------------------------------------------- the grid

test family-grid {the points are every load resistor over every load capacitance of spec/family.tcl, named after their load, in order} -body {
    set names {}
    foreach load_r $kosta::family::resistors {
        foreach load_c $kosta::family::capacitances {
            lappend names [kosta::family::point_name $load_c $load_r]
        }
    }
    list [expr {$names eq [kosta::family::points]}] [llength [kosta::family::points]] \
        [kosta::family::point_name 0.5e-12 none] [kosta::family::point_name 5e-12 5e3] \
        [kosta::family::point_name 10e-12 2.2e6]
} -result {1 10 cl0p5p_rnone cl5p_r5k cl10p_r2p2meg}

test family-grid-loads {the grid holds at least CL 0.5, 1, 2, 5 and 10 pF, each without and with a 5 kOhm load resistor} -body {
    set missing {}
    foreach load_c {0.5e-12 1e-12 2e-12 5e-12 10e-12} {
        foreach load_r {none 5e3} {
            set found 0
            foreach point [kosta::family::points] {
                lassign [dict get [kosta::family::grid] $point] c r
                if {$c == $load_c && ($r eq $load_r || ($r ne "none" && $load_r ne "none" && $r == $load_r))} { set found 1 }
            }
            if {!$found} { lappend missing "$load_c $load_r" }
        }
    }
    set missing
} -result {}

test family-params {every point's parameters pass the generator's check; Cc and the budget are sc_buffer_1p's at every point, and cl1p_rnone's inputs equal sc_buffer_1p's but for its use} -body {
    set reference [kosta::load_params sc_buffer_1p]
    set wrong {}
    foreach point [kosta::family::points] {
        set params [kosta::family::register $point]
        lassign [dict get [kosta::family::grid] $point] load_c load_r
        foreach {key want} [list load_c $load_c load_r $load_r cc [dict get $reference cc] \
                current_budget [dict get $reference current_budget]] {
            if {[dict get $params $key] ne $want && !([string is double -strict $want] && [dict get $params $key] == $want)} {
                lappend wrong "$point $key [dict get $params $key] not $want"
            }
        }
    }
    set same [kosta::family::register $family_test::same_as_reference]
    list $wrong [expr {[dict remove $same use] eq [dict remove $reference use]}]
} -result {{} 1}

# ---------------------------------------------------------------- judging

# Each row of the reference table with a figure just inside and just past
# its own limit (one part in a million), and at the limit, which the
# at-least, at-most and within rows meet and the above and under rows miss.
test family-judge-limits {every row of the reference table: a figure just past its limit on each side gives met or missed as its sense says; at the limit as its sense says} -body {
    set wrong {}
    foreach row [family_test::rows] {
        set limit [dict get $row limit]
        set higher [expr {$limit * (1 + 1e-6)}]
        set lower [expr {$limit * (1 - 1e-6)}]
        switch -- [dict get $row sense] {
            "at least" { set want [list met missed met] }
            "above"    { set want [list met missed missed] }
            "at most" - "within" { set want [list missed met met] }
            "under"    { set want [list missed met missed] }
        }
        set got [list [family_test::verdict_of $row $higher] [family_test::verdict_of $row $lower] \
            [family_test::verdict_of $row $limit]]
        if {$got ne $want} { lappend wrong "[dict get $row row]: $got, want $want" }
    }
    list [llength [family_test::rows]] $wrong
} -result {12 {}}

test family-judge-shared {two rows of one figure (settling_0p1, settling_fast) are each judged against their own limit; a figure left out is not measured, never met} -body {
    set rows [family_test::rows]
    set slow [kosta::spec::row_of $rows settling_0p1]
    set fast [kosta::spec::row_of $rows settling_fast]
    set between [expr {([dict get $slow limit] + [dict get $fast limit]) / 2.0}]
    set verdicts [kosta::family::judge $rows [dict create settling_0p1 [family_test::si $slow $between]]]
    list [lindex [dict get $verdicts settling_0p1] 0] [lindex [dict get $verdicts settling_fast] 0] \
        [dict get $verdicts dc_gain] [dict size $verdicts]
} -result {met missed {{not measured} {}} 12}

# ---------------------------------------------------------------- the report

test family-report-misses {the table says why each binding row is missed: the sizing gave it up, its aim was still missed after the last round, a bench failed, or the point was not sized} -body {
    set rows [family_test::rows]
    set good [family_test::meeting_figures]
    set ugf_row [kosta::spec::row_of $rows ugf]
    set gain_row [kosta::spec::row_of $rows dc_gain]
    set low_ugf [dict replace $good ugf [family_test::si $ugf_row [expr {[dict get $ugf_row limit] * 0.9}]]]
    set low_both [dict replace $low_ugf dc_gain [family_test::si $gain_row [expr {[dict get $gain_row limit] * 0.9}]]]
    set results [list \
        [family_test::result cl0p5p_rnone $good] \
        [family_test::result cl1p_rnone $low_both given_up {ugf {the current budget is spent}} missed {ugf 90 125 dc_gain 4500 5250}] \
        [family_test::result cl2p_rnone [dict remove $good cmrr_dc] failure "bench log ac_cmrr.log reports: Error: made up by tests/family.test\nsecond line"] \
        [family_test::result cl5p_rnone {} sized 0 error "dc_gain row: the aim is not reached"]]
    set lines [kosta::family::figures_table $rows $results]
    set text [join $lines \n]
    list [llength $lines] \
        [regexp {\| cl0p5p_rnone \| 0\.5 \| none \| [0-9.]+ \| [0-9.]+ \| [0-9.]+ \| [0-9.]+ \| [0-9.]+ \| [0-9.]+ \| 6 of 6 \| none \|} $text] \
        [regexp {\| cl1p_rnone \|[^\n]*\| 4 of 6 \| \*\*dc_gain\*\* 4500 V/V \(limit at least 5000 V/V\): its sizing aim was still missed after the last refinement round \(round 3\); \*\*ugf\*\* 90 MHz \(limit at least 100 MHz\): the sizing gave its aim up: the current budget is spent \|} $text] \
        [regexp {\| cl2p_rnone \|[^\n]*\| - \| 5 of 6 \| \*\*cmrr_dc\*\* \(limit at least 60 dB\): not measured: bench log ac_cmrr.log reports: Error: made up by tests/family.test \|} $text] \
        [regexp {\| cl5p_rnone \| 5 \| none \| - \| - \| - \| - \| - \| - \| 0 of 6 \| not sized: dc_gain row: the aim is not reached \|} $text] \
        [kosta::family::summary_lines $rows $results]
} -result {6 1 1 1 1 {{Points that meet every binding row of sc_buffer_1p at tt: cl0p5p_rnone.} {Points that miss at least one: cl1p_rnone (4 of 6), cl2p_rnone (5 of 6), cl5p_rnone (0 of 6); the last column of the table says which rows and why.}}}

# The printed verdict table, read from its text: an at-least row (DC gain)
# and an at-most row (supply current) each just past its limit at one point
# and just inside at the other, with the points in both orders.
proc family_test::printed_verdicts {rows results point} {
    set names [lmap row $rows {dict get $row row}]
    foreach line [kosta::family::verdict_table $rows $results] {
        set cells [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
        if {[lindex $cells 0] eq $point} {
            return [list [lindex $cells [expr {[lsearch $names dc_gain] + 1}]] [lindex $cells [expr {[lsearch $names supply_current] + 1}]]]
        }
    }
    return {}
}

test family-report-verdicts {the printed verdict table: DC gain just past its limit reads missed and supply current just inside met at one point, the other way round at the other, in both orders of the points} -body {
    set rows [family_test::rows]
    set gain [kosta::spec::row_of $rows dc_gain]
    set supply [kosta::spec::row_of $rows supply_current]
    set good [family_test::meeting_figures]
    set a [dict replace $good dc_gain [family_test::si $gain [expr {[dict get $gain limit] * (1 - 1e-6)}]] \
                              supply_current [family_test::si $supply [expr {[dict get $supply limit] * (1 - 1e-6)}]]]
    set b [dict replace $good dc_gain [family_test::si $gain [expr {[dict get $gain limit] * (1 + 1e-6)}]] \
                              supply_current [family_test::si $supply [expr {[dict get $supply limit] * (1 + 1e-6)}]]]
    set one [list [family_test::result cl0p5p_rnone $a] [family_test::result cl1p_rnone $b]]
    set two [lreverse $one]
    list [family_test::printed_verdicts $rows $one cl0p5p_rnone] [family_test::printed_verdicts $rows $one cl1p_rnone] \
         [family_test::printed_verdicts $rows $two cl0p5p_rnone] [family_test::printed_verdicts $rows $two cl1p_rnone]
} -result {{missed met} {met missed} {missed met} {met missed}}

test family-report-aims {the sizing's aims not reached are listed per sized point with the reason; a point not sized or with none missed has no line} -body {
    set good [family_test::meeting_figures]
    set results [list \
        [family_test::result cl0p5p_rnone $good missed {phase_margin 64.2 66 settle_drift 0.05 0.04} given_up {phase_margin {Rz at its most}}] \
        [family_test::result cl1p_rnone $good] \
        [family_test::result cl5p_rnone {} sized 0 error "made up"]]
    list [kosta::family::aim_lines $results] [kosta::family::aim_lines [lrange $results 1 end]]
} -result {{{- cl0p5p_rnone: phase_margin 64.2 against the aim 66 (given up: Rz at its most); settle_drift 0.05 against the aim 0.04 (still missed after the last round)}} {{Every sized point reached every aim of its sizing.}}}

test family-plot-refuses {the figure is not drawn from a data file with a line it cannot read: the plot fails and leaves no PNG} -body {
    set dir [kosta_test::scratch family-plot-refuses]
    set data [kosta::write_file [file join $dir family.txt] [join [list \
        "run made up by tests/family.test" \
        "limit ugf at_least 100 MHz" \
        "point cl1p_rnone 1 none 150" \
        "point cl2p_rnone 2 none 1O0"] \n]\n]
    set png [file join $dir family.png]
    list [catch {kosta::family::plot $data $png} message] \
        [regexp {lib/family_plot.py failed: .*'1O0'} $message] [file exists $png]
} -result {1 1 0}

# ---------------------------------------------------------------- kosta family

test family-unknown-point {kosta family nokit fails naming nokit and listing the grid, and runs nothing} -body {
    set build [kosta_test::scratch family-unknown-point]
    set code [catch {exec env KOSTA_BUILD=$build tclsh [file join $kosta_test_root bin kosta] family cl1p_rnone nokit 2>@1} output]
    set listed 1
    foreach point [kosta::family::points] {
        if {[string first $point $output] < 0} { set listed 0 }
    }
    list $code [regexp {kosta family: FAIL: unknown family point 'nokit'} $output] $listed \
        [file exists [file join $build family]] [file exists [file join $build family_cl1p_rnone]]
} -result {1 1 1 0 0}

test family-twice {a point named twice fails before anything runs} -body {
    list [catch {kosta::family::check_points {cl1p_rnone cl2p_rnone cl1p_rnone}} message] $message
} -result {1 {family point cl1p_rnone is named twice}}

# The short form on a copy of the repository; its docs/family/ (the
# committed report, when there is one) must come out as it went in.
set family_test::copy [kosta_test::copy_repo family-short]
set family_test::docs_before [dict create]
foreach name {family.md family.png} {
    dict set family_test::docs_before $name [family_test::bytes [file join $family_test::copy docs family $name]]
}
lassign [kosta_test::kosta $family_test::copy family $family_test::same_as_reference] family_test::code family_test::output
puts "---- kosta family $family_test::same_as_reference output (repository copy) ----"
puts $family_test::output
puts "---- end of kosta family output ----"
set family_test::report [file join $family_test::copy build family]

test family-short-run {kosta family cl1p_rnone exits 0 and writes the table with the point's figures, the data and a PNG into build/family/} -body {
    set md [family_test::bytes [file join $family_test::report family.md]]
    set number {[0-9][0-9.e+]*}
    list $family_test::code \
        [regexp "\\| cl1p_rnone \\| 1 \\| none \\| $number \\| $number \\| $number \\| $number \\| $number \\| $number \\| \[0-6\] of 6 \\| \[^|\]+ \\|" $md] \
        [regexp {Run: `tclsh bin/kosta family cl1p_rnone`, (commit [0-9a-f]+|no commit known)} $md] \
        [regexp {Corner tt only .* schematic view only} $md] \
        [regexp -line "^point cl1p_rnone 1 none $number $number $number $number\$" [family_test::bytes [file join $family_test::report family.txt]]] \
        [family_test::is_png [file join $family_test::report family.png]]
} -result {0 1 1 1 1 1}

test family-short-docs {the short form leaves docs/family/ of the copy as it was} -body {
    set changed {}
    foreach name {family.md family.png} {
        if {[family_test::bytes [file join $family_test::copy docs family $name]] ne [dict get $family_test::docs_before $name]} {
            lappend changed $name
        }
    }
    set changed
} -result {}

# Same load, Cc and current budget as sc_buffer_1p: the generator gives the
# same sizes as the repository's sizes/sc_buffer_1p.tcl.
test family-short-sizes {cl1p_rnone's sizes (build/family/cl1p_rnone/sizes.tcl) equal sizes/sc_buffer_1p.tcl's} -body {
    set path [file join $family_test::report $family_test::same_as_reference sizes.tcl]
    kosta::source_data $path $path
    set ours [kosta::params::check_sizes $path [dict get $kosta::sizes family_$family_test::same_as_reference]]
    kosta::source_data [file join $family_test::copy sizes sc_buffer_1p.tcl] sizes/sc_buffer_1p.tcl
    family_test::size_differences $ours [dict get $kosta::sizes sc_buffer_1p]
} -result {}

# ---------------------------------------------------------------- the committed report

set family_test::committed [file join $kosta_test_root docs family family.md]

test family-committed-points {docs/family/family.md has a line with figures for every point of spec/family.tcl} -body {
    set md [kosta::read_file $family_test::committed]
    set missing {}
    foreach point [kosta::family::points] {
        if {![regexp "\\n\\| $point \\| \[^|\n\]+ \\| \[^|\n\]+ \\| \[^\n\]* \\| \[0-6\] of 6 \\| " $md]} { lappend missing $point }
    }
    set missing
} -result {}

test family-committed-run {docs/family/family.md names the run of the whole grid (make family or kosta family, a commit), at tt on the schematic; family.png beside it is a PNG} -body {
    set md [kosta::read_file $family_test::committed]
    list [regexp {Run: `(make family|tclsh bin/kosta family)`( \(which ran `tclsh bin/kosta family`\))?, commit [0-9a-f]{7,}} $md] \
        [regexp {Corner tt only .* schematic view only} $md] \
        [regexp {the typical corner of the schematic only} $md] \
        [family_test::is_png [file join [file dirname $family_test::committed] family.png]]
} -result {1 1 1 1}

test family-command-text-1 {the report names `make family` only when the Makefile's target ran it (KOSTA_FAMILY_MAKE), not whenever make is an ancestor (MAKELEVEL, as under make test)} -body {
    set saved [array get ::env]
    set ::env(MAKELEVEL) 1
    catch {unset ::env(KOSTA_FAMILY_MAKE)}
    set under_make_test [kosta::family::command_text cl1p_rnone]
    set ::env(KOSTA_FAMILY_MAKE) 1
    set from_target [kosta::family::command_text cl1p_rnone]
    set all_points [kosta::family::command_text {}]
    array unset ::env
    array set ::env $saved
    list $under_make_test $from_target $all_points
} -result {{`tclsh bin/kosta family cl1p_rnone`} {`make family POINTS="cl1p_rnone"` (which ran `tclsh bin/kosta family cl1p_rnone`)} {`make family` (which ran `tclsh bin/kosta family`)}}

cleanupTests
