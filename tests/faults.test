# The fixed list of planted faults of the KOSTA requirements ("Planted patches
# applied to a copy must fail") that the specification check catches, run on
# every design (kosta_test::designs). Each is a patch of the netlist writer
# in tests/faults/, applied to a copy of the repository, so that every
# design's schematic netlist carries it.
#
# A design with its own specification: the check must fail, and fail on the
# row the fault aims at, with the figure it measured. A design judged against
# the reference rows (no limits of its own; the check gates nothing): the
# fault must show in what the check prints, the row reading "ref missed" with
# its figure at sch/tt, where an unpatched copy run the same way reads "ref
# met".
#
# The stages are run whatever their exit code (with Cc cut to a fifth on
# sc_buffer_1p the settling bench cannot trust its final value and the sim
# stage fails too); the check must still name the row with a figure, not as
# "not measured".
# The layout faults are tested where their gate is: metal spacing shrunk
# (DRC) in drc.test, mirror output shorted and a net opened (LVS) in
# lvs.test.
source [file join [file dirname [file normalize [info script]]] common.tcl]

# The faults run at the typical corner only (KOSTA_CORNERS): each fault makes
# its row miss there already, and CI time is shared. The check then also
# names the other corners as not measured; the tests below ask for the row's
# own miss at sch/tt.
set ::env(KOSTA_CORNERS) tt

namespace eval faults_test {
    variable unpatched [dict create]
}

# patch  row it aims at  its limit as a failing check prints it  and as the table prints it
set spec_faults {
    tail_width_tripled.patch supply_current {uA against at most 750}      {at most 750 uA}
    cc_fifth.patch           phase_margin   {degrees against at least 60} {at least 60 degrees}
}

# Netlist and sim (whatever their exit code), then the check, of design on a
# copy with patch applied ("": none); returns the check's {exit_code output}.
proc faults_test::run {name design patch} {
    set copy [kosta_test::copy_repo $name]
    if {$patch ne ""} { kosta_test::apply_fault $copy $patch }
    foreach stage {netlist sim} {
        lassign [kosta_test::kosta $copy $stage $design] code output
        puts "$design: stage $stage exit $code"
    }
    return [kosta_test::kosta $copy check $design]
}

# The check of an unpatched copy of design, run once per file.
proc faults_test::unpatched {design} {
    variable unpatched
    if {![dict exists $unpatched $design]} {
        dict set unpatched $design [run fault-unpatched-$design $design ""]
    }
    return [dict get $unpatched $design]
}

# One row of the reference table a check printed: {figure_at_sch/tt verdict},
# or {} when the output has no reference heading or no such row.
proc faults_test::reference_row {output row limit} {
    if {![string match "*Reference only, gating nothing: *" $output]} { return {} }
    # Columns: row, kind, limit, sch/tt, pex/tt, worst, worst at, margin, verdict.
    set pattern "^$row\\s+ref\\s+$limit\\s+(\\S+)\\s+(?:\\S+\\s+){4}(ref met|ref missed|not measured)\\s*\$"
    if {![regexp -line $pattern $output -> figure verdict]} {
        return {}
    }
    return [list $figure $verdict]
}

foreach design [kosta_test::designs] {
    set mode [lindex [kosta::spec::judging_table $design] 1]
    foreach {patch row failed_limit table_limit} $spec_faults {
        set name fault-[file rootname $patch]-$design
        if {$mode eq "own"} {
            test $name "$patch on $design: the specification check fails on $row at sch/tt, with the figure" -body {
                lassign [faults_test::run $name $design $patch] code output
                puts $output
                list $code [string match "*check: FAIL: $row at sch/tt: recorded as met, missed: * $failed_limit*" $output]
            } -result {1 1} -output {*} -match glob
        } else {
            test $name "$patch on $design: $row reads ref missed at sch/tt with its figure, ref met unpatched" -body {
                lassign [faults_test::run $name $design $patch] code output
                puts "check exit $code"
                puts $output
                lassign [faults_test::reference_row $output $row $table_limit] figure verdict
                lassign [faults_test::unpatched $design] clean_code clean_output
                puts "unpatched check exit $clean_code"
                puts $clean_output
                lassign [faults_test::reference_row $clean_output $row $table_limit] clean_figure clean_verdict
                list [string is double -strict $figure] $verdict [string is double -strict $clean_figure] $clean_verdict
            } -result {1 {ref missed} 1 {ref met}} -output {*} -match glob
        }
    }
}

test fault-patch-header-1 {every planted patch says in its first line that it is a deliberate test bug} -body {
    set bad {}
    foreach patch [glob -directory [file join $kosta_test_root tests faults] *.patch] {
        set first [lindex [split [kosta::read_file $patch] \n] 0]
        if {![string match "Deliberate test bug*" $first]} { lappend bad [file tail $patch] }
    }
    set bad
} -result {}

test fault-patch-stale-1 {a patch that no longer applies is an error, not a pass} -body {
    set copy [kosta_test::copy_repo fault-stale]
    kosta_test::apply_fault $copy tail_width_tripled.patch
    kosta_test::apply_fault $copy tail_width_tripled.patch
} -returnCodes error -match glob -result {*Reversed (or previously applied) patch detected*}

cleanupTests
