# Family stage (`kosta family ?POINT ...?`, `make family`): the generator over
# the grid of loads of spec/family.tcl. Each point is a variant without a
# file (family_<point>, kosta::generated_variant), sized by the sizing flow
# against the reference table (lib/size.tcl, reference mode), then simulated
# at the typical corner on the schematic view only, and each figure held
# against every row of the sc_buffer_1p specification. The limits are the
# specification's; here they gate nothing, they are a reference.
#
# Writes build/family/<point>/ (sizes.tcl and size.txt of the point),
# build/family/family.txt (the data), family.md (the table) and family.png
# (lib/family_plot.py). The full grid (no point named) also copies family.md
# and family.png into docs/family/ (committed); a run of named points (the
# short form the tests run) writes build/family/ only.

source [file join [kosta::root] spec family.tcl]

namespace eval kosta::family {
    variable corner tt
    variable view sch
    # The rows whose figures fill the table's columns, in this order.
    variable columns {supply_current dc_gain ugf phase_margin settling_0p1 cmrr_dc}
    # The rows drawn against CL, one panel each (lib/family_plot.py).
    variable plotted {ugf phase_margin dc_gain supply_current}
}

# ---------------------------------------------------------------- the grid

# A value as a name part: a decimal point written as p (0.5 -> 0p5).
proc kosta::family::name_part {value} {
    return [string map {. p} [format %.6g $value]]
}

# cl<C in pF>p_r<R>: cl0p5p_rnone, cl5p_r5k.
proc kosta::family::point_name {load_c load_r} {
    set c [name_part [expr {$load_c * 1e12}]]
    if {$load_r eq "none"} { return cl${c}p_rnone }
    if {$load_r >= 1e6} { return cl${c}p_r[name_part [expr {$load_r / 1e6}]]meg }
    if {$load_r >= 1e3} { return cl${c}p_r[name_part [expr {$load_r / 1e3}]]k }
    return cl${c}p_r[name_part $load_r]
}

# A dict point -> {load_c load_r}, every resistor over every capacitance,
# in the order of spec/family.tcl.
proc kosta::family::grid {} {
    variable capacitances
    variable resistors
    set grid [dict create]
    foreach load_r $resistors {
        foreach load_c $capacitances {
            dict set grid [point_name $load_c $load_r] [list $load_c $load_r]
        }
    }
    return $grid
}

proc kosta::family::points {} {
    return [dict keys [grid]]
}

# The named points, checked: an unknown name is an error naming it and the
# grid; a name given twice is an error too.
proc kosta::family::check_points {names} {
    set known [points]
    set checked {}
    foreach name $names {
        if {$name ni $known} {
            error "unknown family point '$name': the grid of spec/family.tcl holds [join $known {, }]"
        }
        if {$name in $checked} { error "family point $name is named twice" }
        lappend checked $name
    }
    return $checked
}

proc kosta::family::variant_name {point} {
    return family_$point
}

# The generator's parameters of a point: its load and the fixed ones.
proc kosta::family::params {point} {
    variable fixed
    lassign [dict get [grid] $point] load_c load_r
    set use "family point $point (make family): CL [format %g [expr {$load_c * 1e12}]] pF, [resistor_text $load_r]"
    return [dict merge [dict create use $use load_c $load_c load_r $load_r] $fixed]
}

proc kosta::family::resistor_text {load_r} {
    if {$load_r eq "none"} { return "no load resistor" }
    return "[format %g [expr {$load_r / 1e3}]] kOhm to mid-supply"
}

# Registers the point's variant (checked against spec/parameters.tcl).
proc kosta::family::register {point} {
    kosta::generated_variant [variant_name $point] [params $point]
    return [kosta::load_params [variant_name $point]]
}

# ---------------------------------------------------------------- folders

proc kosta::family::report_dir {} {
    return [kosta::build_dir family]
}

proc kosta::family::point_dir {point} {
    return [kosta::build_dir family $point]
}

proc kosta::family::docs_dir {} {
    return [file join [kosta::root] docs family]
}

# ---------------------------------------------------------------- one point

# The rows every point is held against: the reference table's.
proc kosta::family::reference_rows {} {
    return [kosta::spec::read_table [kosta::spec::table_path $kosta::parameters::reference_table]]
}

# The refinement rounds the size log shows.
proc kosta::family::rounds_run {log} {
    return [regexp -all -line {^refinement round \d+:} $log]
}

