# The benches' numerics (spec/conditions.tcl, numerics) and the convergence
# study that chose them (lib/study.tcl, kosta study; its reports
# docs/<design>/numerics.md, committed):
# - each design's committed report holds every numeric at the values of
#   spec/conditions.tcl (chosen, fine, refine, bench, unit), names its run and
#   ends "Study verdict: held"; a report with a numeric changed, missing or
#   added fails this;
# - every fine value is at least 4 times finer than the chosen one, by its
#   refine kind (smaller, more, solver, none); one step short of 4 times
#   fails, exactly 4 times passes;
# - the study's comparison: each tolerance kind (relative, degrees, dB) just
#   inside and just past on either side, a single view/corner past while the
#   others are held, the largest share found whichever place holds it (both
#   orders), a figure missing on one side an error; the verdict comparison
#   (a row met at one setting and missed at the other, an edge's final value
#   trusted at one and not at the other); the printed verdict line;
# - a report or setup.spice that is missing, garbled or cut fails.
# The study itself (every bench at the fine numerics, both views, every
# corner) is not run here: it is a command (make study) whose committed
# reports this file holds; its run is named in each report.
source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval numerics_test {}

proc numerics_test::report_path {design} {
    return [file join $::kosta_test_root docs $design numerics.md]
}

# Differences between spec/conditions.tcl's numerics and a report's settings.
proc numerics_test::setting_differences {settings} {
    set problems {}
    set names {}
    foreach record [kosta::sim::numerics_table] {
        set name [dict get $record name]
        lappend names $name
        if {![dict exists $settings $name]} { lappend problems "$name: not in the report"; continue }
        set given [dict get $settings $name]
        foreach key {bench chosen fine refine unit} {
            set want [dict get $record $key]
            set have [dict get $given $key]
            if {[string is double -strict $want] ? ($have != $want) : ($have ne $want)} {
                lappend problems "$name $key: conditions $want, report $have"
            }
        }
    }
    foreach name [dict keys $settings] {
        if {$name ni $names} { lappend problems "$name: in the report, not in spec/conditions.tcl" }
    }
    return $problems
}

foreach design [kosta_test::designs] {
    test numerics-held-$design "the committed study of $design holds the numerics of spec/conditions.tcl, names its run and is held" -body {
        set report [kosta::study::read_report [numerics_test::report_path $design]]
        list [numerics_test::setting_differences [dict get $report settings]] \
             [dict get $report verdict] \
             [regexp {^`kosta study \S+` .*at commit [0-9a-f]{7}} [dict get $report run]]
    } -result {{} held 1}
}

# A report of the design with its settings rows edited (a changed, missing
# or added numeric) must differ from the conditions.
foreach {tag edit want} {
    chosen-changed {regsub -line {^\| tran_maxstep \| settling \| 50e-12 \|} $text {| tran_maxstep | settling | 20e-12 |}} {tran_maxstep chosen: conditions 50e-12, report 20e-12}
    fine-changed   {regsub -line {^(\| noise_points \| noise \| 5001 \|) 20001 \|} $text {\1 10001 |}} {noise_points fine: conditions 20001, report 10001}
    row-dropped    {regsub -line {^\| swing_range \|.*\n} $text {}} {swing_range: not in the report}
    row-added      {regsub -line {^(\| reltol \|.*\n)} $text "\\1| extra_points | noise | 1 | 4 | more | 1 | a numeric the conditions do not hold |\n"} {extra_points: in the report, not in spec/conditions.tcl}
} {
    test numerics-report-damage-$tag "a study report with a numeric $tag does not hold the conditions" -body {
        set text [kosta::read_file [numerics_test::report_path sc_buffer_1p]]
        set damaged [kosta::write_file [file join [kosta_test::scratch numerics-$tag] numerics.md] [eval $edit]]
        numerics_test::setting_differences [dict get [kosta::study::read_report $damaged] settings]
    } -result [list $want]
}

