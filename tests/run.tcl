#!/usr/bin/env tclsh
# Runs every tests/*.test file (or those named) in its own tclsh, reads tcltest's
# per-test lines, and prints "N passed, N failed". tcltest alone exits 0 when a
# test fails, so this runner sets the exit code. A skipped test counts as failed
# (nothing may be skipped). A test named in tests/known_misses.txt that fails is
# printed as a listed miss and does not fail the run.

set tests_dir [file dirname [file normalize [info script]]]

proc known_misses {tests_dir} {
    set path [file join $tests_dir known_misses.txt]
    set names {}
    if {[file exists $path]} {
        set fh [open $path]
        foreach line [split [read $fh] \n] {
            set line [string trim $line]
            if {$line eq "" || [string index $line 0] eq "#"} continue
            lappend names [lindex $line 0]
        }
        close $fh
    }
    return $names
}

proc run_file {path} {
    set code [catch {exec tclsh $path 2>@1} output]
    return [list $code $output]
}

set files $argv
if {![llength $files]} {
    set files [lsort [glob -directory $tests_dir *.test]]
}
set misses [known_misses $tests_dir]
set passed 0
set failed 0
set failed_names {}
set listed_misses {}
foreach path $files {
    lassign [run_file $path] code output
    puts $output
    set file_passed [regexp -all -line {^\+\+\+\+ \S+ PASSED} $output]
    set file_failed_names [regexp -all -inline -line {^==== (\S+) FAILED} $output]
    set file_skipped [regexp -all -line {^\+\+\+\+ \S+ SKIPPED} $output]
    if {![regexp -line {Total\s+\d+\s+Passed\s+\d+\s+Skipped\s+\d+\s+Failed\s+\d+} $output]} {
        # The file crashed before tcltest's summary: its tests did not all run.
        incr failed
        lappend failed_names "[file tail $path] (no tcltest summary: crashed or exited early)"
    }
    incr passed $file_passed
    incr failed $file_skipped
    if {$file_skipped} { lappend failed_names "[file tail $path]: $file_skipped skipped" }
    foreach {- name} $file_failed_names {
        if {$name in $misses} {
            lappend listed_misses $name
        } else {
            incr failed
            lappend failed_names $name
        }
    }
}
if {[llength $listed_misses]} {
    puts "Listed misses (failing, kept in, in tests/known_misses.txt): [join $listed_misses {, }]"
}
if {[llength $failed_names]} {
    puts "Failed: [join $failed_names {, }]"
}
puts "$passed passed, $failed failed"
exit [expr {$failed ? 1 : 0}]