# The sizes file of a point (kosta::size::sizes_text writes a family
# point's own header: it has no variants/ or sizes/ file).
proc kosta::family::sizes_file_text {point sizes design} {
    return [kosta::size::sizes_text [variant_name $point] $sizes [dict get $design table_path] [dict get $design pins]]
}

# Sizes one point: writes build/family/<point>/size.txt (the printed steps,
# also of a sizing that failed) and sizes.tcl. Returns a dict: sized 1 with
# sizes, missed, given_up and rounds; or sized 0 with error (the sizing
# flow's error, which does not stop the other points).
proc kosta::family::size_point {point} {
    set name [variant_name $point]
    set dir [kosta::fresh_dir [point_dir $point]]
    set failed [catch {
        set design [kosta::size::generate $name]
        set sizes [kosta::size::devices $design]
        foreach key {missed given_up} {
            if {![dict exists $design $key]} { error "the sizing flow returned no $key (sized in [dict get $design mode] mode, not reference)" }
        }
        kosta::write_file [file join $dir sizes.tcl] [sizes_file_text $point $sizes $design]
    } message]
    kosta::write_file [file join $dir size.txt] $kosta::size::log
    set rounds [rounds_run $kosta::size::log]
    if {$failed} { return [dict create sized 0 error $message rounds $rounds] }
    return [dict create sized 1 sizes $sizes missed [dict get $design missed] \
        given_up [dict get $design given_up] rounds $rounds]
}

# The schematic netlist of a point (kosta::netlist::written_by names where
# a family point's sizes come from).
proc kosta::family::netlist_text {point variant} {
    return [kosta::netlist::subckt_text [variant_name $point] $variant]
}

# Every bench of a point at the typical corner, schematic view (netlist in
# build/family_<point>/netlist/, run folder build/family_<point>/sim/sch/tt).
# Returns {figures failure}: figures a dict figure -> SI value of the benches
# that passed, failure "" or why a bench (or the run) failed.
proc kosta::family::simulate_point {point sizes} {
    variable corner
    variable view
    set name [variant_name $point]
    set variant [dict merge [kosta::load_params $name] [dict create devices $sizes]]
    set dir [kosta::fresh_dir [kosta::build_dir $name netlist]]
    set netlist [kosta::write_file [file join $dir $name.spice] [netlist_text $point $variant]]
    set failure [dict get [kosta::sim::run_views $name $view $netlist [list $corner]] $corner]
    if {[catch {lindex [kosta::sim::read_figures_file [kosta::sim::figures_path $name $view $corner]] 0} figures]} {
        set failure [string trim "$failure\n$figures"]
        set figures [dict create]
    }
    return [list $figures $failure]
}

# Each row against a point's figures (SI): a dict row -> {verdict value},
# verdict met, missed or "not measured" (no figure), value in the row's unit
# ("" when not measured).
# The check's own judge (kosta::spec::judge_all) on the one view and corner.
proc kosta::family::judge {rows figures} {
    variable view
    variable corner
    set verdicts [dict create]
    foreach judged [kosta::spec::judge_all $rows [dict create $view [dict create $corner $figures]]] {
        set verdict [dict get {met met MISSED missed {not measured} {not measured}} [dict get $judged verdict]]
        dict set verdicts [dict get $judged row] [list $verdict [dict get $judged worst]]
    }
    return $verdicts
}

# Why a binding row is not met at a point: the sizing's reason for giving
# its aim up; else its aim still missed when the refinement stopped; else
# the bench failure that left it unmeasured.
proc kosta::family::why {result name} {
    if {![dict get $result sized]} { return "not sized: [dict get $result error]" }
    lassign [dict get $result verdicts $name] verdict
    if {$verdict eq "not measured"} {
        set failure [dict get $result failure]
        if {$failure eq ""} { return "not measured: no bench at $kosta::family::corner gave its figure" }
        return "not measured: [lindex [split $failure \n] 0]"
    }
    if {[dict exists $result given_up $name]} { return "the sizing gave its aim up: [dict get $result given_up $name]" }
    set at [lsearch -exact [dict get $result missed] $name]
    if {$at >= 0 && $at % 3 == 0} {
        return "its sizing aim was still missed after the last refinement round (round [dict get $result rounds])"
    }
    return "missed at $kosta::family::corner although the sizing's last round met its aim"
}

# Paths in a text written relative to the repository (the report is read
# in any checkout).
proc kosta::family::repository_paths {text} {
    return [string map [list [kosta::root]/ ""] $text]
}

