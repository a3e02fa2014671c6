# DRC gate: the real layout passes the kit's KLayout deck with 0 violations;
# a missing, empty, truncated, garbled or incomplete report fails; one
# violation in one rule while every other rule is clean fails (the limit is 0);
# a planted metal spacing cut fails. Each failure is held to the gate's own
# message. The test case tests/cases/drc_metal_spacing_at_rule.patch, a Metal5
# space exactly at the kit's rule M5.b, passes with 0 violations. The planted
# cut and the case at the rule run on every design (kosta_test::designs); the
# real run and the damaged reports made from it, on sc_buffer_1p.
# Damaged reports are made here from the real run's report, in a scratch folder.
source [file join [file dirname [file normalize [info script]]] common.tcl]

# This file's real run builds in a folder of its own, so that the main
# job's figures in build/ (tests/flow.test), from which CI prints the unmet
# list, stay as the main job left them.
set ::env(KOSTA_BUILD) [kosta::fresh_dir [kosta::build_dir tests [file rootname [file tail [info script]]]_build]]

set variant sc_buffer_1p

# One real run (layout, then the DRC gate), shared by the tests below.
set real_code [catch {
    kosta::layout::run $variant
    kosta::drc::gate $variant
} real_result]
set real_report [kosta::drc::report_path $variant]

namespace eval drc_test {}

# A copy of the real report in a fresh scratch folder.
proc drc_test::copy_report {name} {
    set dir [kosta_test::scratch drc_$name]
    set copy [file join $dir report.lyrdb]
    file copy -force $::real_report $copy
    return $copy
}

proc drc_test::text {path} { return [kosta::read_file $path] }

proc drc_test::write {path text} { kosta::write_file $path $text; return $path }

# Removes the categories whose name matches the regexp name_re.
proc drc_test::drop_categories {text name_re} {
    set category_re "<category>\\s*<name>$name_re</name>\[^<\]*<description>\[^<\]*</description>\[^<\]*<categories>\[^<\]*</categories>\[^<\]*</category>"
    regsub -all $category_re $text "" text
    return $text
}

# The verdict and the reasons joined.
proc drc_test::judged {args} {
    set result [kosta::drc::judge {*}$args]
    return "[dict get $result verdict]: [join [dict get $result reasons] {; }]"
}

# What drc_test::judged must give for a failure with these reasons.
proc drc_test::failed {args} {
    return "FAIL: [join $args {; }]"
}

# The path of file in the scratch folder drc_<name> (as copy_report and
# kosta_test::scratch make it), for the expected messages.
proc drc_test::scratch_path {name file} {
    return [kosta::build_dir tests drc_$name $file]
}

# The gate's reason for each part of the deck that a report does not show.
set drc_test::not_shown [dict create \
    main    "the report does not show the main deck (ihp-sg13g2.drc, all tables): rules NW.b, M1.b, forbidden.colwind are not listed" \
    antenna "the report does not show the antenna rules (antenna.drc): rules Ant.a, Ant.g, Ant.i are not listed" \
    extra   "the report does not show the extra rules (sg13g2_maximal.drc, with the latch-up rules LU.a and LU.b): rules NW.a, M1.c, LBE.f, LU.a, LU.b are not listed"]
# A report that cannot be parsed shows no part.
set drc_test::no_part [dict values $drc_test::not_shown]

# Applies a test case patch from tests/cases/ to a repository copy, as
# kosta_test::apply_fault does for tests/faults/: a patch that does not apply
# cleanly is an error.
proc drc_test::apply_case {copy case} {
    set patch [file join $::kosta_test_root tests cases $case]
    exec patch -p1 -d $copy --forward --batch -i $patch
}

# The Metal5 (GDS 67/0, the kit's layer map) spaces and notches of a GDS that
# are under limit um, in um, measured with KLayout's Python module.
proc drc_test::metal5_spaces_under {gds cell limit} {
    set script [file join [kosta_test::scratch drc_metal5_spaces] spaces.py]
    kosta::write_file $script [join {
        "import sys"
        "import klayout.db as db"
        "layout = db.Layout()"
        "layout.read(sys.argv[1])"
        "top = layout.cell(sys.argv[2])"
        "metal5 = db.Region(top.begin_shapes_rec(layout.layer(67, 0))).merged()"
        "for pair in metal5.space_check(int(round(float(sys.argv[3]) / layout.dbu))).each():"
        "    print('%.4f' % (pair.distance() * layout.dbu))"
    } \n]\n
    return [exec [kosta::drc::python_exe] $script $gds $cell $limit]
}

test drc-real-1 {the real layout passes: gate returns 0, report parsed, 0 violations, every part present} -body {
    set result [kosta::drc::judge $real_report]
    list $real_code $real_result [dict get $result verdict] [dict get $result total] [dict get $result parts]
} -result {0 0 PASS 0 {main 1 antenna 1 extra 1}}

