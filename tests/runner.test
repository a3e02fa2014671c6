# The test runner, tests/run.tcl, run as its own tclsh on small test files
# written into scratch folders. Each small file sources the project's
# tests/common.tcl, so it runs with the tcltest set-up of the real test files.
# Checked: a skipped test counts as failed and is named (also a skip that
# prints no line); a file of passing tests gives 0 failed; a file that crashes
# before tcltest's summary, or exits non-zero after it, counts as failed; a
# failing test in the known-misses list is printed as a listed miss and does
# not fail the run, the same test unlisted does, a listed test that is skipped
# still does, and an unreadable list fails the run. Every run points
# KOSTA_KNOWN_MISSES at a list written here, so tests/known_misses.txt plays
# no part.
source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval runner_test {
    variable run_tcl [file join $::kosta_test_root tests run.tcl]
    variable common [file join $::kosta_test_root tests common.tcl]
}

# Writes a small test file NAME.test into dir: it sources tests/common.tcl,
# then holds body, then (unless ending is given) calls cleanupTests.
proc runner_test::sample {dir name body {ending cleanupTests}} {
    variable common
    set path [file join $dir $name.test]
    kosta::write_file $path "[list source $common]\n$body\n$ending\n"
    return $path
}

# Writes the known-misses list (one name a line) into dir; returns its path.
proc runner_test::misses {dir names} {
    return [kosta::write_file [file join $dir misses.txt] [join [concat {{# misses of this test}} $names] \n]\n]
}

# Runs tests/run.tcl on files with KOSTA_KNOWN_MISSES set to misses_path.
# Returns {exit_code summary failed_line listed_line}: the last
# "N passed, N failed" line, and the "Failed:" and "Listed misses" lines ("" if
# none).
proc runner_test::run {misses_path args} {
    variable run_tcl
    set code [catch {exec env KOSTA_KNOWN_MISSES=$misses_path tclsh $run_tcl {*}$args 2>@1} output options]
    if {$code} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} { error "tests/run.tcl could not be run: $output" }
        set code [lindex $status 2]
    }
    set lines [split $output \n]
    set summary [lindex [lsearch -all -inline -regexp $lines {^\d+ passed, \d+ failed$}] end]
    set failed_line [lindex [lsearch -all -inline -glob $lines {Failed: *}] end]
    set listed_line [lindex [lsearch -all -inline -glob $lines {Listed misses *}] end]
    return [list $code $summary $failed_line $listed_line]
}

set pass_body {test runner-sample-pass-1 {passes} -body {expr {1 + 1}} -result 2}
set fail_body {test runner-sample-miss-1 {fails} -body {expr {1 + 1}} -result 3}

test runner-skip-1 {a test skipped by a false constraint: exit 1, counted as 1 failed, named with its constraint} -body {
    set dir [kosta_test::scratch runner_skip]
    set path [runner_test::sample $dir skip "testConstraint sample_never 0\n$pass_body\ntest runner-sample-skip-1 {skipped} -constraints sample_never -body {expr 1} -result 1"]
    runner_test::run [runner_test::misses $dir {}] $path
} -result {1 {1 passed, 1 failed} {Failed: runner-sample-skip-1 (skipped: sample_never)} {}}

test runner-skip-2 {a test skipped by tcltest's -skip, which prints no SKIPPED line: still counted as failed} -body {
    set dir [kosta_test::scratch runner_skip2]
    set path [runner_test::sample $dir skip2 "::tcltest::configure -skip runner-sample-skip-2\n$pass_body\ntest runner-sample-skip-2 {skipped} -body {expr 1} -result 1"]
    runner_test::run [runner_test::misses $dir {}] $path
} -result {1 {1 passed, 1 failed} {Failed: skip2.test (1 skipped without a SKIPPED line)} {}}

test runner-pass-1 {a file with one passing test only: exit 0, 0 failed} -body {
    set dir [kosta_test::scratch runner_pass]
    set path [runner_test::sample $dir pass $pass_body]
    runner_test::run [runner_test::misses $dir {}] $path
} -result {0 {1 passed, 0 failed} {} {}}

test runner-crash-1 {a file that crashes after a passing test, before tcltest's summary: counted as failed} -body {
    set dir [kosta_test::scratch runner_crash]
    set path [runner_test::sample $dir crash "$pass_body\nerror {sample crash}"]
    runner_test::run [runner_test::misses $dir {}] $path
} -result {1 {1 passed, 1 failed} {Failed: crash.test (no tcltest summary: crashed or exited early)} {}}

test runner-exit-1 {a file whose tclsh exits 2 after tcltest's summary: counted as failed} -body {
    set dir [kosta_test::scratch runner_exit]
    set path [runner_test::sample $dir exit $pass_body "cleanupTests\nexit 2"]
    runner_test::run [runner_test::misses $dir {}] $path
} -result {1 {1 passed, 1 failed} {Failed: exit.test (tclsh exited 2 after its tcltest summary)} {}}

test runner-miss-1 {a failing test listed in the known-misses list: printed as a listed miss, exit 0, 0 failed} -body {
    set dir [kosta_test::scratch runner_miss]
    set path [runner_test::sample $dir miss $fail_body]
    runner_test::run [runner_test::misses $dir runner-sample-miss-1] $path
} -result {0 {0 passed, 0 failed} {} {Listed misses (failing, kept in, in misses.txt): runner-sample-miss-1}}

test runner-miss-2 {the same failing test, not listed: exit 1, 1 failed, named} -body {
    set dir [kosta_test::scratch runner_miss2]
    set path [runner_test::sample $dir miss $fail_body]
    runner_test::run [runner_test::misses $dir runner-sample-other-1] $path
} -result {1 {0 passed, 1 failed} {Failed: runner-sample-miss-1} {}}

test runner-miss-3 {a listed test that is skipped: still counted as failed} -body {
    set dir [kosta_test::scratch runner_miss3]
    set path [runner_test::sample $dir miss3 "testConstraint sample_never 0\ntest runner-sample-miss-3 {skipped} -constraints sample_never -body {expr 1} -result 1"]
    runner_test::run [runner_test::misses $dir runner-sample-miss-3] $path
} -result {1 {0 passed, 1 failed} {Failed: runner-sample-miss-3 (skipped: sample_never)} {}}

test runner-miss-4 {a KOSTA_KNOWN_MISSES that names no file fails the run} -body {
    set dir [kosta_test::scratch runner_miss4]
    set path [runner_test::sample $dir pass $pass_body]
    runner_test::run [file join $dir none.txt] $path
} -result {1 {0 passed, 1 failed} {} {}}

cleanupTests
