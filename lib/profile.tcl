# Profile of the last main job (bin/kosta all VARIANT): where its CPU time
# went, per stage, per view of the benches and per bench, each with its
# share. A benchmark, not a gate: nothing fails on a time. It reads what the
# job recorded: build/VARIANT/profile/ (run.txt names the run, stages.txt a
# line per stage, end.txt its end; lib/flow.tcl) and the times.txt of every
# run folder under build/VARIANT (a line per command or worker,
# kosta::record_time). A record that is missing or does not parse, a stage
# without its line, or a run folder written after the job ended (a stage run
# again alone since) is an error: the profile would not be of one run.
# `kosta profile VARIANT` prints it and writes docs/VARIANT/profile.md.

namespace eval kosta::profile {
    # The stages of the main job, in its order (kosta::flow::all).
    variable stages {size netlist sim mc layout drc match lvs pex check}
    # Run folders of benches: their path under build/VARIANT -> the view they
    # are counted in. sim/size/roundN are the sizing flow's refinement runs.
    variable bench_views {
        sim/sch/*         sch
        sim/pex/*         pex
        sim/size/*/*      refinement
        mc/worker*        mismatch
    }
    # The folders under build/VARIANT that the main job writes (the
    # convergence study's and the tests' folders are not of its run).
    variable main_job_folders {size sim/size sim/sch sim/pex mc layout drc match lvs pex}
}

proc kosta::profile::dir {variant_name} {
    return [kosta::build_dir $variant_name profile]
}

# run.txt: a dict with command, commit, start (clock seconds), workers, cores.
proc kosta::profile::read_run {variant_name} {
    set path [file join [dir $variant_name] run.txt]
    set run [dict create]
    foreach line [split [string trim [kosta::read_file $path]] \n] {
        if {[catch {llength $line} count] || $count != 2} { error "$path: unparsed line '$line'" }
        dict set run {*}$line
    }
    foreach key {command commit start workers cores} {
        if {![dict exists $run $key]} { error "$path: no $key line" }
    }
    foreach key {start workers cores} {
        if {![string is integer -strict [dict get $run $key]]} { error "$path: $key '[dict get $run $key]' is not a whole number" }
    }
    set end_path [file join [dir $variant_name] end.txt]
    if {![file exists $end_path]} { error "$end_path is missing: the main job did not reach its end" }
    if {![regexp {^end (\d+) failed ([01])$} [string trim [kosta::read_file $end_path]] -> end failed]} {
        error "$end_path: unparsed: '[string trim [kosta::read_file $end_path]]'"
    }
    dict set run end $end
    dict set run failed $failed
    return $run
}

# stages.txt: a dict stage -> {cpu wall}, one line for every stage of the job.
proc kosta::profile::read_stages {variant_name} {
    variable stages
    set path [file join [dir $variant_name] stages.txt]
    set found [dict create]
    foreach line [split [string trim [kosta::read_file $path]] \n] {
        if {![regexp {^stage (\S+) cpu ([0-9.]+) wall ([0-9.]+)$} $line -> name cpu wall]} {
            error "$path: unparsed line '$line'"
        }
        if {$name ni $stages} { error "$path: '$name' is no stage of the main job" }
        if {[dict exists $found $name]} { error "$path: stage $name twice" }
        dict set found $name [list $cpu $wall]
    }
    foreach name $stages {
        if {![dict exists $found $name]} { error "$path: no line for stage $name" }
    }
    return $found
}

# The lines of one times.txt: a list of {kind log cpu wall}.
proc kosta::profile::read_times {path} {
    set records {}
    foreach line [split [string trim [kosta::read_file $path]] \n] {
        if {![regexp {^(run|job) (\S+) cpu ([0-9.]+) wall ([0-9.]+)$} $line -> kind log cpu wall]} {
            error "$path: unparsed line '$line'"
        }
        lappend records [list $kind $log $cpu $wall]
    }
    return $records
}

