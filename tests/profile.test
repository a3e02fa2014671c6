# The profile of the main job (lib/profile.tcl, kosta profile): on records
# written here into a scratch build folder (a run.txt, stages.txt and end.txt
# as lib/flow.tcl writes them, times.txt lines as kosta::record_time writes
# them), the printed CPU per stage, view and bench with their shares; the
# order of the per-bench lines on unequal inputs in both orders; every
# missing or garbled record, a missing stage or view and a run folder written
# after the job's end, each an error naming it. The recording itself:
# kosta::run_status and kosta::pool::run write a times.txt line with the
# command's CPU time. The real main job's profile is read in tests/flow.test.
# No test fails on a time: the profile is a benchmark.
source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval profile_test {
    variable variant sc_buffer_1p
}

# A scratch build with a complete record of one main job: settling takes
# settling_cpu in each of two pex corners, swing swing_cpu; the other records
# are small.
proc profile_test::build {name {settling_cpu 30.0} {swing_cpu 10.0}} {
    variable variant
    set build [kosta_test::scratch profile-$name]
    set start [expr {[clock seconds] - 100}]
    set root [file join $build $variant]
    file mkdir [file join $root profile]
    kosta::write_file [file join $root profile run.txt] [join [list \
        {command {bin/kosta all sc_buffer_1p}} {commit abc1234} "start $start" {workers 2} {cores 2} ""] \n]
    set stages ""
    foreach {stage cpu} {size 20 netlist 0.1 sim 10 mc 5 layout 3 drc 8 match 1 lvs 2 pex 80 check 0.5} {
        append stages [format "stage %s cpu %.2f wall %.2f\n" $stage $cpu [expr {$cpu / 2.0}]]
    }
    kosta::write_file [file join $root profile stages.txt] $stages
    foreach {folder lines} [list \
        sim/sch/tt        {{run settling.log cpu 2.00 wall 2.00} {run swing.log cpu 0.50 wall 0.50} {job worker.log cpu 3.00 wall 3.10}} \
        sim/pex/tt        [list "run settling.log cpu $settling_cpu wall 1" "run swing.log cpu $swing_cpu wall 1" "job worker.log cpu [expr {$settling_cpu + $swing_cpu + 1}] wall 1"] \
        sim/pex/ss        [list "run settling.log cpu $settling_cpu wall 1" "run swing.log cpu $swing_cpu wall 1" "job worker.log cpu [expr {$settling_cpu + $swing_cpu + 1}] wall 1"] \
        sim/size/round1/tt {{run settling.log cpu 1.00 wall 1.00} {job worker.log cpu 1.50 wall 1.50}} \
        mc/worker1        {{job worker.log cpu 4.00 wall 4.00}} \
        drc               {{run run_drc.log cpu 7.50 wall 7.50}}] {
        set dir [file join $root {*}[split $folder /]]
        file mkdir $dir
        kosta::write_file [file join $dir times.txt] "[join $lines \n]\n"
    }
    kosta::write_file [file join $root profile end.txt] "end [expr {[clock seconds] + 1}] failed 0\n"
    return $build
}

# Runs kosta::profile::command on a scratch build; returns {code text}: the
# printed text, or the error.
proc profile_test::run {build} {
    variable variant
    kosta_test::with_build $build {
        set code [catch {kosta_test::capture_stdout {
            kosta::profile::command $variant [file join $build profile.md]
        }} text]
    }
    return [list $code $text]
}

# The first table row whose first cell is first_cell, in the section headed
# section (or anywhere).
proc profile_test::table_row {text first_cell {section ""}} {
    if {$section ne ""} { set text [string range $text [string first "## $section" $text] end] }
    return [lindex [regexp -inline -line "^\\| [string map {. \\.} $first_cell] \\|.*\$" $text] 0]
}

test profile-report-1 {the printed profile names the run, and gives each stage its CPU and share of the job's CPU} -body {
    lassign [profile_test::run [profile_test::build report]] code text
    if {$code} { error $text }
    list [string match "*Run: `bin/kosta all sc_buffer_1p` at commit abc1234*2 ngspice worker(s) at once on 2 core(s)*CPU 129.6 s*" $text] \
         [profile_test::table_row $text pex] [profile_test::table_row $text size] [profile_test::table_row $text check]
} -result {1 {| pex | 80.0 | 61.7 % | 40.0 |} {| size | 20.0 | 15.4 % | 10.0 |} {| check | 0.5 | 0.4 % | 0.2 |}}