test drc-real-2 {the real run's logs show each part finished and run_drc.py exited 0} -body {
    kosta::drc::check_logs [file dirname $real_report] $variant 0
} -result {}

test drc-missing-1 {a missing report fails} -body {
    drc_test::judged [file join [kosta_test::scratch drc_missing] none.lyrdb]
} -result [drc_test::failed "report [drc_test::scratch_path missing none.lyrdb] is missing" {*}$drc_test::no_part]

test drc-missing-2 {no report at all fails} -body {
    drc_test::judged
} -result [drc_test::failed "no report was given" {*}$drc_test::no_part]

test drc-empty-1 {an empty report fails} -body {
    drc_test::judged [drc_test::write [file join [kosta_test::scratch drc_empty] report.lyrdb] ""]
} -result [drc_test::failed "report [drc_test::scratch_path empty report.lyrdb] is empty" {*}$drc_test::no_part]

test drc-truncated-1 {a report cut in half fails} -body {
    set copy [drc_test::copy_report truncated1]
    set text [drc_test::text $copy]
    drc_test::judged [drc_test::write $copy [string range $text 0 [expr {[string length $text] / 2}]]]
} -result [drc_test::failed "report [drc_test::scratch_path truncated1 report.lyrdb] does not end with </report-database>: truncated or not a KLayout report" {*}$drc_test::no_part]

test drc-truncated-2 {a report missing only its closing tag fails} -body {
    set copy [drc_test::copy_report truncated2]
    set text [string trimright [drc_test::text $copy]]
    set cut [string range $text 0 end-[string length </report-database>]]
    drc_test::judged [drc_test::write $copy $cut]
} -result [drc_test::failed "report [drc_test::scratch_path truncated2 report.lyrdb] does not end with </report-database>: truncated or not a KLayout report" {*}$drc_test::no_part]

test drc-garbled-1 {a report with an unparsed line among its categories fails} -body {
    set copy [drc_test::copy_report garbled1]
    set text [drc_test::text $copy]
    set at [string first </category> $text]
    set garbled "[string range $text 0 [expr {$at + 10}]]\n  garbage line\n[string range $text [expr {$at + 11}] end]"
    drc_test::judged [drc_test::write $copy $garbled]
} -result [drc_test::failed "report [drc_test::scratch_path garbled1 report.lyrdb]: unparsed text in the categories section: 'garbage line'" {*}$drc_test::no_part]

test drc-garbled-2 {a report whose item names a rule it does not list fails} -body {
    set copy [drc_test::copy_report garbled2]
    set item "<items>\n  <item>\n   <category>'NO.SUCH.RULE'</category>\n   <multiplicity>1</multiplicity>\n  </item>"
    drc_test::judged [drc_test::write $copy [string map [list <items> $item] [drc_test::text $copy]]]
} -result [drc_test::failed "report [drc_test::scratch_path garbled2 report.lyrdb]: an item names rule 'NO.SUCH.RULE', which is not among the report's categories" {*}$drc_test::no_part]

test drc-part-1 {a report without the antenna rules fails} -body {
    set copy [drc_test::copy_report part1]
    set text [drc_test::text $copy]
    drc_test::judged [drc_test::write $copy [drc_test::drop_categories $text {Ant\.[^<]*}]]
} -result [drc_test::failed [dict get $drc_test::not_shown antenna]]

test drc-part-2 {a report without the extra rules fails} -body {
    set copy [drc_test::copy_report part2]
    set text [drc_test::text $copy]
    foreach rule [dict get [dict get [kosta::drc::parts] extra] markers] {
        set text [drc_test::drop_categories $text [string map {. \\.} $rule]]
    }
    drc_test::judged [drc_test::write $copy $text]
} -result [drc_test::failed [dict get $drc_test::not_shown extra]]

test drc-part-latchup-1 {a report without the latch-up rules LU.a and LU.b (the rest of the extra rules listed) fails} -body {
    set copy [drc_test::copy_report part_lu]
    set text [drc_test::text $copy]
    foreach rule {LU.a LU.b} {
        set text [drc_test::drop_categories $text [string map {. \\.} $rule]]
    }
    drc_test::judged [drc_test::write $copy $text]
} -result [drc_test::failed "the report does not show the extra rules (sg13g2_maximal.drc, with the latch-up rules LU.a and LU.b): rules LU.a, LU.b are not listed"]

test drc-latchup-1 {one LU.a violation (every other rule clean) fails, and one LU.b violation fails} -body {
    set copy [drc_test::copy_report lu1]
    set clean [drc_test::text $copy]
    set result {}
    foreach rule {LU.a LU.b} {
        set item "<items>\n  <item>\n   <tags />\n   <category>'$rule'</category>\n   <cell>$variant</cell>\n   <visited>false</visited>\n   <multiplicity>1</multiplicity>\n   <comment />\n   <image />\n   <values>\n    <value>polygon: (0,0;0,1;1,1;1,0)</value>\n   </values>\n  </item>"
        set judged [kosta::drc::judge [drc_test::write $copy [string map [list <items> $item] $clean]]]
        lappend result [dict get $judged verdict] [dict get $judged counts]
    }
    set result
} -result {FAIL {LU.a 1} FAIL {LU.b 1}}