foreach {tag edit pattern} {
    missing     {file delete $path}                                                       {*missing or unreadable*}
    no-run      {kosta::write_file $path [regsub -line {^Run: .*$} $text {}]}              {*no Run line*}
    no-verdict  {kosta::write_file $path [regsub -line {^Study verdict: .*$} $text {}]}    {*no 'Study verdict:' line*}
    no-settings {kosta::write_file $path [string map {"## Settings" "## Nothing"} $text]}  {*no Settings section*}
    row-garbled {kosta::write_file $path [regsub -line {^\| reltol \|.*$} $text {| reltol | all | 1e-5 |}]} {*unparsed settings row*}
    not-number  {kosta::write_file $path [regsub -line {^\| reltol \| all \| 1e-5 \|} $text {| reltol | all | tight |}]} {*chosen 'tight'*is not a number*}
    cut         {kosta::write_file $path [string range $text 0 [expr {[string first "## Settings" $text] + 20}]]} {*no 'Study verdict:' line*}
    rows-gone   {kosta::write_file $path [regsub -all -line {^\| (?!numeric \|)[a-z_]+ \| [a-z_]+ \| .*\n} $text {}]} {*holds no row*}
} {
    test numerics-report-garbled-$tag "a study report that is $tag cannot be read" -body {
        set text [kosta::read_file [numerics_test::report_path sc_buffer_1p]]
        set path [kosta::write_file [file join [kosta_test::scratch numerics-garbled-$tag] numerics.md] $text]
        eval $edit
        list [catch {kosta::study::read_report $path} message] [string match $pattern $message]
    } -result {1 1}
}

test numerics-finer-1 {every fine value of spec/conditions.tcl is at least 4 times finer than its chosen one} -body {
    set problems {}
    foreach record [kosta::sim::numerics_table] {
        set problem [kosta::study::finer_problem $record]
        if {$problem ne ""} { lappend problems $problem }
    }
    set problems
} -result {}

# Each refine kind at exactly 4 times (held) and one step short (refused).
foreach {tag record held} {
    smaller-4x     {name a refine smaller unit s chosen 40e-12 fine 10e-12}        1
    smaller-short  {name a refine smaller unit s chosen 40e-12 fine 10.1e-12}      0
    decade-4x      {name a refine more unit 1/decade chosen 25 fine 100}           1
    decade-short   {name a refine more unit 1/decade chosen 25 fine 99}            0
    linear-4x      {name a refine more unit 1 chosen 101 fine 401}                 1
    linear-short   {name a refine more unit 1 chosen 101 fine 400}                 0
    solver-default {name a refine solver unit 1 chosen 1 fine 0}                   1
    solver-klu     {name a refine solver unit 1 chosen 1 fine 1}                   0
    none-equal     {name a refine none unit V chosen 0.05 fine 0.05}               1
    none-differs   {name a refine none unit V chosen 0.05 fine 0.1}                0
    unknown-kind   {name a refine coarser unit V chosen 0.05 fine 0.1}             0
} {
    test numerics-finer-$tag "a numeric $tag is [expr {$held ? "held" : "refused"}] as at least 4 times finer" -body {
        expr {[kosta::study::finer_problem [dict merge {bench b} $record]] eq ""}
    } -result $held
}

# --- the study's comparison -------------------------------------------------------------

namespace eval numerics_test {
    variable units {dc_gain V/V phase_margin degrees cmrr_dc dB}
}

# Figures at two places; the chosen and fine values of one figure given.
proc numerics_test::sets {figure tt_chosen tt_fine ss_chosen ss_fine} {
    set chosen [dict create]
    set fine [dict create]
    foreach {name base} {dc_gain 8000.0 phase_margin 70.0 cmrr_dc 75.0} {
        dict set chosen {sch tt} $name $base
        dict set chosen {pex ss} $name $base
        dict set fine {sch tt} $name $base
        dict set fine {pex ss} $name $base
    }
    dict set chosen {sch tt} $figure $tt_chosen
    dict set fine {sch tt} $figure $tt_fine
    dict set chosen {pex ss} $figure $ss_chosen
    dict set fine {pex ss} $figure $ss_fine
    return [list $chosen $fine]
}

# Share of the tolerance and where, for one figure.
proc numerics_test::worst {figure args} {
    lassign [sets $figure {*}$args] chosen fine
    lassign [dict get [kosta::study::compare $numerics_test::units $chosen $fine] $figure] place - - share
    list [join $place /] [expr {$share <= 1 ? "held" : "not held"}]
}