# Sizes, simulates and judges one point; a sizing that fails leaves the
# point not sized (no simulation) and the next point runs.
proc kosta::family::run_point {point rows} {
    set started [clock milliseconds]
    set params [register $point]
    file delete -force [kosta::build_dir [variant_name $point]]
    set result [dict merge [dict create point $point params $params failure "" figures {} \
        missed {} given_up {} sizes {}] [size_point $point]]
    if {[dict get $result sized]} {
        lassign [simulate_point $point [dict get $result sizes]] figures failure
        dict set result figures $figures
        dict set result failure $failure
    }
    dict set result verdicts [judge $rows [dict get $result figures]]
    dict set result seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    return $result
}

# ---------------------------------------------------------------- the report

# The binding rows met at a point: {met count}.
proc kosta::family::binding_met {rows result} {
    set met 0
    set count 0
    foreach row $rows {
        if {[dict get $row kind] ne "binding"} continue
        incr count
        if {[lindex [dict get $result verdicts [dict get $row row]] 0] eq "met"} { incr met }
    }
    return [list $met $count]
}

# A figure as the table prints it: 4 significant digits, whole numbers from
# 10000 on, "-" when not measured.
proc kosta::family::fmt {value} {
    if {$value eq ""} { return - }
    if {abs($value) >= 1e4} { return [format %.0f $value] }
    return [format %.4g $value]
}

# Markdown cell text: no pipe or line break of its own, paths relative to
# the repository.
proc kosta::family::cell {text} {
    return [string map [list | \\| \n " "] [repository_paths $text]]
}

# The commit of the checkout (kosta::run_commit), as the report prints it.
proc kosta::family::commit_text {} {
    return "commit [kosta::run_commit]"
}

# The command that made the run: the make target when the Makefile's family
# target started it (it sets KOSTA_FAMILY_MAKE; MAKELEVEL alone would also be
# set under `make test`), with the bin/kosta command it ran.
proc kosta::family::command_text {names} {
    set kosta [string trim "tclsh bin/kosta family [join $names]"]
    if {![info exists ::env(KOSTA_FAMILY_MAKE)]} { return "`$kosta`" }
    set make "make family"
    if {[llength $names]} { append make " POINTS=\"[join $names]\"" }
    return "`$make` (which ran `$kosta`)"
}

# What names the run: command, commit, date, corner and view.
proc kosta::family::run_info {names} {
    return [dict create command [command_text $names] commit [commit_text] \
        date [clock format [clock seconds] -format "%Y-%m-%d %H:%M UTC" -gmt 1]]
}

# One line naming the run, for the figure.
proc kosta::family::run_line {run} {
    variable corner
    return "[string map {` {}} [dict get $run command]], [dict get $run commit], [dict get $run date]; corner $corner, schematic view"
}

proc kosta::family::load_cells {params} {
    set load_r [dict get $params load_r]
    return [list [format %g [expr {[dict get $params load_c] * 1e12}]] \
        [expr {$load_r eq "none" ? "none" : "[format %g [expr {$load_r / 1e3}]] kOhm"}]]
}

# The "misses and why" cell of a point: each binding row not met, its figure
# against the limit, and why.
proc kosta::family::misses_cell {rows result} {
    if {![dict get $result sized]} { return [cell [why $result ""]] }
    set parts {}
    foreach row $rows {
        if {[dict get $row kind] ne "binding"} continue
        set name [dict get $row row]
        lassign [dict get $result verdicts $name] verdict value
        if {$verdict eq "met"} continue
        set figure [expr {$value eq "" ? "" : " [fmt $value] [dict get $row unit]"}]
        lappend parts "**$name**$figure (limit [dict get $row sense] [dict get $row limit] [dict get $row unit]): [why $result $name]"
    }
    if {![llength $parts]} { return "none" }
    return [cell [join $parts "; "]]
}

# The table of figures: a line per point.
proc kosta::family::figures_table {rows results} {
    variable columns
    set head [list point "CL pF" RL]
    foreach name $columns {
        set row [kosta::spec::row_of $rows $name]
        lappend head "[dict get $row text] [dict get $row unit]"
    }
    lappend head "binding rows met" "misses and why"
    set lines [list "| [join $head { | }] |" "|[string repeat ---| [llength $head]]"]
    foreach result $results {
        set cells [concat [list [dict get $result point]] [load_cells [dict get $result params]]]
        foreach name $columns { lappend cells [fmt [lindex [dict get $result verdicts $name] 1]] }
        lassign [binding_met $rows $result] met count
        lappend cells "$met of $count" [misses_cell $rows $result]
        lappend lines "| [join $cells { | }] |"
    }
    return $lines
}

