# Each figure the project reports (supply current, DC gain, unity-gain
# frequency), schematic and extracted, against tests/recompute_figures.py, a
# separate script that works on the raw bench data (wrdata) with other methods:
# log-log interpolation for the crossover, the vdd branch current read raw and,
# on the schematic, KCL at vdd over the PMOS drain currents. Agreement within
# 1 % catches a factor of 2, a swapped figure and a wrong sense.
source [file join [file dirname [file normalize [info script]]] common.tcl]

set tolerance 0.01

proc recompute {run_dir} {
    set script [file join $::kosta_test_root tests recompute_figures.py]
    set figures [dict create]
    foreach line [split [exec python3 $script $run_dir] \n] {
        dict set figures {*}$line
    }
    return $figures
}

# Figures that differ by more than the tolerance, as "name project independent".
proc disagreements {project independent} {
    set diffs {}
    foreach name {supply_current dc_gain ugf} {
        if {![dict exists $project $name] || ![dict exists $independent $name]} {
            lappend diffs "$name missing"
            continue
        }
        set a [dict get $project $name]
        set b [dict get $independent $name]
        if {abs($a - $b) > $::tolerance * abs($b)} { lappend diffs [list $name $a $b] }
    }
    return $diffs
}

proc project_figures {run_dir} {
    set project [dict create]
    foreach line [split [string trim [kosta::read_file [file join $run_dir figures.tcl]]] \n] { dict set project {*}$line }
    return $project
}

set copy [kosta_test::copy_repo independent]
foreach stage {netlist sim layout pex} {
    lassign [kosta_test::kosta $copy $stage sc_buffer_1p] code output
    if {$code} { puts "stage $stage failed on the copy: $output" }
}
set sch_dir [file join $copy build sc_buffer_1p sim sch tt]
set pex_dir [file join $copy build sc_buffer_1p sim pex tt]

test independent-sch-tt-1 {schematic, typical: project figures agree with the independent script within 1 %} -body {
    disagreements [project_figures $sch_dir] [recompute $sch_dir]
} -result {}

test independent-sch-kcl-1 {schematic, typical: the supply current agrees with KCL at vdd within 1 %} -body {
    set project [dict get [project_figures $sch_dir] supply_current]
    set kcl [dict get [recompute $sch_dir] supply_current_kcl]
    expr {abs($project - $kcl) <= $tolerance * abs($kcl)}
} -result 1

test independent-pex-tt-1 {extracted, typical: project figures agree with the independent script within 1 %} -body {
    disagreements [project_figures $pex_dir] [recompute $pex_dir]
} -result {}

test independent-catches-factor-2-1 {a figure off by a factor of 2 is caught} -body {
    set independent [recompute $sch_dir]
    set doubled [dict replace $independent dc_gain [expr {2 * [dict get $independent dc_gain]}]]
    llength [disagreements $doubled $independent]
} -result 1

test independent-catches-swap-1 {two figures swapped (DC gain reported as the crossover) are caught} -body {
    set independent [recompute $sch_dir]
    set swapped [dict replace $independent dc_gain [dict get $independent ugf] ugf [dict get $independent dc_gain]]
    llength [disagreements $swapped $independent]
} -result 2

test independent-garbled-raw-1 {a garbled raw data file makes the independent script fail} -body {
    set dir [kosta_test::scratch independent-garbled]
    foreach file {ac_raw.txt op_raw.txt} { file copy [file join $sch_dir $file] $dir }
    kosta::write_file [file join $dir ac_raw.txt] "1.0 1.0e4 x\n"
    recompute $dir
} -returnCodes error -match glob -result {*not a number row*}

test independent-missing-raw-1 {a missing raw data file makes the independent script fail} -body {
    recompute [kosta_test::scratch independent-missing]
} -returnCodes error -match glob -result {*}

cleanupTests
