# DRC gate: the real layout passes the kit's KLayout deck with 0 violations;
# a missing, empty, truncated, garbled or incomplete report fails; one
# violation in one rule while every other rule is clean fails (the limit is 0);
# a planted metal spacing cut fails.
# Damaged reports are made here from the real run's report, in a scratch folder.
source [file join [file dirname [file normalize [info script]]] common.tcl]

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

# The verdict and the reasons joined, for -match glob.
proc drc_test::judged {args} {
    set result [kosta::drc::judge {*}$args]
    return "[dict get $result verdict]: [join [dict get $result reasons] {; }]"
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
} -match glob -result {FAIL: *report*none.lyrdb is missing*}

test drc-missing-2 {no report at all fails} -body {
    drc_test::judged
} -match glob -result {FAIL: no report was given*}

test drc-empty-1 {an empty report fails} -body {
    drc_test::judged [drc_test::write [file join [kosta_test::scratch drc_empty] report.lyrdb] ""]
} -match glob -result {FAIL: *is empty*}

test drc-truncated-1 {a report cut in half fails} -body {
    set copy [drc_test::copy_report truncated1]
    set text [drc_test::text $copy]
    drc_test::judged [drc_test::write $copy [string range $text 0 [expr {[string length $text] / 2}]]]
} -match glob -result {FAIL: *truncated*}

test drc-truncated-2 {a report missing only its closing tag fails} -body {
    set copy [drc_test::copy_report truncated2]
    set text [string trimright [drc_test::text $copy]]
    set cut [string range $text 0 end-[string length </report-database>]]
    drc_test::judged [drc_test::write $copy $cut]
} -match glob -result {FAIL: *truncated*}

test drc-garbled-1 {a report with an unparsed line among its categories fails} -body {
    set copy [drc_test::copy_report garbled1]
    set text [drc_test::text $copy]
    set at [string first </category> $text]
    set garbled "[string range $text 0 [expr {$at + 10}]]\n  garbage line\n[string range $text [expr {$at + 11}] end]"
    drc_test::judged [drc_test::write $copy $garbled]
} -match glob -result {FAIL: *unparsed text in the categories section*}

test drc-garbled-2 {a report whose item names a rule it does not list fails} -body {
    set copy [drc_test::copy_report garbled2]
    set item "<items>\n  <item>\n   <category>'NO.SUCH.RULE'</category>\n   <multiplicity>1</multiplicity>\n  </item>"
    drc_test::judged [drc_test::write $copy [string map [list <items> $item] [drc_test::text $copy]]]
} -match glob -result {FAIL: *NO.SUCH.RULE*not among the report's categories*}

test drc-part-1 {a report without the antenna rules fails} -body {
    set copy [drc_test::copy_report part1]
    set text [drc_test::text $copy]
    drc_test::judged [drc_test::write $copy [drc_test::drop_categories $text {Ant\.[^<]*}]]
} -match glob -result {FAIL: *antenna rules*not listed*}

test drc-part-2 {a report without the extra rules fails} -body {
    set copy [drc_test::copy_report part2]
    set text [drc_test::text $copy]
    foreach rule [dict get [dict get [kosta::drc::parts] extra] markers] {
        set text [drc_test::drop_categories $text [string map {. \\.} $rule]]
    }
    drc_test::judged [drc_test::write $copy $text]
} -match glob -result {FAIL: *extra rules*not listed*}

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
} -match glob -result {*antenna rules*did not log that it finished*}

test drc-log-2 {a non-zero exit of run_drc.py fails even with complete logs} -body {
    kosta::drc::check_logs [file dirname $real_report] $variant 1
} -match glob -result {*run_drc.py exited 1*}

test drc-gds-missing-1 {the gate cannot run without a GDS: an error, not a pass} -body {
    kosta_test::with_build [kosta_test::scratch drc_nogds] {
        set code [catch {kosta::drc::gate $variant} message]
    }
    list $code $message
} -match glob -result {1 {layout *.gds is missing or empty*}}

test drc-fault-spacing-1 {planted patch drc_metal_spacing.patch: layout and DRC on the copy fail on a metal spacing rule} -body {
    set copy [kosta_test::copy_repo drc_fault_spacing]
    kosta_test::apply_fault $copy drc_metal_spacing.patch
    lassign [kosta_test::kosta $copy layout $variant] layout_code layout_output
    lassign [kosta_test::kosta $copy drc $variant] drc_code drc_output
    set result [kosta_test::with_build [file join $copy build] {
        kosta::drc::judge [kosta::drc::report_path $variant]
    }]
    set spacing {}
    foreach rule [dict keys [dict get $result counts]] {
        if {[regexp {^T?M[1-5]\.[befi]$} $rule]} { lappend spacing $rule }
    }
    list $layout_code $drc_code [dict get $result verdict] [expr {[llength $spacing] > 0}]
} -result {0 1 FAIL 1}

cleanupTests