# The verdict of every row (binding and stretch) at every point.
proc kosta::family::verdict_table {rows results} {
    set head [list point]
    foreach row $rows { lappend head "[dict get $row row] ([dict get $row kind], [dict get $row sense] [dict get $row limit] [dict get $row unit])" }
    set lines [list "| [join $head { | }] |" "|[string repeat ---| [llength $head]]"]
    foreach result $results {
        set cells [list [dict get $result point]]
        foreach row $rows { lappend cells [lindex [dict get $result verdicts [dict get $row row]] 0] }
        lappend lines "| [join $cells { | }] |"
    }
    return $lines
}

# The points that meet every binding row, and those that do not.
proc kosta::family::summary_lines {rows results} {
    set meeting {}
    set missing {}
    foreach result $results {
        lassign [binding_met $rows $result] met count
        if {$met == $count} { lappend meeting [dict get $result point] } else { lappend missing "[dict get $result point] ($met of $count)" }
    }
    set table $kosta::parameters::reference_table
    return [list \
        "Points that meet every binding row of $table at $kosta::family::corner: [expr {[llength $meeting] ? [join $meeting {, }] : {none}}]." \
        "Points that miss at least one: [expr {[llength $missing] ? [join $missing {, }] : {none}}]; the last column of the table says which rows and why."]
}

# The sizing's aims a point did not reach: its refinement judges the worst of
# its corners against aims tighter than the limits, so a point can meet
# every row at tt and still have missed an aim there. A line per point.
proc kosta::family::aim_lines {results} {
    set lines {}
    foreach result $results {
        if {![dict get $result sized]} continue
        set parts {}
        foreach {name figure aim} [dict get $result missed] {
            set why [expr {[dict exists $result given_up $name] ? "given up: [dict get $result given_up $name]" : "still missed after the last round"}]
            lappend parts "$name [fmt $figure] against the aim [fmt $aim] ($why)"
        }
        if {[llength $parts]} { lappend lines [repository_paths "- [dict get $result point]: [join $parts {; }]"] }
    }
    if {![llength $lines]} { return [list "Every sized point reached every aim of its sizing."] }
    return $lines
}

# family.md: the run, what was and was not run, the tables and the figure.
proc kosta::family::markdown {rows results run} {
    variable fixed
    variable corner
    set table $kosta::parameters::reference_table
    set params [dict get [lindex $results 0] params]
    set tt [dict get $kosta::conditions::corners $corner]
    set lines [list "# Family sweep: the generator over loads, $table rows as a reference" "" \
        "Run: [dict get $run command], [dict get $run commit], [dict get $run date];\
[llength $results] point(s) one after another in [format %.0f [dict get $run seconds]] s,\
at most [kosta::pool::width] ngspice worker(s) at once." \
        "" \
        "- Corner $corner only ([dict get $tt mos], [dict get $tt res], [dict get $tt cap], [dict get $tt temp] C, $kosta::conditions::supply V), schematic view only." \
        "- Each point: the sizing flow (lib/size.tcl, reference mode: refinement on the schematic at\
[join [kosta::size::choice refine_corners] {, }]), then every bench at $corner on the schematic netlist; its sizes and sizing steps are in `build/family/POINT/` (not committed)." \
        "- Held fixed at every point ($table's values, spec/family.tcl): Cc [format %g [expr {[dict get $fixed cc] * 1e12}]] pF,\
current budget [format %g [expr {[dict get $fixed current_budget] * 1e6}]] uA; l_min its default [dict get $params l_min] um, no pins.\
Only the load changes, so the sweep shows what the load alone does." \
        "" \
        "The verdicts hold each figure against the rows of the specification for $table (KOSTA requirements,\
section \"Specification for $table\"), used as a reference: the family points have no specification of their own,\
and the limits are the specification's. They are verdicts at the typical corner of the schematic only; the\
sign-off of a real variant runs [llength [kosta::spec::corner_set]] corners, both views (schematic and extracted)\
and the mismatch runs. Not run here: layout, DRC, LVS, extraction, the extracted view, the other\
[expr {[llength [kosta::spec::corner_set]] - 1}] corners and the mismatch runs." \
        ""]
    lappend lines {*}[summary_lines $rows $results] ""
    lappend lines "## Figures at $corner, schematic" ""
    lappend lines {*}[figures_table $rows $results] ""
    lappend lines "## Every row at $corner, schematic ($table's binding and stretch rows)" ""
    lappend lines {*}[verdict_table $rows $results] ""
    lappend lines "## Sizing aims not reached" "" \
        "The sizing flow judges the worst of the schematic at [join [kosta::size::choice refine_corners] {, }] against aims\
tighter than the limits (spec/sizing.tcl; settle_drift is the settling bench's own check). These gate nothing; they\
show where a point met at $corner may miss at another corner." ""
    lappend lines {*}[aim_lines $results] ""
    lappend lines "## Against CL" "" \
        {![Unity-gain frequency, phase margin, DC gain and supply current against CL](family.png)} "" \
        "family.png: made by the same run ([dict get $run command]), corner $corner, schematic view;\
the dashed lines are the $table specification's limits." ""
    return "[join $lines \n]"
}

