# Convergence study of the benches' numerics (spec/conditions.tcl, numerics):
# every bench is run again at its "fine" numerics (at least 4 times finer:
# smaller step and tolerance, more points, ngspice's default solver) at every
# corner of the set in both views, and the mismatch bench on every listed
# seed, beside the figures of the last main job, which ran at the "chosen"
# numerics. Benches that chose KLU are also run at their chosen numerics on
# the default solver. Each figure is held to its fine value within the study's
# tolerance (numerics_tolerance in spec/conditions.tcl: relative, or absolute
# in degrees for a phase and in dB for a figure in dB, by the figure's unit),
# and every verdict (each row of the judging table at every view and corner,
# each edge's trust in its final value) must come out the same.
# `kosta study VARIANT` prints the study and writes docs/VARIANT/numerics.md;
# it fails when a figure is not held, a verdict changes, or a run fails.
# It does not run the main job: its figures must be current (made from the
# views' netlists at the chosen numerics), or the study refuses them.

namespace eval kosta::study {
    # The settings the study runs, beside the main job's (chosen).
    variable settings {fine default_solver}
}

proc kosta::study::dir {variant_name args} {
    return [kosta::build_dir $variant_name study {*}$args]
}

# The numerics a run folder's setup.spice was written with: a dict name ->
# value from its ".csparam name=value" lines and ".options reltol=".
proc kosta::study::setup_numerics {path} {
    set text [kosta::read_file $path]
    set found [dict create]
    foreach name [dict keys [kosta::sim::numerics_values chosen]] {
        if {$name eq "reltol"} {
            set pattern {^\.options reltol=(\S+)$}
        } else {
            set pattern "^\\.csparam $name=(\\S+)\$"
        }
        set values [lmap {- value} [regexp -all -line -inline $pattern $text] { set value }]
        if {[llength $values] != 1} { error "$path: [llength $values] lines give $name, want one" }
        dict set found $name [lindex $values 0]
    }
    return $found
}

# Every view and corner of the main job: its figures, which must be current
# and made at the chosen numerics. Returns a dict {view corner} -> figures.
proc kosta::study::main_job_figures {variant_name} {
    set chosen [kosta::sim::numerics_values chosen]
    set all [dict create]
    foreach view $kosta::spec::views {
        foreach corner [kosta::spec::corner_set] {
            set path [kosta::sim::figures_path $variant_name $view $corner]
            if {![file exists $path]} { error "$variant_name $view/$corner: no figures ($path): run the main job first" }
            lassign [kosta::sim::read_figures $variant_name $view $corner] figures problem
            if {$problem ne ""} { error "$variant_name $view/$corner: figures refused: $problem" }
            set setup [file join [kosta::sim::run_dir $variant_name $view $corner] setup.spice]
            dict for {name value} [setup_numerics $setup] {
                if {$value != [dict get $chosen $name]} {
                    error "$variant_name $view/$corner: $setup has $name=$value, the chosen numerics $name=[dict get $chosen $name]: run the main job again"
                }
            }
            dict set all [list $view $corner] $figures
        }
    }
    return $all
}

# Runs every bench at a setting in every view and corner; returns a dict
# {view corner} -> figures. A run that fails is an error with its reasons.
proc kosta::study::run_setting {variant_name setting} {
    set saved $kosta::sim::numerics_setting
    set kosta::sim::numerics_setting $setting
    set all [dict create]
    set failures {}
    try {
        foreach view $kosta::spec::views {
            set netlist [kosta::sim::view_netlist $variant_name $view]
            set label study/$setting/$view
            dict for {corner why} [kosta::sim::run_views $variant_name $label $netlist [kosta::spec::corner_set]] {
                if {$why ne ""} { lappend failures "$setting $view/$corner: $why"; continue }
                set path [kosta::sim::figures_path $variant_name $label $corner]
                dict set all [list $view $corner] [lindex [kosta::sim::read_figures_file $path] 0]
            }
        }
    } finally {
        set kosta::sim::numerics_setting $saved
    }
    if {[llength $failures]} { error [join $failures \n] }
    return $all
}

