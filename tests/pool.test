# The worker pool (lib/pool.tcl) and the corner workers of the sim stage:
# exit codes are kept per job, a failing or killed job is a failure, the
# width follows KOSTA_JOBS and a garbled KOSTA_JOBS is an error; a corner
# whose worker fails is reported with its reason while the others pass.
source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval pool_test {}

# Runs script with KOSTA_JOBS set to value ("" unsets it), then restores it.
proc pool_test::with_jobs {value script} {
    set had [info exists ::env(KOSTA_JOBS)]
    if {$had} { set saved $::env(KOSTA_JOBS) }
    if {$value eq ""} { unset -nocomplain ::env(KOSTA_JOBS) } else { set ::env(KOSTA_JOBS) $value }
    set code [catch {uplevel 1 $script} result options]
    if {$had} { set ::env(KOSTA_JOBS) $saved } else { unset -nocomplain ::env(KOSTA_JOBS) }
    return -options $options $result
}

test pool-codes-1 {each job's exit code is kept under its name, and its output is in its log} -body {
    set dir [kosta_test::scratch pool-codes]
    set jobs {}
    foreach {name code} {a 0 b 3 c 0 d 1} {
        lappend jobs [list $name $dir $name.log sh -c "echo out-$name; exit $code"]
    }
    set codes [pool_test::with_jobs 2 { kosta::pool::run $jobs }]
    list [lsort -stride 2 $codes] [string trim [kosta::read_file [file join $dir b.log]]]
} -result {{a 0 b 3 c 0 d 1} out-b}

test pool-killed-1 {a job killed by a signal counts as failed (255)} -body {
    set dir [kosta_test::scratch pool-killed]
    pool_test::with_jobs 1 { kosta::pool::run [list [list k $dir k.log sh -c {kill -9 $$}]] }
} -result {k 255}

test pool-width-1 {with KOSTA_JOBS 1 the jobs run one after another, with 3 side by side} -body {
    set dir [kosta_test::scratch pool-width]
    set jobs {}
    # Each job notes the count of jobs running when it starts (a file per job alive).
    foreach name {a b c} {
        lappend jobs [list $name $dir $name.log sh -c "touch alive.$name; ls alive.* | wc -l > seen.$name; sleep 0.5; rm alive.$name"]
    }
    set widths {}
    foreach jobs_at_once {1 3} {
        pool_test::with_jobs $jobs_at_once { kosta::pool::run $jobs }
        lappend widths [tcl::mathfunc::max {*}[lmap name {a b c} {string trim [kosta::read_file [file join $dir seen.$name]]}]]
    }
    set widths
} -result {1 3}

foreach {case value} {text two zero 0 negative -1} {
    test pool-jobs-garbled-$case "KOSTA_JOBS '$value' is refused" -body {
        pool_test::with_jobs $value { kosta::pool::width }
    } -returnCodes error -result "KOSTA_JOBS is '$value', not a count of at least 1"
}

test pool-jobs-default-1 {without KOSTA_JOBS the width is the machine's core count} -body {
    expr {[pool_test::with_jobs "" { kosta::pool::width }] == [exec nproc]}
} -result 1

test pool-command-missing-1 {a job whose command cannot be started fails (env exits 127), it is not a pass} -body {
    set dir [kosta_test::scratch pool-missing]
    dict get [pool_test::with_jobs 1 { kosta::pool::run [list [list m $dir m.log no_such_command_kosta]] }] m
} -result 127

# The sim stage's workers: given a netlist that ngspice cannot read, each
# corner fails with the reasons from its own run folder (the pool's own
# mix of passing and failing jobs is pool-codes-1).
test pool-sim-worker-fails-1 {each corner whose worker fails is reported with the reasons of its own run folder} -body {
    set build [kosta_test::scratch pool-sim-worker]
    set netlist [file join $build broken.spice]
    kosta::write_file $netlist "* not a subcircuit of sc_buffer_1p\n"
    set ::env(KOSTA_CORNERS) {tt ss}
    set outcome [kosta_test::with_build $build { kosta::sim::run_views sc_buffer_1p sch $netlist }]
    unset ::env(KOSTA_CORNERS)
    list [dict keys $outcome] \
        [string match "*ngspice exited 1 in */sim/sch/tt (see op.log)*" [dict get $outcome tt]] \
        [string match "*/sim/sch/ss*" [dict get $outcome tt]] \
        [string match "*ngspice exited 1 in */sim/sch/ss (see op.log)*" [dict get $outcome ss]]
} -result {{tt ss} 1 0 1} -output {*} -match glob

test pool-sim-worker-usage-1 {the sim worker run with the wrong arguments exits non-zero} -body {
    catch {exec tclsh [file join $kosta_test_root lib sim_worker.tcl] sc_buffer_1p} message options
    lindex [dict get $options -errorcode] 0
} -result CHILDSTATUS

cleanupTests