# Every times.txt in the folders the main job writes (main_job_folders),
# each held to the run's time span (written before the job's end, after its
# start).
proc kosta::profile::times_files {variant_name run} {
    variable main_job_folders
    set files {}
    set pending [lmap folder $main_job_folders { kosta::build_dir $variant_name {*}[split $folder /] }]
    while {[llength $pending]} {
        set pending [lassign $pending folder]
        foreach path [glob -nocomplain -directory $folder times.txt] { lappend files $path }
        lappend pending {*}[glob -nocomplain -types d -directory $folder *]
    }
    foreach path $files {
        set written [file mtime $path]
        if {$written < [dict get $run start] || $written > [dict get $run end] + 1} {
            error "$path was written at [clock format $written -format {%Y-%m-%d %H:%M:%S}], outside the main job's run\
                ([clock format [dict get $run start] -format {%Y-%m-%d %H:%M:%S}] to\
                [clock format [dict get $run end] -format {%H:%M:%S}]): a stage ran again after it; run the main job again"
        }
    }
    return [lsort $files]
}

# The view a run folder's benches count in (bench_views), or "" for a folder
# of another stage.
proc kosta::profile::view_of {variant_name path} {
    variable bench_views
    set relative [file join {*}[lrange [file split [file dirname $path]] [llength [file split [kosta::build_dir $variant_name]]] end]]
    foreach {pattern view} $bench_views {
        if {[string match $pattern $relative]} { return $view }
    }
    return ""
}

# A dict of the CPU seconds by view and bench: view -> bench -> cpu. In the
# sch, pex and refinement views a bench is its log's name (settling.log ->
# settling) and "worker" is what each worker spent besides its benches (its
# own tclsh, reading and writing); the mismatch view holds the mismatch
# workers (one ngspice per seed) as the bench "mismatch". Also returns the
# tools of the other stages: {benches tools}, tools a dict LABEL -> cpu with
# LABEL the folder under build/VARIANT and the log.
proc kosta::profile::collect {variant_name run} {
    set benches [dict create]
    set tools [dict create]
    set root_depth [llength [file split [kosta::build_dir $variant_name]]]
    foreach path [times_files $variant_name $run] {
        set view [view_of $variant_name $path]
        set records [read_times $path]
        set folder [file join {*}[lrange [file split [file dirname $path]] $root_depth end]]
        if {$view eq ""} {
            foreach record $records {
                lassign $record kind log cpu
                add tools "$folder/$log" $cpu
            }
            continue
        }
        set job 0.0
        set runs 0.0
        foreach record $records {
            lassign $record kind log cpu
            if {$kind eq "job"} { set job [expr {$job + $cpu}]; continue }
            set runs [expr {$runs + $cpu}]
            add benches $view [file rootname $log] $cpu
        }
        if {$view eq "mismatch"} {
            add benches $view mismatch $job
        } elseif {$job > 0} {
            add benches $view worker [expr {max(0.0, $job - $runs)}]
        } else {
            error "$path: no worker line (job): the run folder's worker did not end"
        }
    }
    foreach view {sch pex refinement mismatch} {
        if {![dict exists $benches $view]} { error "no run folder of the $view view under [kosta::build_dir $variant_name] holds times" }
    }
    return [list $benches $tools]
}

# Adds cpu to the sum at the keys (one or more) of the caller's dict dict_name.
proc kosta::profile::add {dict_name args} {
    upvar 1 $dict_name sums
    set keys [lrange $args 0 end-1]
    set old [expr {[dict exists $sums {*}$keys] ? [dict get $sums {*}$keys] : 0.0}]
    dict set sums {*}$keys [expr {$old + [lindex $args end]}]
}

proc kosta::profile::share {part whole} {
    if {$whole <= 0} { return "-" }
    return [format "%.1f %%" [expr {100.0 * $part / $whole}]]
}

# Keys of a dict of numbers, the largest value first (equal values by name).
proc kosta::profile::by_size {values} {
    set pairs {}
    dict for {key value} $values { lappend pairs [list $key $value] }
    return [lmap pair [lsort -real -decreasing -index 1 [lsort -index 0 $pairs]] { lindex $pair 0 }]
}