# family.txt, the data lib/family_plot.py reads: the run, the limits of the
# plotted rows, and a line per point in the rows' units ("-": not measured).
proc kosta::family::data_text {rows results run} {
    variable plotted
    set lines [list "# KOSTA family sweep data, written by lib/family.tcl (kosta family); drawn by lib/family_plot.py." \
        "run [run_line $run]" \
        "# limit ROW SENSE LIMIT UNIT (the specification's limits; sense words joined by _)"]
    foreach name $plotted {
        set row [kosta::spec::row_of $rows $name]
        lappend lines "limit $name [string map {{ } _} [dict get $row sense]] [dict get $row limit] [dict get $row unit]"
    }
    lappend lines "# point NAME CL_pF RL_Ohm(none: no resistor) then, per plotted row in the limit lines' order, the figure in the row's unit"
    foreach result $results {
        set params [dict get $result params]
        set cells [list point [dict get $result point] [format %g [expr {[dict get $params load_c] * 1e12}]] [dict get $params load_r]]
        foreach name $plotted {
            set value [lindex [dict get $result verdicts $name] 1]
            lappend cells [expr {$value eq "" ? "-" : [format %.6g $value]}]
        }
        lappend lines [join $cells]
    }
    return "[join $lines \n]\n"
}

# Draws family.png from family.txt (lib/family_plot.py, matplotlib); a plot
# that cannot be made is an error.
proc kosta::family::plot {data png} {
    file delete -force $png
    set script [file join [kosta::root] lib family_plot.py]
    if {[catch {exec python3 $script $data $png 2>@1} output]} {
        error "family figure: lib/family_plot.py failed: $output"
    }
    if {![file exists $png]} { error "family figure: $png was not written" }
    set fh [open $png rb]
    set head [read $fh 8]
    close $fh
    if {$head ne "\x89PNG\r\n\x1a\n"} { error "family figure: $png is not a PNG" }
    return $png
}

# The tools the run needs, checked before the first point: a figure that
# cannot be drawn fails the run, and would only be found at its end.
proc kosta::family::check_tools {} {
    kosta::require_tool ngspice
    kosta::require_tool python3
    if {[catch {exec python3 -c "import matplotlib" 2>@1} output]} {
        error "python3 cannot import matplotlib, which draws family.png: $output"
    }
}

# kosta family ?POINT ...?: every point of the grid, or the named ones; the
# report into build/family/, and for the whole grid into docs/family/ too.
proc kosta::family::command {names} {
    set points [expr {[llength $names] ? [check_points $names] : [points]}]
    check_tools
    set rows [reference_rows]
    set started [clock milliseconds]
    set results {}
    set i 0
    foreach point $points {
        puts "family: point $point ([incr i] of [llength $points]): sizing, then $kosta::family::corner on the schematic"
        set result [run_point $point $rows]
        lassign [binding_met $rows $result] met count
        puts [format "family: %s: %s, %d of %d binding rows met at %s (%.1f s)" $point \
            [expr {[dict get $result sized] ? "sized" : "NOT SIZED"}] $met $count $kosta::family::corner [dict get $result seconds]]
        lappend results $result
    }
    set run [run_info $names]
    dict set run seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set dir [report_dir]
    file mkdir $dir
    foreach name {family.md family.png family.txt} { file delete -force [file join $dir $name] }
    set data [kosta::write_file [file join $dir family.txt] [data_text $rows $results $run]]
    set png [plot $data [file join $dir family.png]]
    set md [kosta::write_file [file join $dir family.md] [markdown $rows $results $run]]
    puts [kosta::read_file $md]
    puts "family: wrote $md, $png and $data"
    if {![llength $names]} {
        set docs [docs_dir]
        file mkdir $docs
        file copy -force $md $png $docs
        puts "family: the whole grid: copied family.md and family.png into $docs"
    }
    return $results
}
