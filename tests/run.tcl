#!/usr/bin/env tclsh
# Runs every tests/*.test file (or those named) in its own tclsh, reads tcltest's
# per-test lines and summaries, and prints "N passed, N failed". tcltest alone
# exits 0 when a test fails, so this runner sets the exit code: 1 when anything
# counts as failed, else 0. Before the summary it prints each file's wall and
# CPU time (a record for the README's CI budget; no file fails on a time).
#
# Counted as failed, and named in the "Failed:" line:
# - a test that tcltest reports FAILED, unless it is a listed miss (below);
# - a skipped test (nothing may be skipped): tests/common.tcl has tcltest print
#   "++++ NAME SKIPPED: reason" for each, and the summary's Skipped count is
#   held against those lines, so a skip that prints no line (tcltest's -skip
#   and -match) is counted too, under its file's name;
# - a file without tcltest's summary (it crashed or exited before
#   cleanupTests): once, under its file's name;
# - a file whose tclsh exited non-zero after its summary: once.
#
# Listed misses: a test named in the known-misses list that fails is printed
# as a listed miss and does not fail the run; a listed test that is skipped
# still counts as failed. The list is tests/known_misses.txt beside this
# script (no file: no listed misses), or the file that the environment
# variable KOSTA_KNOWN_MISSES names (tests/runner.test points it at lists of
# its own); a KOSTA_KNOWN_MISSES file that cannot be read fails the run. One
# test name a line, as the first word; blank lines and lines starting with #
# are skipped.

set tests_dir [file dirname [file normalize [info script]]]

proc known_misses_path {tests_dir} {
    if {[info exists ::env(KOSTA_KNOWN_MISSES)] && $::env(KOSTA_KNOWN_MISSES) ne ""} {
        return $::env(KOSTA_KNOWN_MISSES)
    }
    return [file join $tests_dir known_misses.txt]
}

proc known_misses {path required} {
    set names {}
    if {![file exists $path] && !$required} { return $names }
    set fh [open $path]
    foreach line [split [read $fh] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lappend names [lindex $line 0]
    }
    close $fh
    return $names
}

# CPU seconds of the children this process has waited for (Linux
# /proc/self/stat, cutime + cstime). The runner reads it itself, not through
# lib/kosta.tcl (kosta::cpu_seconds), so that a broken lib/ cannot stop it.
proc children_cpu {} {
    if {[catch {
        set fh [open /proc/self/stat]
        set text [read $fh]
        close $fh
        set ticks [exec getconf CLK_TCK]
    }]} { return -1 }
    set fields [string range $text [expr {[string last ")" $text] + 2}] end]
    return [expr {([lindex $fields 13] + [lindex $fields 14]) / double($ticks)}]
}

proc run_file {path} {
    set code [catch {exec tclsh $path 2>@1} output options]
    if {$code} {
        set status [dict get $options -errorcode]
        set code [expr {[lindex $status 0] eq "CHILDSTATUS" ? [lindex $status 2] : 255}]
    }
    return [list $code $output]
}

set files $argv
if {![llength $files]} {
    set files [lsort [glob -directory $tests_dir *.test]]
}
set misses_path [known_misses_path $tests_dir]
set misses_given [expr {[info exists ::env(KOSTA_KNOWN_MISSES)] && $::env(KOSTA_KNOWN_MISSES) ne ""}]
if {[catch {known_misses $misses_path $misses_given} misses]} {
    puts "The known-misses list cannot be read: $misses"
    puts "0 passed, 1 failed"
    exit 1
}
set passed 0
set failed 0
set failed_names {}
set listed_misses {}
set times {}
set run_started [clock milliseconds]
foreach path $files {
    set file [file tail $path]
    set cpu_before [children_cpu]
    set started [clock milliseconds]
    lassign [run_file $path] code output
    lappend times $file [expr {([clock milliseconds] - $started) / 1000.0}] [expr {[children_cpu] - $cpu_before}]
    puts $output
    set summaries [regexp -all -inline -line {Total\s+\d+\s+Passed\s+\d+\s+Skipped\s+(\d+)\s+Failed\s+\d+} $output]
    if {![llength $summaries]} {
        # The file crashed before tcltest's summary: its tests did not all run.
        incr failed
        lappend failed_names "$file (no tcltest summary: crashed or exited early)"
    } elseif {$code != 0} {
        incr failed
        lappend failed_names "$file (tclsh exited $code after its tcltest summary)"
    }
    incr passed [regexp -all -line {^\+\+\+\+ \S+ PASSED} $output]

    set summary_skipped 0
    foreach {- n} $summaries { incr summary_skipped $n }
    set skipped_lines [regexp -all -inline -line {^\+\+\+\+ (\S+) SKIPPED: (.*)$} $output]
    foreach {- name reason} $skipped_lines {
        incr failed
        lappend failed_names "$name (skipped: [string trim $reason])"
    }
    set unnamed [expr {$summary_skipped - [llength $skipped_lines] / 3}]
    if {$unnamed > 0} {
        incr failed $unnamed
        lappend failed_names "$file ($unnamed skipped without a SKIPPED line)"
    }

    foreach {- name} [regexp -all -inline -line {^==== (\S+) FAILED} $output] {
        if {$name in $misses} {
            lappend listed_misses $name
        } else {
            incr failed
            lappend failed_names $name
        }
    }
}
# Time per file: a record of the run (the README's CI budget cites it), not
# a gate: no file fails on a time.
if {[catch {exec nproc} cores]} { set cores ? }
puts "Time per test file (wall and CPU seconds, $cores core(s)):"
foreach {file wall cpu} $times {
    puts [format "  %-24s %8.1f %8.1f" $file $wall $cpu]
}
puts [format "  %-24s %8.1f" "all files" [expr {([clock milliseconds] - $run_started) / 1000.0}]]
if {[llength $listed_misses]} {
    puts "Listed misses (failing, kept in, in [file tail $misses_path]): [join $listed_misses {, }]"
}
if {[llength $failed_names]} {
    puts "Failed: [join $failed_names {, }]"
}
puts "$passed passed, $failed failed"
exit [expr {$failed ? 1 : 0}]