# The listed mismatch seeds at a setting: a dict seed -> {offset cmrr}.
proc kosta::study::run_mismatch {variant_name setting} {
    set saved $kosta::sim::numerics_setting
    set kosta::sim::numerics_setting $setting
    set seeds [kosta::mc::listed_seeds]
    set variant [kosta::load_variant $variant_name]
    set netlist [kosta::sim::view_netlist $variant_name sch]
    set mc_dir [kosta::fresh_dir [dir $variant_name $setting mc]]
    set jobs {}
    set k 0
    try {
        foreach slice [kosta::mc::slices $seeds [kosta::pool::width]] {
            incr k
            set worker_dir [file join $mc_dir worker$k]
            kosta::mc::prepare_worker $worker_dir $variant_name $variant $netlist
            lappend jobs [list worker$k $worker_dir worker.log {*}[kosta::mc::worker_command $slice]]
        }
    } finally {
        set kosta::sim::numerics_setting $saved
    }
    kosta::pool::run $jobs
    set runs [dict create]
    foreach seed $seeds {
        set logs [glob -nocomplain -directory $mc_dir worker*/seed_$seed.log]
        if {[llength $logs] != 1} { error "$setting mismatch seed $seed: [llength $logs] run logs under $mc_dir" }
        dict set runs $seed [kosta::mc::parse_log [lindex $logs 0] $seed]
    }
    return $runs
}

# The main job's mismatch runs, which must be of the current schematic netlist.
proc kosta::study::main_job_mismatch {variant_name} {
    # The summary refuses runs of another netlist, conditions or deck.
    kosta::mc::summary $variant_name
    lassign [kosta::mc::read_runs [file join [kosta::mc::dir $variant_name] runs.txt]] crc runs source
    set netlist [kosta::sim::view_netlist $variant_name sch]
    if {$crc ne [kosta::sim::file_crc $netlist]} { error "$variant_name: the mismatch runs were made from another netlist (crc $crc): run the main job again" }
    return $runs
}

# The unit of every figure: from the judging table's rows and spec/figures.txt.
proc kosta::study::figure_units {variant_name} {
    set units [dict create mc_offset V mc_cmrr dB]
    foreach row [kosta::spec::read_table [lindex [kosta::spec::judging_table $variant_name] 0]] {
        dict set units [dict get $row figure] [dict get $row unit]
    }
    foreach item [kosta::spec::read_figure_list [kosta::spec::figure_list_path]] {
        dict set units [dict get $item figure] [dict get $item unit]
    }
    return $units
}

# The tolerance of a figure at its fine value, from its unit: absolute in
# degrees or dB, else relative. Returns {tolerance kind}.
proc kosta::study::tolerance {unit fine} {
    set rules $kosta::conditions::numerics_tolerance
    switch -- $unit {
        degrees { return [list [dict get $rules degrees] "[dict get $rules degrees] degree"] }
        dB      { return [list [dict get $rules dB] "[dict get $rules dB] dB"] }
    }
    set relative [dict get $rules relative]
    return [list [expr {$relative * abs($fine)}] "[format %g [expr {100.0 * $relative}]] %"]
}

# Compares two sets of figures ({view corner} or seed -> figures by name)
# taken at the same places. Returns a dict figure -> {worst place chosen fine
# share kind}: the place where the difference takes the largest share of
# the tolerance, with both values there. A figure in one set and not the
# other is an error.
proc kosta::study::compare {units chosen fine} {
    set result [dict create]
    dict for {place figures} $chosen {
        if {![dict exists $fine $place]} { error "no fine run at $place" }
        set other [dict get $fine $place]
        if {[lsort [dict keys $figures]] ne [lsort [dict keys $other]]} {
            error "$place: the runs give different figures: [lsort [dict keys $figures]] against [lsort [dict keys $other]]"
        }
        dict for {name value} $figures {
            if {![dict exists $units $name]} { error "figure $name has no unit in the specification table or spec/figures.txt" }
            set fine_value [dict get $other $name]
            lassign [tolerance [dict get $units $name] $fine_value] tol kind
            set difference [expr {abs($value - $fine_value)}]
            set share [expr {$tol > 0 ? $difference / $tol : ($difference > 0 ? Inf : 0.0)}]
            if {![dict exists $result $name] || $share > [lindex [dict get $result $name] 3]} {
                dict set result $name [list $place $value $fine_value $share $kind]
            }
        }
    }
    return $result
}