# The profile as text lines (markdown tables), from the records.
proc kosta::profile::report_lines {variant_name run stage_records benches tools} {
    set job_cpu 0.0
    dict for {name record} $stage_records { set job_cpu [expr {$job_cpu + [lindex $record 0]}] }
    set wall [expr {[dict get $run end] - [dict get $run start]}]
    set lines [list \
        "# Profile of the main job of $variant_name" "" \
        "Run: `[dict get $run command]` at commit [dict get $run commit], started\
[clock format [dict get $run start] -format {%Y-%m-%d %H:%M:%S} -gmt 1] UTC, [dict get $run workers] ngspice\
worker(s) at once on [dict get $run cores] core(s); wall [format %.0f $wall] s, CPU [format %.1f $job_cpu] s\
([format %.1f [expr {$job_cpu / 60.0}]] CPU-minutes)[expr {[dict get $run failed] ? "; the job FAILED" : ""}].\
Written by `kosta profile $variant_name` from the job's records (build/$variant_name/profile, times.txt of\
each run folder). CPU seconds are those of the process and every child it waited for; a benchmark, not a gate." "" \
        "## Per stage" "" "| stage | CPU s | share | wall s |" "|---|---|---|---|"]
    foreach name [dict keys $stage_records] {
        lassign [dict get $stage_records $name] cpu stage_wall
        lappend lines [format "| %s | %.1f | %s | %.1f |" $name $cpu [share $cpu $job_cpu] $stage_wall]
    }
    set views [dict create]
    set bench_totals [dict create]
    dict for {view by_bench} $benches {
        dict for {bench cpu} $by_bench {
            add views $view $cpu
            add bench_totals $bench $cpu
        }
    }
    set bench_cpu [tcl::mathop::+ 0.0 {*}[dict values $views]]
    lappend lines "" "## Benches per view" "" \
        "sch and pex: every bench at every corner of the set (sim stage; pex in the pex stage); refinement: the sizing\
flow's schematic runs (size stage); mismatch: the mismatch runs (mc stage)." "" \
        "| view | CPU s | share of the benches |" "|---|---|---|"
    foreach view [by_size $views] {
        set cpu [dict get $views $view]
        lappend lines [format "| %s | %.1f | %s |" $view $cpu [share $cpu $bench_cpu]]
    }
    set columns {sch pex refinement mismatch}
    lappend lines "" "## Per bench" "" \
        "\"worker\" is what each run folder's worker spent besides its benches." "" \
        "| bench | [join $columns { | }] | all views | share of the benches |" \
        "|---|[string repeat ---| [llength $columns]]---|---|"
    foreach bench [by_size $bench_totals] {
        set cells {}
        foreach view $columns {
            lappend cells [expr {[dict exists $benches $view $bench] ? [format %.1f [dict get $benches $view $bench]] : "-"}]
        }
        set cpu [dict get $bench_totals $bench]
        lappend lines [format "| %s | %s | %.1f | %s |" $bench [join $cells { | }] $cpu [share $cpu $bench_cpu]]
    }
    lappend lines "" "## Tools of the other stages" "" "| run folder / log | CPU s | share of the job |" "|---|---|---|"
    foreach label [by_size $tools] {
        set cpu [dict get $tools $label]
        lappend lines [format "| %s | %.1f | %s |" $label $cpu [share $cpu $job_cpu]]
    }
    return $lines
}

# Prints the profile of the last main job of the variant and writes it to
# path (docs/VARIANT/profile.md unless another is given).
proc kosta::profile::command {variant_name {path ""}} {
    if {$path eq ""} { set path [file join [kosta::root] docs $variant_name profile.md] }
    set run [read_run $variant_name]
    set stages [read_stages $variant_name]
    lassign [collect $variant_name $run] benches tools
    set text "[join [report_lines $variant_name $run $stages $benches $tools] \n]\n"
    puts -nonewline $text
    file mkdir [file dirname $path]
    kosta::write_file $path $text
    puts "profile: wrote $path"
}