# Relative 1e-3 of the fine value (8000: 8); 0.05 degree; 0.05 dB. The
# other place holds the figure exactly; the differing place is named.
foreach {tag figure args want} {
    rel-inside-above   dc_gain      {8007.99 8000.0 8000.0 8000.0}  {sch/tt held}
    rel-past-above     dc_gain      {8008.01 8000.0 8000.0 8000.0}  {sch/tt {not held}}
    rel-past-below     dc_gain      {7991.99 8000.0 8000.0 8000.0}  {sch/tt {not held}}
    rel-past-other     dc_gain      {8000.0 8000.0 8000.0 8008.01}  {pex/ss {not held}}
    deg-inside         phase_margin {70.0 70.0 70.049 70.0}         {pex/ss held}
    deg-past-above     phase_margin {70.0 70.0 70.051 70.0}         {pex/ss {not held}}
    deg-past-below     phase_margin {69.949 70.0 70.0 70.0}         {sch/tt {not held}}
    db-inside          cmrr_dc      {75.049 75.0 75.0 75.0}         {sch/tt held}
    db-past            cmrr_dc      {75.0 75.0 74.949 75.0}         {pex/ss {not held}}
} {
    test numerics-compare-$tag "the study's comparison: $tag" -body {
        numerics_test::worst $figure {*}$args
    } -result $want
}

# Unequal differences at both places, in both orders: the larger is reported.
foreach {tag args want} {
    larger-at-tt {8006.0 8000.0 8002.0 8000.0} sch/tt
    larger-at-ss {8002.0 8000.0 8006.0 8000.0} pex/ss
} {
    test numerics-compare-order-$tag "the study reports the place with the larger share ($want)" -body {
        lindex [numerics_test::worst dc_gain {*}$args] 0
    } -result $want
}

# The same, read from the report's printed table row (place, both values, share).
foreach {tag args want} {
    larger-at-tt {8006.0 8000.0 8002.0 8000.0} {sch/tt 8006 8000 0.750 yes}
    larger-at-ss {8002.0 8000.0 8006.0 8000.0} {pex/ss 8006 8000 0.750 yes}
    past-at-ss   {8002.0 8000.0 8009.0 8000.0} {pex/ss 8009 8000 1.125 NO}
} {
    test numerics-compare-printed-$tag "the report's printed row of dc_gain names the place of the larger share, its values, share and verdict ($tag)" -body {
        lassign [numerics_test::sets dc_gain {*}$args] chosen fine
        set lines [kosta::study::comparison_lines [kosta::study::compare $numerics_test::units $chosen $fine]]
        set row [lsearch -inline -glob $lines "| dc_gain |*"]
        lmap cell [lrange [split $row |] 3 end-1] { string trim $cell }
    } -result $want
}

test numerics-compare-missing-1 {a figure that one setting gives and the other does not is an error} -body {
    lassign [numerics_test::sets dc_gain 8000.0 8000.0 8000.0 8000.0] chosen fine
    dict unset fine {pex ss} cmrr_dc
    list [catch {kosta::study::compare $numerics_test::units $chosen $fine} message] [string match {*pex ss: the runs give different figures*} $message]
} -result {1 1}

test numerics-compare-unit-1 {a figure without a unit is an error} -body {
    lassign [numerics_test::sets dc_gain 8000.0 8000.0 8000.0 8000.0] chosen fine
    list [catch {kosta::study::compare {dc_gain V/V} $chosen $fine} message] [string match {*figure * has no unit*} $message]
} -result {1 1}

# Verdicts: the DC gain row (at least 5000) and the drift's trust (under 0.1).
proc numerics_test::verdict_sets {gain_chosen gain_fine drift_chosen drift_fine} {
    set base [dict create supply_current 583e-6 dc_gain 8000 ugf 150e6 phase_margin 65 settling_0p1 25e-9 cmrr_dc 70 \
        psrr_dc 90 psrr_50k 90 noise_rms 350e-6 swing_low 0.28 swing_high 0.28 settle_drift_rise 0.03 settle_drift_fall 0.03]
    set chosen [dict create {sch tt} [dict merge $base [dict create dc_gain $gain_chosen settle_drift_fall $drift_chosen]] {pex tt} $base]
    set fine [dict create {sch tt} [dict merge $base [dict create dc_gain $gain_fine settle_drift_fall $drift_fine]] {pex tt} $base]
    return [list $chosen $fine]
}