# Every verdict at two settings: each row of the judging table at every view
# and corner, and each edge's trust in its final value. Returns the list of
# verdicts that differ, and the count of verdicts compared: {changed count}.
proc kosta::study::verdicts {variant_name chosen fine} {
    set rows [kosta::spec::read_table [lindex [kosta::spec::judging_table $variant_name] 0]]
    set trust [dict get $kosta::conditions::bench trust_band]
    set changed {}
    set count 0
    dict for {place figures} $chosen {
        set other [dict get $fine $place]
        foreach row $rows {
            set figure [dict get $row figure]
            set a [kosta::spec::meets $row [kosta::spec::in_row_unit $row [dict get $figures $figure]]]
            set b [kosta::spec::meets $row [kosta::spec::in_row_unit $row [dict get $other $figure]]]
            incr count
            if {$a != $b} { lappend changed "[dict get $row row] at [join $place /]: [expr {$a ? "met" : "missed"}] at the chosen numerics, [expr {$b ? "met" : "missed"}] at the fine" }
        }
        foreach drift {settle_drift_rise settle_drift_fall} {
            set a [expr {[dict get $figures $drift] < $trust}]
            set b [expr {[dict get $other $drift] < $trust}]
            incr count
            if {$a != $b} { lappend changed "$drift at [join $place /]: final value [expr {$a ? "trusted" : "not trusted"}] at the chosen numerics, [expr {$b ? "trusted" : "not trusted"}] at the fine" }
        }
    }
    return [list $changed $count]
}

# The mismatch runs as figure sets: seed -> {mc_offset OFFSET mc_cmrr CMRR}.
proc kosta::study::mismatch_sets {runs} {
    set sets [dict create]
    dict for {seed pair} $runs {
        dict set sets "mismatch/seed $seed" [dict create mc_offset [lindex $pair 0] mc_cmrr [lindex $pair 1]]
    }
    return $sets
}

# The mismatch runs' verdict on the CMRR row (the judging table's cmrr_dc).
proc kosta::study::mismatch_verdicts {variant_name chosen fine} {
    set row [kosta::spec::row_of [kosta::spec::read_table [lindex [kosta::spec::judging_table $variant_name] 0]] cmrr_dc]
    set changed {}
    dict for {place figures} $chosen {
        set a [kosta::spec::meets $row [dict get $figures mc_cmrr]]
        set b [kosta::spec::meets $row [dict get [dict get $fine $place] mc_cmrr]]
        if {$a != $b} { lappend changed "cmrr_dc at $place: [expr {$a ? "met" : "missed"}] at the chosen numerics, [expr {$b ? "met" : "missed"}] at the fine" }
    }
    return [list $changed [dict size $chosen]]
}

# The numerics of a bench that chose KLU: names of every *_klu numeric at 1.
proc kosta::study::klu_benches {} {
    set benches {}
    foreach record [kosta::sim::numerics_table] {
        dict with record {}
        if {[string match *_klu $name] && $chosen == 1} { lappend benches $bench }
    }
    return $benches
}

# The figures a bench measures (kosta::sim::benches).
proc kosta::study::bench_figures {benches} {
    set names {}
    foreach bench $benches { lappend names {*}[dict get [kosta::sim::benches] $bench] }
    return $names
}

proc kosta::study::value_text {value} {
    return [format %.7g $value]
}

# One table of a comparison: a line per figure, sorted by name.
proc kosta::study::comparison_lines {compared} {
    set lines [list "| figure | tolerance | largest share of the tolerance at | chosen there | fine there | share | held |" \
        "|---|---|---|---|---|---|---|"]
    foreach name [lsort [dict keys $compared]] {
        lassign [dict get $compared $name] place chosen fine share kind
        lappend lines [format "| %s | %s | %s | %s | %s | %.3f | %s |" $name $kind [join $place /] \
            [value_text $chosen] [value_text $fine] $share [expr {$share <= 1 ? "yes" : "NO"}]]
    }
    return $lines
}

proc kosta::study::settings_lines {} {
    set lines [list "| numeric | bench | chosen | fine | finer | unit | meaning |" "|---|---|---|---|---|---|---|"]
    foreach record [kosta::sim::numerics_table] {
        dict with record {}
        lappend lines "| $name | $bench | $chosen | $fine | $refine | $unit | $meaning |"
    }
    return $lines
}