test profile-report-2 {per bench: each view's CPU summed over its run folders, the worker's own time apart, shares of all benches} -body {
    lassign [profile_test::run [profile_test::build report2]] code text
    if {$code} { error $text }
    # Benches: sch 3.0, pex 2 x 41 = 82, refinement 1.5, mismatch 4.0: 90.5 in all.
    list [profile_test::table_row $text settling "Per bench"] [profile_test::table_row $text swing "Per bench"] \
         [profile_test::table_row $text worker "Per bench"] [profile_test::table_row $text mismatch "Per bench"] \
         [profile_test::table_row $text drc/run_drc.log] [profile_test::table_row $text pex "Benches per view"]
} -result {{| settling | 2.0 | 60.0 | 1.0 | - | 63.0 | 69.6 % |} {| swing | 0.5 | 20.0 | - | - | 20.5 | 22.7 % |} {| worker | 0.5 | 2.0 | 0.5 | - | 3.0 | 3.3 % |} {| mismatch | - | - | - | 4.0 | 4.0 | 4.4 % |} {| drc/run_drc.log | 7.5 | 5.8 % |} {| pex | 82.0 | 90.6 % |}}

# The largest first, whichever bench is larger: unequal inputs in both orders.
foreach {tag settling swing first} {settling-first 30.0 10.0 settling swing-first 10.0 30.0 swing} {
    test profile-order-$tag "the per-bench lines are printed largest first ($first larger)" -body {
        lassign [profile_test::run [profile_test::build order-$tag $settling $swing]] code text
        if {$code} { error $text }
        set section [string range $text [string first "## Per bench" $text] end]
        lindex [regexp -inline -line {^\| (\w+) \| [-0-9.]+ \|} [string range $section [string first "|---" $section] end]] 1
    } -result $first
}

foreach {tag damage pattern} {
    run-missing      {file delete [file join $root profile run.txt]}                                   {*run.txt is missing*}
    run-garbled      {kosta::write_file [file join $root profile run.txt] "command x y z\n"}            {*run.txt: unparsed line*}
    run-no-commit    {kosta::write_file [file join $root profile run.txt] "command x\nstart 1\nworkers 2\ncores 2\n"} {*no commit line*}
    end-missing      {file delete [file join $root profile end.txt]}                                   {*end.txt is missing*did not reach its end*}
    stages-garbled   {kosta::write_file [file join $root profile stages.txt] "stage size cpu fast wall 1\n"} {*stages.txt: unparsed line*}
    stage-missing    {set t [kosta::read_file [file join $root profile stages.txt]]; kosta::write_file [file join $root profile stages.txt] [regsub -line {^stage lvs .*\n} $t ""]} {*no line for stage lvs*}
    stage-twice      {set fh [open [file join $root profile stages.txt] a]; puts $fh "stage drc cpu 1 wall 1"; close $fh} {*stage drc twice*}
    times-garbled    {kosta::write_file [file join $root sim pex tt times.txt] "run settling.log cpu ? wall 1\n"} {*sim/pex/tt/times.txt: unparsed line*}
    no-worker-line   {kosta::write_file [file join $root sim pex tt times.txt] "run settling.log cpu 1 wall 1\n"} {*sim/pex/tt/times.txt: no worker line*}
    view-missing     {file delete -force [file join $root mc]}                                          {*no run folder of the mismatch view*}
    written-after    {file mtime [file join $root drc times.txt] [expr {[clock seconds] + 3600}]}       {*drc/times.txt was written at*outside the main job's run*}
} {
    test profile-damage-$tag "the profile fails: $tag" -body {
        set build [profile_test::build damage-$tag]
        set root [file join $build $profile_test::variant]
        eval $damage
        lassign [profile_test::run $build] code text
        list $code [string match $pattern $text]
    } -result {1 1}
}

test profile-record-1 {kosta::run_status writes the command's CPU time to the folder's times.txt} -body {
    set dir [kosta_test::scratch profile-record]
    kosta::run_status $dir burn.log sh -c {i=0; while [ $i -lt 300000 ]; do i=$((i+1)); done}
    set records [kosta::profile::read_times [file join $dir times.txt]]
    lassign [lindex $records 0] kind log cpu wall
    list [llength $records] $kind $log [expr {$cpu > 0.05}] [expr {$cpu <= $wall + 0.05}]
} -result {1 run burn.log 1 1}

test profile-record-2 {kosta::pool::run writes each job's CPU time (its commands included) to its folder's times.txt} -body {
    set dirs {}
    set jobs {}
    foreach name {a b} {
        set dir [kosta_test::scratch profile-pool-$name]
        lappend dirs $dir
        lappend jobs [list $name $dir worker.log sh -c {i=0; while [ $i -lt 300000 ]; do i=$((i+1)); done}]
    }
    kosta::pool::run $jobs
    lmap dir $dirs {
        lassign [lindex [kosta::profile::read_times [file join $dir times.txt]] 0] kind log cpu
        list $kind $log [expr {$cpu > 0.05}]
    }
} -result {{job worker.log 1} {job worker.log 1}}

cleanupTests