foreach {tag args want} {
    same           {5000 5000.0001 0.03 0.03}   {}
    row-flips-down {5000 4999.999 0.03 0.03}    {{dc_gain at sch/tt: met at the chosen numerics, missed at the fine}}
    row-flips-up   {4999.999 5000 0.03 0.03}    {{dc_gain at sch/tt: missed at the chosen numerics, met at the fine}}
    trust-flips    {8000 8000 0.0999 0.1}       {{settle_drift_fall at sch/tt: final value trusted at the chosen numerics, not trusted at the fine}}
} {
    test numerics-verdicts-$tag "verdicts at the two settings: $tag" -body {
        lassign [numerics_test::verdict_sets {*}$args] chosen fine
        lindex [kosta::study::verdicts sc_buffer_1p $chosen $fine] 0
    } -result $want
}

test numerics-verdicts-count-1 {every row of the table and both edges' trust are compared at every place} -body {
    lassign [numerics_test::verdict_sets 8000 8000 0.03 0.03] chosen fine
    set rows [llength [kosta::spec::read_table [kosta::spec::table_path sc_buffer_1p]]]
    expr {[lindex [kosta::study::verdicts sc_buffer_1p $chosen $fine] 1] == 2 * ($rows + 2)}
} -result 1

# The printed verdict of the report, held and not held.
foreach {tag gain want} {
    held     8007.9 {Study verdict: held}
    not-held 8008.1 {Study verdict: NOT held (1 figure(s) outside their tolerance: dc_gain; 0 verdict(s) changed)}
} {
    test numerics-report-verdict-$tag "the report's verdict line: $tag" -body {
        lassign [numerics_test::sets dc_gain $gain 8000.0 8000.0 8000.0] chosen fine
        set compared [kosta::study::compare $numerics_test::units $chosen $fine]
        lassign [kosta::study::report_text sc_buffer_1p "(a test)" $compared {} {} {} 0] text held
        list [lindex [regexp -inline -line {^Study verdict: .*$} $text] 0] $held
    } -result [list $want [expr {$tag eq "held"}]]
}

test numerics-report-verdict-changed-1 {a changed verdict alone makes the study not held} -body {
    lassign [kosta::study::report_text sc_buffer_1p "(a test)" {} {} {} {{dc_gain at sch/tt: met at the chosen numerics, missed at the fine}} 1] text held
    list [string match {*1 changed*- dc_gain at sch/tt*Study verdict: NOT held (0 figure(s)*1 verdict(s) changed)*} $text] $held
} -result {1 0}

# setup.spice's numerics: each must be there once.
foreach {tag edit pattern} {
    missing {regsub -line {^\.csparam swing_fine_points=.*$} $text {}}                            {*0 lines give swing_fine_points*}
    twice   {string cat $text ".csparam noise_points=5001\n"}                                     {*2 lines give noise_points*}
    reltol  {regsub -line {^\.options reltol=.*$} $text {}}                                        {*0 lines give reltol*}
} {
    test numerics-setup-$tag "a setup.spice whose numerics line is $tag is refused" -body {
        set dir [kosta_test::scratch numerics-setup-$tag]
        set text [kosta::sim::setup_text sc_buffer_1p [kosta::load_params sc_buffer_1p] tt [kosta::sim::corner tt]]
        set path [kosta::write_file [file join $dir setup.spice] [eval $edit]]
        list [catch {kosta::study::setup_numerics $path} message] [string match $pattern $message]
    } -result {1 1}
}

test numerics-setup-values-1 {setup.spice carries the chosen numerics, and the study's settings where it asks} -body {
    set variant [kosta::load_params sc_buffer_1p]
    set result {}
    foreach setting {chosen fine default_solver} {
        set kosta::sim::numerics_setting $setting
        set dir [kosta_test::scratch numerics-setup-$setting]
        set path [kosta::write_file [file join $dir setup.spice] [kosta::sim::setup_text sc_buffer_1p $variant tt [kosta::sim::corner tt]]]
        set found [kosta::study::setup_numerics $path]
        lappend result [expr {$found eq [kosta::sim::numerics_values $setting]}] [dict get $found settling_klu] [dict get $found tran_maxstep]
    }
    set kosta::sim::numerics_setting chosen
    set result
} -result {1 0 50e-12 1 0 12.5e-12 1 0 50e-12}

cleanupTests
