# Each figure the project reports (supply current, DC gain, unity-gain
# frequency) against tests/recompute_figures.py, a separate script that works on
# the raw bench data (wrdata) with other methods: KCL at vdd for the current,
# log-log interpolation for the crossover. Agreement within 1 % catches a factor
# of 2, a swapped figure and a wrong sense.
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

set copy [kosta_test::copy_repo independent]
kosta_test::kosta $copy netlist sc_buffer_1p
kosta_test::kosta $copy sim sc_buffer_1p
set sch_dir [file join $copy build sc_buffer_1p sim sch tt]

test independent-sch-tt-1 {schematic, typical: project figures agree with the independent script within 1 %} -body {
    set project [dict create]
    foreach line [split [string trim [kosta::read_file [file join $sch_dir figures.tcl]]] \n] { dict set project {*}$line }
    disagreements $project [recompute $sch_dir]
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
