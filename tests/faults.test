# The fixed list of planted faults of the KOSTA requirements ("Planted patches
# applied to a copy must fail") that the specification check catches. Each is a
# patch in tests/faults/ applied to a copy of the repository; the check must
# fail, and fail on the row the fault aims at, with the figure it measured.
# The stages are run whatever their exit code (with Cc cut to a fifth the
# settling bench cannot trust its final value and the sim stage fails too);
# the check must still name the row as missed with a figure, not as "not
# measured". The layout faults are tested where their gate is: metal spacing
# shrunk (DRC) in drc.test, mirror output shorted and a net opened (LVS) in
# lvs.test.
source [file join [file dirname [file normalize [info script]]] common.tcl]

# The faults run at the typical corner only (KOSTA_CORNERS): each fault makes
# its row miss there already, and CI time is shared. The
# check then also names the other corners as not measured; the patterns
# below ask for the row's own miss at sch/tt.
set ::env(KOSTA_CORNERS) tt

# patch  stages run on the copy before the check  pattern the failing check must print
set spec_faults {
    tail_width_tripled.patch {netlist sim} {*check: FAIL: supply_current at sch/tt: recorded as met, missed: * uA against at most 750*}
    cc_fifth.patch           {netlist sim} {*check: FAIL: phase_margin at sch/tt: recorded as met, missed: * degrees against at least 60*}
}

foreach {patch stages pattern} $spec_faults {
    test fault-[file rootname $patch] "$patch: the specification check fails on its row, with the figure" -body {
        set copy [kosta_test::copy_repo fault-[file rootname $patch]]
        kosta_test::apply_fault $copy $patch
        foreach stage $stages {
            lassign [kosta_test::kosta $copy $stage sc_buffer_1p] code output
            puts "stage $stage exit $code"
        }
        lassign [kosta_test::kosta $copy check sc_buffer_1p] code output
        puts $output
        list $code [string match $pattern $output]
    } -result {1 1} -output {*} -match glob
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