# Shares above 1 in a comparison: the figures not held.
proc kosta::study::not_held {compared} {
    set names {}
    dict for {name record} $compared {
        if {[lindex $record 3] > 1} { lappend names $name }
    }
    return [lsort $names]
}

# The report's text from the comparisons: fine (every figure), solver (the
# KLU benches' figures on the default solver), mismatch (the seeds), and the
# verdicts that changed.
proc kosta::study::report_text {variant_name main_run compared_fine compared_solver compared_mismatch changed verdict_count} {
    set held_fine [expr {![llength [not_held $compared_fine]]}]
    set held_solver [expr {![llength [not_held $compared_solver]]}]
    set held_mismatch [expr {![llength [not_held $compared_mismatch]]}]
    set held [expr {$held_fine && $held_solver && $held_mismatch && ![llength $changed]}]
    set corners [kosta::spec::corner_set]
    set lines [list "# Convergence study of the benches' numerics: $variant_name" "" \
        "Run: `kosta study $variant_name` (`make study VARIANT=$variant_name`) at commit [kosta::run_commit],\
[clock format [clock seconds] -format {%Y-%m-%d} -gmt 1], against the figures of the main job $main_run.\
Every bench at its fine numerics at every corner of the set ([join $corners {, }]) in both views (sch, pex),\
and the mismatch bench on the [llength [kosta::mc::listed_seeds]] listed seeds[expr {[llength [klu_benches]] ? "; the benches that chose KLU ([join [klu_benches] {, }]) also at their chosen numerics on ngspice's default solver" : ""}].\
Tolerances (spec/conditions.tcl, numerics_tolerance): [dict get $kosta::conditions::numerics_tolerance relative]\
relative, [dict get $kosta::conditions::numerics_tolerance degrees] degree for a figure in degrees,\
[dict get $kosta::conditions::numerics_tolerance dB] dB for a figure in dB." "" \
        "## Settings (spec/conditions.tcl, numerics)" ""]
    lappend lines {*}[settings_lines]
    lappend lines "" "## Chosen against fine, every view and corner" "" \
        "For each figure: where the difference between the two takes the largest share of its tolerance, both values there." ""
    lappend lines {*}[comparison_lines $compared_fine]
    lappend lines "" "## Chosen against the default solver (benches with KLU), every view and corner" ""
    if {[llength [klu_benches]]} {
        lappend lines {*}[comparison_lines $compared_solver]
    } else {
        lappend lines "No bench chose KLU (every *_klu numeric is 0): this comparison was not run."
    }
    lappend lines "" "## Mismatch runs: chosen against fine, every listed seed" ""
    lappend lines {*}[comparison_lines $compared_mismatch]
    lappend lines "" "## Verdicts" "" \
        "$verdict_count verdicts compared (each row of the judging table at every view and corner and on every\
mismatch seed for the CMRR row, each edge's trust in its final value), at the chosen and at the fine numerics:\
[expr {[llength $changed] ? "[llength $changed] changed" : "none changed"}]."
    foreach item $changed { lappend lines "- $item" }
    set missed [concat [not_held $compared_fine] [not_held $compared_solver] [not_held $compared_mismatch]]
    lappend lines "" "Study verdict: [expr {$held ? "held" : "NOT held ([llength $missed] figure(s) outside their tolerance: [join [lsort -unique $missed] {, }]; [llength $changed] verdict(s) changed)"}]"
    return [list "[join $lines \n]\n" $held]
}

# The main job's run, as its profile records name it (lib/flow.tcl).
proc kosta::study::main_job_name {variant_name} {
    if {[catch {kosta::profile::read_run $variant_name} run]} { error "the main job's record cannot be read: $run" }
    return "(`[dict get $run command]` at commit [dict get $run commit], [clock format [dict get $run start] -format {%Y-%m-%d} -gmt 1])"
}

proc kosta::study::command {variant_name {path ""}} {
    if {$path eq ""} { set path [file join [kosta::root] docs $variant_name numerics.md] }
    kosta::load_variant $variant_name
    set main_run [main_job_name $variant_name]
    set chosen [main_job_figures $variant_name]
    set chosen_mismatch [mismatch_sets [main_job_mismatch $variant_name]]
    file delete -force [dir $variant_name]
    file delete -force [kosta::build_dir $variant_name sim study]
    set units [figure_units $variant_name]
    set fine [run_setting $variant_name fine]
    # The default-solver runs only where a bench chose KLU.
    set solver [expr {[llength [klu_benches]] ? [run_setting $variant_name default_solver] : [dict create]}]
    set fine_mismatch [mismatch_sets [run_mismatch $variant_name fine]]
    set compared_fine [compare $units $chosen $fine]
    set compared_solver [dict create]
    if {[llength [klu_benches]]} {
        set klu_figures [bench_figures [klu_benches]]
        set chosen_klu [dict map {place figures} $chosen { dict filter $figures script {name value} { expr {$name in $klu_figures} } }]
        set solver_klu [dict map {place figures} $solver { dict filter $figures script {name value} { expr {$name in $klu_figures} } }]
        set compared_solver [compare $units $chosen_klu $solver_klu]
    }
    set compared_mismatch [compare $units $chosen_mismatch $fine_mismatch]
    lassign [verdicts $variant_name $chosen $fine] changed count
    lassign [mismatch_verdicts $variant_name $chosen_mismatch $fine_mismatch] changed_mc count_mc
    lassign [report_text $variant_name $main_run $compared_fine $compared_solver $compared_mismatch \
        [concat $changed $changed_mc] [expr {$count + $count_mc}]] text held
    puts -nonewline $text
    file mkdir [file dirname $path]
    kosta::write_file $path $text
    puts "study: wrote $path"
    if {!$held} { error "the chosen numerics of $variant_name are not held by the study (see $path)" }
}

# A committed study report read back: a dict with run (the Run line), verdict
# (held or "NOT held ..."), and settings (name -> dict bench chosen fine
# refine unit). A report without its Run line, its settings table or its
# verdict, or with a settings row that does not parse, is an error.
proc kosta::study::read_report {path} {
    set text [kosta::read_file $path]
    if {![regexp -line {^Run: (.+)$} $text -> run]} { error "$path: no Run line" }
    if {![regexp -line {^Study verdict: (.+)$} $text -> verdict]} { error "$path: no 'Study verdict:' line" }
    set at [string first "## Settings" $text]
    if {$at < 0} { error "$path: no Settings section" }
    set settings [dict create]
    set in_table 0
    foreach line [split [string range $text $at end] \n] {
        if {[string match "| numeric |*" $line]} { set in_table 1; continue }
        if {!$in_table || [string match "|---*" $line]} continue
        if {![string match "|*" $line]} break
        set cells [lmap cell [lrange [split $line |] 1 end-1] { string trim $cell }]
        if {[llength $cells] != 7} { error "$path: unparsed settings row '$line'" }
        lassign $cells name bench chosen fine refine unit
        if {![string is double -strict $chosen] || ![string is double -strict $fine]} {
            error "$path: settings row of $name: chosen '$chosen' or fine '$fine' is not a number"
        }
        dict set settings $name [dict create bench $bench chosen $chosen fine $fine refine $refine unit $unit]
    }
    if {![dict size $settings]} { error "$path: the Settings section holds no row" }
    return [dict create run $run verdict $verdict settings $settings]
}

# Whether a numeric's fine value is at least 4 times finer than its chosen
# one, by its refine kind; returns "" or why not.
proc kosta::study::finer_problem {record} {
    dict with record {}
    switch -- $refine {
        smaller { if {!($fine > 0 && $chosen >= 4 * $fine)} { return "$name: fine $fine is not at most a quarter of chosen $chosen" } }
        more {
            # A linear sweep's point count (no unit a decade): its intervals count.
            set a [expr {$unit eq "1/decade" ? $chosen : $chosen - 1}]
            set b [expr {$unit eq "1/decade" ? $fine : $fine - 1}]
            if {!($a > 0 && $b >= 4 * $a)} { return "$name: fine $fine does not give at least 4 times the resolution of chosen $chosen" }
        }
        solver { if {$fine != 0} { return "$name: the fine run must use the default solver (0), not $fine" } }
        none { if {$fine != $chosen} { return "$name: a range or window (refine none) must be the same in both, not $chosen and $fine" } }
        default { return "$name: refine '$refine' is none of smaller, more, solver, none" }
    }
    return ""
}