test drc-one-1 {one violation in one rule, every other rule clean, fails} -body {
    set copy [drc_test::copy_report one1]
    set clean [kosta::drc::judge $copy]
    set item "<items>\n  <item>\n   <tags />\n   <category>'M1.b'</category>\n   <cell>$variant</cell>\n   <visited>false</visited>\n   <multiplicity>1</multiplicity>\n   <comment />\n   <image />\n   <values>\n    <value>edge-pair: (0,0;1,0)/(0,0.17;1,0.17)</value>\n   </values>\n  </item>"
    set result [kosta::drc::judge [drc_test::write $copy [string map [list <items> $item] [drc_test::text $copy]]]]
    list [dict get $clean verdict] [dict get $clean total] [dict get $result verdict] [dict get $result counts] [dict get $result reasons]
} -result {PASS 0 FAIL {M1.b 1} {{1 violation(s) in 1 rule(s); the limit is 0}}}

test drc-log-1 {a run whose antenna part did not log its finish fails} -body {
    set dir [kosta_test::scratch drc_log1]
    foreach log [glob -directory [file dirname $real_report] *.log] { file copy $log $dir }
    set run_log [file join $dir run_drc.log]
    drc_test::write $run_log [string map {{Completed running Antenna checks.} {}} [drc_test::text $run_log]]
    kosta::drc::check_logs $dir $variant 0
} -result [list "the antenna rules (antenna.drc) did not log that it finished ('Completed running Antenna checks.' not in run_drc.log)"]

test drc-log-2 {a non-zero exit of run_drc.py fails even with complete logs} -body {
    kosta::drc::check_logs [file dirname $real_report] $variant 1
} -result [list "run_drc.py exited 1 (see [file join [file dirname $real_report] run_drc.log])"]

test drc-gds-missing-1 {the gate cannot run without a GDS: an error, not a pass} -body {
    kosta_test::with_build [kosta_test::scratch drc_nogds] {
        set code [catch {kosta::drc::gate $variant} message]
    }
    list $code $message
} -result [list 1 "layout [file join [drc_test::scratch_path nogds $variant] layout $variant.gds] is missing or empty: run kosta layout first"]

# The planted spacing cut and the case at the rule, on every design
# (kosta_test::designs): the same fixed list of faults on every design.
foreach design [kosta_test::designs] {
    test drc-fault-spacing-1-$design "$design: planted patch drc_metal_spacing.patch: layout and DRC on the copy fail on a metal spacing rule" -body {
        set copy [kosta_test::copy_repo drc_fault_spacing_$design]
        kosta_test::apply_fault $copy drc_metal_spacing.patch
        lassign [kosta_test::kosta $copy layout $design] layout_code layout_output
        lassign [kosta_test::kosta $copy drc $design] drc_code drc_output
        set result [kosta_test::with_build [file join $copy build] {
            kosta::drc::judge [kosta::drc::report_path $design]
        }]
        set spacing {}
        foreach rule [dict keys [dict get $result counts]] {
            if {[regexp {^T?M[1-5]\.[befi]$} $rule]} { lappend spacing $rule }
        }
        list $layout_code $drc_code [dict get $result verdict] [expr {[llength $spacing] > 0}] [dict exists $result counts M5.b]
    } -result {0 1 FAIL 1 1}

    test drc-case-spacing-at-rule-1-$design "$design: test case drc_metal_spacing_at_rule.patch: a Metal5 space exactly at M5.b (0.21 um) passes with 0 violations" -body {
        set copy [kosta_test::copy_repo drc_case_spacing_at_rule_$design]
        drc_test::apply_case $copy drc_metal_spacing_at_rule.patch
        lassign [kosta_test::kosta $copy layout $design] layout_code layout_output
        lassign [kosta_test::kosta $copy drc $design] drc_code drc_output
        lassign [kosta_test::with_build [file join $copy build] {
            list [kosta::drc::judge [kosta::drc::report_path $design]] \
                 [kosta::drc::parse_report [kosta::drc::report_path $design]] \
                 [kosta::drc::gds_path $design]
        }] result parsed gds
        # The case is at the rule only if the drawn gap is 0.21 um: the Metal5
        # spaces under 0.215 um (the next grid step) must be there, and all 0.21 um.
        set spaces [lsort -unique [drc_test::metal5_spaces_under $gds $design 0.215]]
        list $layout_code $drc_code [dict get $result verdict] [dict get $result total] \
            [expr {"M5.b" in [dict get $parsed categories]}] $spaces
    } -result {0 0 PASS 0 1 0.2100}
}

cleanupTests
