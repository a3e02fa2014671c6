# The fixed list of planted faults of the KOSTA requirements ("Planted patches
# applied to a copy must fail") that the specification check catches. Each is a
# patch in tests/faults/ applied to a copy of the repository; the check must
# fail, and fail on the row the fault aims at. The layout faults are tested
# where their gate is: metal spacing shrunk (DRC) in drc.test, mirror output
# shorted and a net opened (LVS) in lvs.test. Cc cut to a fifth waits for the
# phase-margin bench and is on the unmet list.
source [file join [file dirname [file normalize [info script]]] common.tcl]

# patch  stages to run on the copy  pattern the failing check must print
set spec_faults {
    tail_width_tripled.patch {netlist sim} {*supply_current at sch/tt: recorded as met, missed*}
}

foreach {patch stages pattern} $spec_faults {
    test fault-[file rootname $patch] "$patch: the specification check fails on its row" -body {
        set copy [kosta_test::copy_repo fault-[file rootname $patch]]
        kosta_test::apply_fault $copy $patch
        foreach stage $stages {
            lassign [kosta_test::kosta $copy $stage sc_buffer_1p] code output
            if {$code} { error "stage $stage failed on the copy: $output" }
        }
        lassign [kosta_test::kosta $copy check sc_buffer_1p] code output
        list $code [string match $pattern $output]
    } -result {1 1}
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
} -returnCodes error -match glob -result {*}

cleanupTests
