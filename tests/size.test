# The sizing flow (lib/size.tcl; KOSTA requirements, "Release 1"; the
# Two-stage Miller op-amp design report, sections 4 and 5).
#
# - Each formula against a computation written out here from stated inputs,
#   and for each a changed input that must move the output the right way.
# - The length, second-stage-length and gain steps against lookups this file
#   makes itself from the committed tables (its own reader and interpolation,
#   not kosta::tables).
# - The worst figure of the refinement and the worst settling drift on
#   unequal inputs, in both orders.
# - Specifications the flow cannot reach: a clear error naming the row and
#   the figure reached, and nothing written (sizes/ of a copy unchanged).
# - The refinement aims are tighter than the specification's limits.
# The main job (tests/flow.test) runs `kosta size` and holds the sizes it
# writes against the committed sizes/ files.
source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval size_test {
    variable pi [expr {acos(-1)}]
}

proc size_test::near {a b {rel 1e-9}} {
    return [expr {abs($a - $b) <= $rel * max(abs($a), abs($b))}]
}

# Runs script with one choice of spec/sizing.tcl set to value, then restores it.
proc size_test::with_choice {name value script} {
    set saved $kosta::size::choices
    set new {}
    set found 0
    foreach {key old unit why} $saved {
        if {$key eq $name} { set old $value; set found 1 }
        lappend new $key $old $unit $why
    }
    if {!$found} { error "no choice $name" }
    set kosta::size::choices $new
    set code [catch {uplevel 1 $script} result options]
    set kosta::size::choices $saved
    return -options $options $result
}

# This file's own reader of a committed table: rows {temp l vds gm_id column...}.
proc size_test::table_rows {device} {
    set rows {}
    set fh [open [file join $::kosta_test_root tables $device.txt]]
    while {[gets $fh line] >= 0} {
        if {[string index $line 0] eq "#" || [string trim $line] eq ""} continue
        lappend rows $line
    }
    close $fh
    return $rows
}

# Column index: temp_c l_um vds_v gm_id_s_a id_w gm_w gm_ro ft cgg_w vgs
proc size_test::column_index {column} {
    return [lsearch -exact {temp_c l_um vds_v gm_id_s_a id_w gm_w gm_ro ft cgg_w vgs} $column]
}

proc size_test::raw {device column temp l vds gm_id} {
    foreach row [table_rows $device] {
        if {[lindex $row 0] == $temp && [lindex $row 1] == $l && [lindex $row 2] == $vds && [lindex $row 3] == $gm_id} {
            return [lindex $row [column_index $column]]
        }
    }
    error "no row $device $temp $l $vds $gm_id"
}

# Linear in VDS between the grid's 0.6/1.0/1.65/2.7 V and in gm/ID between even levels.
proc size_test::lookup {device column temp l vds gm_id} {
    set grid {0.6 1.0 1.65 2.7}
    for {set i 0} {$i < 3} {incr i} {
        if {$vds >= [lindex $grid $i] && $vds <= [lindex $grid $i+1]} break
    }
    set v0 [lindex $grid $i]
    set v1 [lindex $grid $i+1]
    set g0 [expr {2 * int(floor($gm_id / 2.0))}]
    set g1 [expr {$g0 == $gm_id ? $g0 : $g0 + 2}]
    set f [expr {($vds - $v0) / ($v1 - $v0)}]
    set h [expr {$g1 == $g0 ? 0.0 : ($gm_id - $g0) / double($g1 - $g0)}]
    set a [expr {(1 - $f) * [raw $device $column $temp $l $v0 $g0] + $f * [raw $device $column $temp $l $v1 $g0]}]
    if {$g1 == $g0} { return $a }
    set b [expr {(1 - $f) * [raw $device $column $temp $l $v0 $g1] + $f * [raw $device $column $temp $l $v1 $g1]}]
    return [expr {(1 - $h) * $a + $h * $b}]
}

proc size_test::lengths {device} {
    set ls {}
    foreach row [table_rows $device] { if {[lindex $row 1] ni $ls} { lappend ls [lindex $row 1] } }
    return [lsort -real $ls]
}

proc size_test::design {} {
    return [kosta::size::inputs sc_buffer_1p]
}

# ---------------------------------------------------------------- formulas

test size-formula-a0-1 {equation (1): gm*ro = 2*sqrt(A0); 10000 needs 200, 5000 needs 141.42; more gain needs more} -body {
    list [size_test::near [kosta::size::intrinsic_gain_needed 10000] 200.0] \
         [size_test::near [kosta::size::intrinsic_gain_needed 5000] 141.4213562373095] \
         [expr {[kosta::size::intrinsic_gain_needed 20000] > [kosta::size::intrinsic_gain_needed 10000]}]
} -result {1 1 1}

test size-formula-stage-1 {stage gain: equal devices give the report's gm*ro/2; 500/8 into 200/4 gives 1/(1/500 + 0.5/200) = 222.2} -body {
    list [size_test::near [kosta::size::stage_gain 300 6 300 6] 150.0] \
         [size_test::near [kosta::size::stage_gain 500 8 200 4] [expr {1.0 / (1.0 / 500 + 0.5 / 200)}]] \
         [expr {[kosta::size::stage_gain 500 8 400 4] > [kosta::size::stage_gain 500 8 200 4]}] \
         [expr {[kosta::size::stage_gain 500 8 200 6] < [kosta::size::stage_gain 500 8 200 4]}]
} -result {1 1 1 1}

test size-formula-early-1 {Early voltage gm*ro/(gm/ID): 300 at 4 S/A is 75 V; a lower gm/ID raises it} -body {
    list [size_test::near [kosta::size::early_voltage 300 4] 75.0] \
         [expr {[kosta::size::early_voltage 300 3] > 75.0}]
} -result {1 1}

test size-formula-gm1-1 {equation (13): gm1 = wu*Cc; 2 pi 140 MHz x 0.39 pF = 343.06 uS; a larger Cc needs more gm1} -body {
    set wu [expr {2 * $size_test::pi * 140e6}]
    list [size_test::near [kosta::size::gm_for_crossover $wu 0.39e-12] 3.430619177720e-4 1e-9] \
         [expr {[kosta::size::gm_for_crossover $wu 0.5e-12] > [kosta::size::gm_for_crossover $wu 0.39e-12]}]
} -result {1 1}

test size-formula-gm5-1 {equation (9): gm5 = wp2*CL; 2 pi 252 MHz x 1.5 pF = 2.375 mS; a larger load needs more gm5} -body {
    set wp2 [expr {2 * $size_test::pi * 252e6}]
    list [size_test::near [kosta::size::gm_for_pole $wp2 1.5e-12] 2.375044046e-3 1e-9] \
         [expr {[kosta::size::gm_for_pole $wp2 2e-12] > [kosta::size::gm_for_pole $wp2 1.5e-12]}]
} -result {1 1}

test size-formula-width-1 {equations (10), (14): W = gm/(gm/W); 1 mS at 25 uS/um is 40 um; a higher gm/W gives a narrower device} -body {
    list [size_test::near [kosta::size::width_for_gm 1e-3 25] 40.0] \
         [expr {[kosta::size::width_for_gm 1e-3 50] < 40.0}]
} -result {1 1}

test size-formula-width-2 {equations (12), (17), (18): W = ID/(ID/W); 100 uA at 2.5 uA/um is 40 um; more current, wider} -body {
    list [size_test::near [kosta::size::width_for_current 100e-6 2.5] 40.0] \
         [expr {[kosta::size::width_for_current 200e-6 2.5] > 40.0}]
} -result {1 1}

test size-formula-current-1 {equation (11) in gm/ID form: ID = gm/(gm/ID); 1 mS at 5 S/A is 200 uA; a higher gm/ID needs less} -body {
    list [size_test::near [kosta::size::current_for_gm 1e-3 5] 200e-6] \
         [expr {[kosta::size::current_for_gm 1e-3 8] < 200e-6}]
} -result {1 1}

test size-formula-rz-1 {equation (19): Rz = 1/gm1; 500 uS gives 2 kOhm; more gm1, smaller Rz} -body {
    list [size_test::near [kosta::size::rz_for_gm 500e-6] 2000.0] \
         [expr {[kosta::size::rz_for_gm 1e-3] < 2000.0}]
} -result {1 1}

test size-formula-network-1 {gain of -1 with cnet each side: feedback factor 1/2, load cnet/2 at out; a larger cnet loads more} -body {
    list [size_test::near [kosta::size::network_beta 1e-12] 0.5] \
         [size_test::near [kosta::size::network_load 1e-12] 0.5e-12] \
         [expr {[kosta::size::network_load 2e-12] > 0.5e-12}]
} -result {1 1 1}

test size-formula-fingers-1 {fingers: ceil(W/20 um), even where asked, finger rounded up to 0.1 um} -body {
    list [kosta::size::fingers 46 20 0.1 1] \
         [kosta::size::fingers 207.9 20 0.1 0] \
         [kosta::size::fingers 4.4 20 0.1 0] \
         [kosta::size::fingers 45.01 20 0.1 0] \
         [kosta::size::fingers 41 20 0.1 1] \
         [kosta::size::fingers 41 20 0.1 0]
} -result {{46.0 4} {207.9 11} {4.4 1} {45.3 3} {41.2 4} {41.1 3}}

test size-formula-c1-1 {M5's gate capacitance: gm5/(gm/W) x Cgg/W from the table (27 C, L 1.2, VDS 0.6, gm/ID 5, midway between the 4 and 6 rows); a longer M5 has more} -body {
    set gm_w [size_test::lookup sg13_hv_nmos gm_w 27 1.2 0.6 5]
    set cgg_w [size_test::lookup sg13_hv_nmos cgg_w 27 1.2 0.6 5]
    set expected [expr {3e-3 / ($gm_w * 1e-6) * $cgg_w * 1e-15}]
    list [size_test::near [kosta::size::gate_capacitance_second 3e-3 1.2 0.6 5] $expected 1e-6] \
         [expr {[kosta::size::gate_capacitance_second 3e-3 1.5 0.6 5] > $expected}]
} -result {1 1}

# ---------------------------------------------------------------- steps against the tables

# Shortest length whose gm*ro (this file's lookup) reaches need.
proc size_test::shortest_length {device vds gm_id need} {
    foreach l [lengths $device] {
        if {[lookup $device gm_ro 27 $l $vds $gm_id] >= $need} { return $l }
    }
    return ""
}

test size-step-lengths-1 {step 1: pair and mirror at the shortest length with gm*ro >= 2*sqrt(2 x 5000) = 200, the sources also for a 1 % mirror error over 1.5 V} -body {
    set design [kosta::size::step_lengths [size_test::design]]
    set pair [size_test::shortest_length sg13_hv_pmos 0.9 7 200.0]
    set mirror [size_test::shortest_length sg13_hv_nmos 1.0 4 200.0]
    set gain_l [size_test::shortest_length sg13_hv_pmos 2.7 4 200.0]
    # Early voltage gm*ro/(gm/ID) >= (2.7 - 1.2) / 0.01 = 150 V at VDS 1.2 V.
    set match_l ""
    foreach l [size_test::lengths sg13_hv_pmos] {
        if {[size_test::lookup sg13_hv_pmos gm_ro 27 $l 1.2 4] / 4.0 >= 150.0} { set match_l $l; break }
    }
    list [expr {[dict get $design l_pair] == $pair}] [expr {[dict get $design l_mirror] == $mirror}] \
         [expr {[dict get $design l_source] == max($gain_l, $match_l)}] [dict get $design a0_aim]
} -result {1 1 1 10000.0}

test size-step-lengths-2 {step 1 with a gain margin of 8 (gm*ro 400): the pair and the mirror get longer} -body {
    set base [kosta::size::step_lengths [size_test::design]]
    set longer [size_test::with_choice gain_margin 8 { kosta::size::step_lengths [size_test::design] }]
    list [expr {[dict get $longer l_pair] > [dict get $base l_pair]}] \
         [expr {[dict get $longer l_mirror] > [dict get $base l_mirror]}]
} -output {*} -match glob -result {1 1}

test size-step-lengths-3 {step 1 with a mirror accuracy of 0.5 %: the sources get longer} -body {
    set base [kosta::size::step_lengths [size_test::design]]
    set longer [size_test::with_choice mirror_accuracy 0.005 { kosta::size::step_lengths [size_test::design] }]
    expr {[dict get $longer l_source] > [dict get $base l_source]}
} -output {*} -match glob -result 1

proc size_test::to_step {last} {
    set design [kosta::size::step_lengths [size_test::design]]
    set design [kosta::size::step_first_stage $design]
    set design [kosta::size::step_pole_pair $design]
    if {$last eq "pole_pair"} { return $design }
    set design [kosta::size::step_second_length $design]
    if {$last eq "second_length"} { return $design }
    return [kosta::size::step_gain $design]
}

test size-step-second-1 {step 4: the longest M5 whose gate capacitance is at most 0.8 x Cc, by this file's lookup} -body {
    set design [size_test::to_step second_length]
    set gm5 [dict get $design gm5]
    set limit [expr {0.8 * 0.39e-12}]
    set expected ""
    foreach l [size_test::lengths sg13_hv_nmos] {
        set c1 [expr {$gm5 / ([size_test::lookup sg13_hv_nmos gm_w 27 $l 0.6 5] * 1e-6) * [size_test::lookup sg13_hv_nmos cgg_w 27 $l 0.6 5] * 1e-15}]
        if {$c1 > $limit} break
        set expected $l
    }
    list [expr {[dict get $design l_second] == $expected}] [expr {$expected ne ""}]
} -output {*} -match glob -result {1 1}

test size-step-second-2 {step 4 with a smaller capacitance allowed (0.3 x Cc): M5 gets shorter} -body {
    set base [size_test::to_step second_length]
    set shorter [size_test::with_choice c1_fraction 0.3 { size_test::to_step second_length }]
    expr {[dict get $shorter l_second] < [dict get $base l_second]}
} -output {*} -match glob -result 1

test size-step-gain-1 {step 5: the pair is the shortest length at which A1*A2 (this file's lookup) reaches the 10000 aimed at} -body {
    set design [size_test::to_step gain]
    set l5 [dict get $design l_second]
    set l8 [dict get $design l_source]
    set a2 [kosta::size::stage_gain [size_test::lookup sg13_hv_nmos gm_ro 27 $l5 0.6 5] 5 [size_test::lookup sg13_hv_pmos gm_ro 27 $l8 2.7 4] 4]
    set expected ""
    foreach l [size_test::lengths sg13_hv_pmos] {
        if {$l < [size_test::shortest_length sg13_hv_pmos 0.9 7 200.0]} continue
        set a1 [kosta::size::stage_gain [size_test::lookup sg13_hv_pmos gm_ro 27 $l 0.9 7] 7 [size_test::lookup sg13_hv_nmos gm_ro 27 [dict get $design l_mirror] 1.0 4] 4]
        if {$a1 * $a2 >= 10000} { set expected $l; break }
    }
    list [expr {[dict get $design l_pair] == $expected}] [size_test::near [dict get $design a0] [expr {$a1 * $a2}] 1e-6]
} -output {*} -match glob -result {1 1}

test size-step-gain-2 {step 5 with a gain margin of 3: the pair gets longer} -body {
    set base [size_test::to_step gain]
    set longer [size_test::with_choice gain_margin 3 { size_test::to_step gain }]
    expr {[dict get $longer l_pair] > [dict get $base l_pair]}
} -output {*} -match glob -result 1

test size-step-first-1 {step 2: gm1 = 2 pi x 1.4 x 100 MHz x 0.39 pF, ID1 = gm1/7, W1 = gm1/(gm/W) at the pair's length (this file's lookup)} -body {
    set design [size_test::to_step gain]
    set gm1 [expr {2 * $size_test::pi * 140e6 * 0.39e-12}]
    set l1 [dict get $design l_pair]
    set w1 [expr {$gm1 / ([size_test::lookup sg13_hv_pmos gm_w 27 $l1 0.9 7] * 1e-6)}]
    list [size_test::near [dict get $design gm1] $gm1 1e-9] [size_test::near [dict get $design id1] [expr {$gm1 / 7}] 1e-9] \
         [size_test::near [dict get $design w1] $w1 1e-6]
} -output {*} -match glob -result {1 1 1}

test size-step-pole-1 {step 3: the pole pair gives the phase margin aimed at (75 degrees) in the loop of the gain of -1, and gm5 = wp2 x (1 pF + 0.5 pF)} -body {
    set design [size_test::to_step pole_pair]
    list [size_test::near [kosta::model::phase_margin [dict get $design a0_aim] [dict get $design wp1] [dict get $design wp2] 0.5] 75.0 1e-6] \
         [size_test::near [dict get $design gm5] [expr {[dict get $design wp2] * 1.5e-12}] 1e-9]
} -output {*} -match glob -result {1 1}

test size-step-pole-2 {step 3 with a phase margin of 80 degrees aimed at: a higher second pole and more gm5} -body {
    set base [size_test::to_step pole_pair]
    set more [size_test::with_choice pm_aim 80 { size_test::to_step pole_pair }]
    expr {[dict get $more gm5] > [dict get $base gm5]}
} -output {*} -match glob -result 1

# ---------------------------------------------------------------- worst values

test size-worst-1 {the refinement's worst figure per row on unequal inputs, both orders: least DC gain, greatest supply current, with the corner} -body {
    set rows [dict get [size_test::design] rows]
    set a {dc_gain 6000 ugf 150e6 phase_margin 70 settling_0p1 20e-9 supply_current 600e-6 cmrr_dc 70}
    set b {dc_gain 5500 ugf 140e6 phase_margin 68 settling_0p1 25e-9 supply_current 650e-6 cmrr_dc 72}
    set one [kosta::size::worst_figures $rows [dict create tt $a ss_125 $b]]
    set two [kosta::size::worst_figures $rows [dict create ss_125 $b tt $a]]
    set three [kosta::size::worst_figures $rows [dict create tt $b ss_125 $a]]
    list [dict get $one dc_gain] [dict get $two dc_gain] [dict get $one supply_current] [dict get $two settling_0p1] \
         [dict get $three dc_gain] [dict get $three cmrr_dc]
} -result {{5500.0 ss_125} {5500.0 ss_125} {650.0 ss_125} {25.0 ss_125} {5500.0 tt} {70.0 ss_125}}

test size-worst-2 {the worst settling drift is the greatest over both edges and corners, both orders} -body {
    set a {settle_drift_rise 0.02 settle_drift_fall 0.05}
    set b {settle_drift_rise 0.03 settle_drift_fall 0.01}
    list [kosta::size::worst_drift [dict create tt $a ff_125 $b]] [kosta::size::worst_drift [dict create ff_125 $b tt $a]] \
         [kosta::size::worst_drift [dict create tt $b ff_125 $a]]
} -result {{0.05 tt} {0.05 tt} {0.05 ff_125}}

test size-worst-3 {a figure missing at a corner is an error, not a pass} -body {
    set rows [dict get [size_test::design] rows]
    kosta::size::worst_figures $rows [dict create tt {dc_gain 6000}]
} -returnCodes error -match glob -result {*figure phase_margin missing at tt*}

# ---------------------------------------------------------------- a round's verdict

namespace eval size_test {
    # Figures (SI) that meet every aim at every corner.
    variable passing {dc_gain 6000 ugf 150e6 phase_margin 70 settling_0p1 25e-9 supply_current 600e-6
                      cmrr_dc 70 settle_drift_rise 0.02 settle_drift_fall 0.02}
    # figure, the value at its aim, a value just past it (sense of the aim row).
    variable edges {
        dc_gain           5250      5249.9     dc_gain
        ugf               125e6     124.99e6   ugf
        phase_margin      66        65.99      phase_margin
        settling_0p1      34e-9     34.01e-9   settling_0p1
        supply_current    727.5e-6  727.51e-6  supply_current
        cmrr_dc           66        65.99      cmrr_dc
        settle_drift_rise 0.04      0.0401     settle_drift
        settle_drift_fall 0.04      0.0401     settle_drift
    }
}

# The missed rows of one round in which one corner carries value for figure
# and the other two carry the passing figures.
proc size_test::missed_with {figure value corner} {
    variable passing
    set figures [dict create]
    foreach c {tt ss_125 ff_125} {
        set f $passing
        if {$c eq $corner} { dict set f $figure $value }
        dict set figures $c $f
    }
    lassign [kosta::size::judge_round [dict get [design] rows] $figures {}] worst missed
    return [lmap {row fig aim} $missed {set row}]
}

test size-round-pass-1 {a round whose figures meet every aim at every corner misses nothing} -body {
    size_test::missed_with dc_gain 6000 tt
} -output {*} -match glob -result {}

foreach {figure at past row} $size_test::edges {
    foreach corner {ff_125 tt} {
        test size-round-$figure-at-$corner "$figure exactly at its aim at $corner (the other corners passing): the aim is met" -body {
            size_test::missed_with $figure $at $corner
        } -output {*} -match glob -result {}
        test size-round-$figure-past-$corner "$figure just past its aim at $corner alone: $row is missed, nothing else" -body {
            size_test::missed_with $figure $past $corner
        } -output {*} -match glob -result $row
    }
}

# ---------------------------------------------------------------- aims

test size-aims-1 {every refinement aim is tighter than its row's limit (the limits are the specification's and never change)} -body {
    set loose {}
    foreach row [dict get [size_test::design] rows] {
        if {[dict get $row kind] ne "binding"} continue
        set aim [kosta::size::aim_row $row]
        set limit [dict get $row limit]
        set tight [dict get $aim limit]
        switch -- [dict get $row sense] {
            "at least" { if {!($tight > $limit)} { lappend loose [dict get $row row] } }
            "at most"  { if {!($tight < $limit)} { lappend loose [dict get $row row] } }
        }
    }
    set loose
} -result {}

# ---------------------------------------------------------------- unreachable

test size-unreachable-1 {a DC gain that needs a length beyond the tables is an error naming the row and the figure reached} -body {
    set design [size_test::design]
    dict set design a0_row 1e8
    kosta::size::step_lengths $design
} -output {*} -match glob -returnCodes error -result {dc_gain row: *gm_ro * the longest L 10 um gives *}

test size-unreachable-2 {a current budget below the reference branch is an error naming the row and both currents} -body {
    set design [size_test::design]
    dict set design budget 5e-6
    kosta::size::check_inputs $design
} -returnCodes error -result {supply_current row: the variant's current budget 5 uA does not hold the 10 uA reference branch}

test size-unreachable-3 {a current budget above the specification's supply-current row is an error} -body {
    set design [size_test::design]
    dict set design budget 800e-6
    kosta::size::check_inputs $design
} -returnCodes error -result {supply_current row: the variant's current budget 800 uA exceeds the row's 750 uA}

# kosta size on a copy whose inputs cannot be met: exit 1, the reason, and
# sizes/ exactly as it was.
proc size_test::run_on_copy {name edit_file from to} {
    set copy [kosta_test::copy_repo $name]
    set path [file join $copy $edit_file]
    set text [kosta::read_file $path]
    if {[string first $from $text] < 0} { error "$edit_file holds no '$from'" }
    kosta::write_file $path [string map [list $from $to] $text]
    set before {}
    foreach f [lsort [glob -directory [file join $copy sizes] *]] { lappend before [file tail $f] [kosta::read_file $f] }
    lassign [kosta_test::kosta $copy size sc_buffer_1p] code output
    set after {}
    foreach f [lsort [glob -directory [file join $copy sizes] *]] { lappend after [file tail $f] [kosta::read_file $f] }
    return [list $code $output [expr {$before eq $after}]]
}

test size-unreachable-4 {kosta size with a current budget of 5 uA: exit 1, the parameter's range named, sizes/ unchanged} -body {
    lassign [size_test::run_on_copy size-budget variants/sc_buffer_1p.tcl "current_budget 700e-6" "current_budget 5e-6"] code output same
    list $code [string match "*variants/sc_buffer_1p.tcl: parameter current_budget = 5e-6 A is outside the allowed range (allowed: [kosta::params::range_text current_budget])*" $output] $same
} -result {1 1 1}

test size-unreachable-5 {kosta size with a current budget of 400 uA: the sizing needs more, exit 1, sizes/ unchanged} -body {
    lassign [size_test::run_on_copy size-budget-low variants/sc_buffer_1p.tcl "current_budget 700e-6" "current_budget 400e-6"] code output same
    list $code [regexp {supply_current row: the sizing needs [0-9.]+ uA, over the variant's current budget 400 uA} $output] $same
} -result {1 1 1}

test size-unreachable-6 {kosta size with a DC gain row of 1e8 (a copy of the specification): exit 1, the row and the gain reached named, sizes/ unchanged} -body {
    lassign [size_test::run_on_copy size-gain spec/sc_buffer_1p.spec {"at least" 5000 } {"at least" 100000000 }] code output same
    list $code [string match "*dc_gain row: * the longest L 10 um gives *" $output] $same
} -result {1 1 1}

test size-unreachable-7 {the refinement stopped by its count with an aim missed: exit 1, each missed row with its figure, sizes/ unchanged} -body {
    lassign [size_test::run_on_copy size-rounds spec/sizing.tcl {iterations      8 } {iterations      1 }] code output same
    list $code [regexp {refinement: 1 rounds run and aims still missed: phase_margin reached [0-9.]+ against the aim 66} $output] $same
} -result {1 1 1}

# ---------------------------------------------------------------- load resistor, L, budget, reference variants

test size-formula-loaded-1 {second stage with a load resistor: 1/(1/gmro5 + (gmid8/gmid5)(id8/id5)/gmro8 + 1/(gm5 RL)), written out; a huge RL gives the unloaded gain, a smaller RL less} -body {
    set expected [expr {1.0 / (1.0 / 50 + (4.0 / 5) * (620e-6 / 500e-6) / 80 + 1.0 / (2.5e-3 * 5e3))}]
    list [size_test::near [kosta::size::loaded_stage_gain 50 5 80 4 500e-6 620e-6 2.5e-3 5e3] $expected 1e-12] \
         [size_test::near [kosta::size::loaded_stage_gain 50 5 80 4 500e-6 500e-6 2.5e-3 1e30] [kosta::size::stage_gain 50 5 80 4] 1e-9] \
         [expr {[kosta::size::loaded_stage_gain 50 5 80 4 500e-6 620e-6 2.5e-3 2e3] < $expected}]
} -result {1 1 1}

test size-load-current-1 {the load resistor's DC current at the rest level of out: 0.6 V / 5 kOhm = 120 uA; none draws nothing} -body {
    list [size_test::near [kosta::size::load_current 5e3 0.6] 120e-6] [kosta::size::load_current none 0.6]
} -result {1 0.0}

test size-reference-inputs-1 {line_drive_5p (no table of its own) is sized against spec/sc_buffer_1p.spec as a reference; sc_buffer_1p against its own} -body {
    set ref [kosta::size::inputs line_drive_5p]
    set own [kosta::size::inputs sc_buffer_1p]
    list [dict get $ref mode] [file tail [dict get $ref table_path]] [size_test::near [dict get $ref i_load] 120e-6] \
         [dict get $own mode] [file tail [dict get $own table_path]] [dict get $own i_load]
} -result {reference sc_buffer_1p.spec 1 own sc_buffer_1p.spec 0.0}

# Steps 1 to 4 of line_drive_5p, with the reference variant's budget step.
proc size_test::reference_to_second {} {
    set design [kosta::size::step_lengths [kosta::size::inputs line_drive_5p]]
    set design [kosta::size::step_first_stage $design]
    set design [kosta::size::step_pole_pair $design]
    set design [kosta::size::step_budget $design]
    return [kosta::size::step_second_length $design]
}

test size-second-load-1 {with 5 kOhm to vss, M8 carries ID5 + 120 uA: W8 from that current (this file's lookup), and the supply counts it} -body {
    set design [size_test::reference_to_second]
    set id8 [expr {[dict get $design id5] + 120e-6}]
    set w8 [expr {$id8 / ([size_test::lookup sg13_hv_pmos id_w 27 [dict get $design l_source] 2.7 4] * 1e-6)}]
    list [size_test::near [dict get $design id8] $id8 1e-9] [size_test::near [dict get $design w8] $w8 1e-6] \
         [size_test::near [dict get $design supply] [expr {10e-6 + [dict get $design i7] + $id8}] 1e-9]
} -output {*} -match glob -result {1 1 1}

test size-budget-1 {a reference variant whose crossover asks more than its budget: the crossover is scaled down until the currents fit, filling the budget within 2 %} -body {
    set design [kosta::size::step_lengths [kosta::size::inputs line_drive_5p]]
    set design [kosta::size::step_first_stage $design]
    set design [kosta::size::step_pole_pair $design]
    set asked [kosta::size::supply_at $design [dict get $design wu]]
    set scaled [kosta::size::step_budget $design]
    set supply [kosta::size::supply_at $scaled [dict get $scaled wu]]
    list [expr {$asked > 700e-6}] [expr {$supply <= 700e-6}] [expr {$supply >= 0.98 * 700e-6}] \
         [expr {[dict get $scaled wu] < [dict get $design wu]}] [expr {[dict get $scaled gm5] < [dict get $design gm5]}]
} -output {*} -match glob -result {1 1 1 1 1}

test size-budget-2 {a variant with a table of its own is never scaled by step_budget (its unity-gain frequency row sets the crossover; check_budget fails it instead)} -body {
    set design [size_test::to_step pole_pair]
    dict set design budget 100e-6
    set after [kosta::size::step_budget $design]
    list [expr {[dict get $after wu] == [dict get $design wu]}] [expr {[dict get $after gm5] == [dict get $design gm5]}]
} -output {*} -match glob -result {1 1}

test size-budget-3 {the budget step leaves a reference design alone when the currents fit} -body {
    set design [kosta::size::step_lengths [kosta::size::inputs line_drive_5p]]
    set design [kosta::size::step_first_stage $design]
    set design [kosta::size::step_pole_pair $design]
    dict set design budget 1.5e-3
    set design [dict replace $design wu [expr {[dict get $design wu] / 10.0}]]
    set after [kosta::size::step_budget $design]
    expr {[dict get $after wu] == [dict get $design wu]}
} -output {*} -match glob -result 1

test size-lmin-1 {the L parameter: with l_min 1.2 um every length of steps 1 and 4 is at least 1.2 um, with l_min at its default none is raised} -body {
    set design [size_test::design]
    dict set design l_min 1.2
    set design [kosta::size::step_lengths $design]
    set design [kosta::size::step_first_stage $design]
    set design [kosta::size::step_pole_pair $design]
    set design [kosta::size::step_second_length $design]
    set short {}
    foreach key {l_pair l_mirror l_source l_second} { if {[dict get $design $key] < 1.2} { lappend short $key } }
    set base [size_test::to_step second_length]
    list $short [dict get $design l_pair] [dict get $base l_pair]
} -output {*} -match glob -result {{} 1.2 0.6}

test size-lmin-2 {l_min above every length whose M5 keeps its gate capacitance under 0.8 x Cc: an error naming the phase-margin row for a variant with its own table, the shortest allowed length for a reference variant} -body {
    set design [size_test::design]
    dict set design l_min 2
    set design [kosta::size::step_lengths $design]
    set design [kosta::size::step_first_stage $design]
    set design [kosta::size::step_pole_pair $design]
    set own [catch {kosta::size::step_second_length $design} message]
    dict set design mode reference
    set ref [kosta::size::step_second_length $design]
    list $own [string match "phase_margin row: M5 *" $message] [dict get $ref l_second]
} -output {*} -match glob -result {1 1 2}

test size-allowed-lengths-1 {the lengths at or above l_min, from the table's grid; none at all is an error} -body {
    list [kosta::size::allowed_lengths pair 1.1] [kosta::size::next_length pair 1.2 0.45] [kosta::size::next_length pair 10 0.45] \
         [catch {kosta::size::allowed_lengths pair 11}]
} -result {{1.2 1.5 2 3 5 10} 1.5 {} 1}

# A reference design with the pair's (or the mirror's) gate capacitance set
# just past or just inside the guard by its width.
test size-guard-pair-1 {a reference variant's pair is lengthened only while its gate capacitance stays at most 0.2 x Cnet: just inside passes, just past is refused with the figure} -body {
    set design [size_test::reference_to_second]
    set cgg_w [kosta::tables::value sg13_hv_pmos cgg_w_ff_um 27 [dict get $design l_pair] 0.9 7]
    set most [expr {[kosta::size::choice pair_cgg_fraction] * 1e-12 * 1e15}]
    set inside [kosta::size::length_guard pair [dict replace $design w1 [expr {$most * 0.999 / $cgg_w}]]]
    set past [kosta::size::length_guard pair [dict replace $design w1 [expr {$most * 1.001 / $cgg_w}]]]
    list $inside [string match "gate capacitance * fF over 0.2 x Cnet = 200 fF" $past]
} -output {*} -match glob -result {{} 1}

test size-guard-mirror-1 {a reference variant's mirror is lengthened only while its pole stays at least 2 x gm1/Cc: just inside passes, just past is refused} -body {
    set design [size_test::reference_to_second]
    set cgg_w [kosta::tables::value sg13_hv_nmos cgg_w_ff_um 27 [dict get $design l_mirror] 1.0 4]
    set gm3 [expr {[dict get $design id1] * 4}]
    set least [expr {2.0 * [dict get $design gm1] / [dict get $design cc]}]
    # pole = gm3 / (2 w3 cgg_w): the width that puts it at the least pole.
    set w3 [expr {$gm3 / (2.0 * $least * $cgg_w * 1e-15)}]
    list [kosta::size::length_guard mirror [dict replace $design w3 [expr {$w3 * 0.999}]]] \
         [string match "mirror pole * MHz under 2 x the crossover*" [kosta::size::length_guard mirror [dict replace $design w3 [expr {$w3 * 1.001}]]]]
} -output {*} -match glob -result {{} 1}

test size-rz-guard-1 {a reference variant's Rz grows only while the zero of Rz and Cc stays at or above the loop crossover; a variant with its own table is not held to it} -body {
    set design [size_test::reference_to_second]
    set design [kosta::size::step_gain $design]
    set design [kosta::size::step_passives $design]
    set loop [expr {[dict get $design gm1] / [dict get $design cc] * 0.5}]
    set rz_most [expr {1.0 / ([dict get $design cc] * $loop) + 1.0 / [dict get $design gm5]}]
    lassign [kosta::size::apply_rule [dict replace $design rz [expr {$rz_most / 1.25 * 0.999}]] phase_margin 60 66] inside
    lassign [kosta::size::apply_rule [dict replace $design rz [expr {$rz_most / 1.25 * 1.001}]] phase_margin 60 66] past why
    lassign [kosta::size::apply_rule [dict replace $design rz [expr {$rz_most / 1.25 * 1.001}] mode own] phase_margin 60 66] own
    list [expr {$inside ne ""}] $past [string match "phase_margin row: Rz x 1.25 = * ohm would put the zero*" $why] [expr {$own ne ""}]
} -output {*} -match glob -result {1 {} 1 1}

test size-change-1 {a reference variant's change is kept when it moved its row toward the aim and cost no earlier row; undone when it did not move it, or when it made an earlier row miss by more than 1 % of its aim; a later row missed, or an earlier one within 1 %, does not undo it} -body {
    set rows [dict get [size_test::design] rows]
    set before_missed {ugf 60 125}
    list \
        [kosta::size::judge_change $rows ugf -65 $before_missed {ugf 70 125}] \
        [kosta::size::judge_change $rows ugf -65 $before_missed {ugf 60 125}] \
        [kosta::size::judge_change $rows ugf -65 $before_missed {phase_margin 64 66 ugf 70 125}] \
        [kosta::size::judge_change $rows ugf -65 $before_missed {phase_margin 65.35 66 ugf 70 125}] \
        [kosta::size::judge_change $rows ugf -65 $before_missed {phase_margin 65.33 66 ugf 70 125}] \
        [kosta::size::judge_change $rows ugf -65 $before_missed {phase_margin {} 66 ugf 70 125}] \
        [kosta::size::judge_change $rows ugf -65 $before_missed {ugf 70 125 settling_0p1 40 34}] \
        [kosta::size::judge_change $rows ugf -65 $before_missed {}]
} -result {{} {did not move it toward its aim (margin -65 -> -65)} {made phase_margin miss its aim (64 against 66)} {} {made phase_margin miss its aim (65.33 against 66)} {made phase_margin miss its aim (- against 66)} {} {}}

test size-judge-budget-1 {a reference round: the supply aim is the variant's budget (at it met, just past missed); a figure missing at a corner is an aim missed, not an error} -body {
    set rows [dict get [size_test::design] rows]
    set f $size_test::passing
    set at [dict create tt [dict replace $f supply_current 700e-6] ss_125 $f ff_125 $f]
    set past [dict create tt [dict replace $f supply_current 700.01e-6] ss_125 $f ff_125 $f]
    set gone [dict create tt [dict remove $f phase_margin] ss_125 $f ff_125 $f]
    lassign [kosta::size::judge_round $rows $at {} 700e-6] - m1
    lassign [kosta::size::judge_round $rows $past {} 700e-6] - m2
    lassign [kosta::size::judge_round $rows $gone {} 700e-6] - m3
    list [lmap {r f a} $m1 {set r}] [lmap {r f a} $m2 {set r}] $m3
} -output {*} -match glob -result {{} supply_current {phase_margin {} 66.0}}

test size-worst-keep-1 {worst_figures and worst_drift in keep mode: a figure missing at a corner gives "" with that corner, in both orders} -body {
    set rows [dict get [size_test::design] rows]
    set a $size_test::passing
    set b [dict remove $size_test::passing dc_gain settle_drift_fall]
    list [dict get [kosta::size::worst_figures $rows [dict create tt $a ss_125 $b] keep] dc_gain] \
         [dict get [kosta::size::worst_figures $rows [dict create ss_125 $b tt $a] keep] dc_gain] \
         [kosta::size::worst_drift [dict create tt $a ss_125 $b] keep]
} -result {{{} ss_125} {{} ss_125} {{} ss_125}}

# The reference refinement on canned figures: kosta::size::simulate is
# replaced in this interpreter by a proc that returns the figures listed
# for each round, so that the rules' bookkeeping is tested without ngspice.
proc size_test::canned_refine {rounds design} {
    set ::size_test::canned $rounds
    rename ::kosta::size::simulate ::size_test::real_simulate
    proc ::kosta::size::simulate {variant_name design round} {
        set figures [lindex $::size_test::canned [expr {$round - 1}]]
        if {$figures eq ""} { error "no canned figures for round $round" }
        return $figures
    }
    set code [catch {kosta::size::refine_reference line_drive_5p $design} result options]
    rename ::kosta::size::simulate {}
    rename ::size_test::real_simulate ::kosta::size::simulate
    return -options $options $result
}

proc size_test::three {figures} {
    return [dict create tt $figures ss_125 $figures ff_125 $figures]
}

test size-refine-reference-1 {a reference refinement: a change that did not move its row is undone and the row given up; the flow then stops with every other aim met} -body {
    set design [kosta::size::initial sc_buffer_1p]
    dict set design mode reference
    set rz [dict get $design rz]
    set low [size_test::three [dict replace $size_test::passing phase_margin 62]]
    set result [size_test::canned_refine [list $low $low] $design]
    list [expr {[dict get $result rz] == $rz}] [dict keys [dict get $result given_up]] [lmap {r f a} [dict get $result missed] {set r}]
} -output {*} -match glob -result {1 phase_margin phase_margin}

test size-refine-reference-2 {a reference refinement: a change for the unity-gain frequency that costs the phase margin its aim is undone; the flow keeps the earlier design} -body {
    set design [kosta::size::initial sc_buffer_1p]
    dict set design mode reference
    set gm1 [dict get $design gm1]
    set slow [size_test::three [dict replace $size_test::passing ugf 110e6]]
    set faster_unstable [size_test::three [dict replace $size_test::passing ugf 120e6 phase_margin 64]]
    set result [size_test::canned_refine [list $slow $faster_unstable] $design]
    list [expr {[dict get $result gm1] == $gm1}] [dict keys [dict get $result given_up]]
} -output {*} -match glob -result {1 ugf}

test size-refine-reference-4 {a reference refinement: after the bypass change for the settling drift is undone, the settling row, whose rule would make the same change, is given up without simulating it again} -body {
    set design [kosta::size::initial sc_buffer_1p]
    dict set design mode reference
    set slow [size_test::three [dict replace $size_test::passing settling_0p1 36e-9 settle_drift_rise 0.05]]
    set result [size_test::canned_refine [list $slow $slow] $design]
    list [lsort [dict keys [dict get $result given_up]]] [string match "*would make a change already undone" [dict get $result given_up settling_0p1]] \
         [expr {[dict get $result bypass_ratio] == [dict get $design bypass_ratio]}]
} -output {*} -match glob -result {{settle_drift settling_0p1} 1 1}

test size-refine-reference-3 {a reference refinement in which every aim is met in the first round changes nothing} -body {
    set design [kosta::size::initial sc_buffer_1p]
    dict set design mode reference
    set result [size_test::canned_refine [list [size_test::three $size_test::passing]] $design]
    list [dict get $result missed] [dict get $result given_up] [expr {[dict get $result rz] == [dict get $design rz]}]
} -output {*} -match glob -result {{} {} 1}

test size-pins-1 {a pinned device keeps the variant file's size in the sizes written, marked as a pin; the others are the flow's} -body {
    set design [kosta::size::initial sc_buffer_1p]
    set free [kosta::size::devices $design]
    dict set design pins {M9 {w 300 l 10 nf 10}}
    set pinned [kosta::size::devices $design]
    set text [kosta::size::sizes_text sc_buffer_1p $pinned {} [dict get $design pins]]
    list [dict get $pinned M9] [expr {[dict get $pinned M5] eq [dict get $free M5]}] \
         [regexp -line {^    M9 \{w 300 l 10 nf 10\} ;# pinned$} $text] [regexp {# Pinned in variants/sc_buffer_1p.tcl.*: M9\.} $text]
} -output {*} -match glob -result {{w 300 l 10 nf 10} 1 1 1}

# ---------------------------------------------------------------- the bias mirror in unit devices

# A design with only what kosta::size::bias_mirror reads: the flow's widths
# of M6, M7, M8 (um), the sources' length and the pins.
proc size_test::mirror_design {w6 r7 r8 {pins {}}} {
    return [dict create variant sc_buffer_1p pins $pins l_source 1.5 \
        w6 $w6 w7 [expr {$w6 * $r7}] w8 [expr {$w6 * $r8}]]
}

test size-units-1 {a mirror ratio as a whole count of units: the nearest whole number, halves up, at least 1} -body {
    lmap ratio {47.49 47.51 0.3 9.82 47.25 0.5 1.5 2.5 1 0.0} { kosta::size::unit_count $ratio }
} -result {47 48 1 10 47 1 2 3 1 1}

test size-units-2 {M7 and M8 as whole counts of M6's finger, just under and just over a half; a tiny M7 is one unit; every finger the unit's width and length} -body {
    set mirror [kosta::size::bias_mirror [size_test::mirror_design 4.393 47.49 47.51]]
    set tiny [kosta::size::bias_mirror [size_test::mirror_design 4.393 0.3 9.82]]
    list [dict get $mirror unit] [dict get $mirror nf6] \
         [dict get $mirror M6 size] [dict get $mirror M7 size] [dict get $mirror M8 size] \
         [dict get $tiny M7 size] [dict get $tiny M8 size] \
         [size_test::near [dict get $mirror M7 ratio] 47.49 1e-12] [size_test::near [dict get $mirror M8 ratio] 47.51 1e-12]
} -result {{w 4.4 l 1.5} 1 {w 4.4 l 1.5 nf 1} {w 206.8 l 1.5 nf 47} {w 211.2 l 1.5 nf 48} {w 4.4 l 1.5 nf 1} {w 44.0 l 1.5 nf 10} 1 1}

test size-units-3 {an M6 of two fingers (W6 30 um over the 20 um finger): the unit is its 15 um finger and the counts are in its fingers (W7/W6 2.3 is 4.6 fingers: 5 units, M7/M6 = 2.5)} -body {
    set mirror [kosta::size::bias_mirror [size_test::mirror_design 30 2.3 10.26]]
    list [dict get $mirror unit] [dict get $mirror M6 size] [dict get $mirror M7 size] [dict get $mirror M8 size]
} -result {{w 15.0 l 1.5} {w 30.0 l 1.5 nf 2} {w 75.0 l 1.5 nf 5} {w 315.0 l 1.5 nf 21}}

test size-units-text-1 {the printed step: the unit device, each count with its unrounded ratio, the ratios to M6; with a two-finger M6 the ratios are counts over 2} -body {
    list [kosta::size::bias_mirror_text [kosta::size::bias_mirror [size_test::mirror_design 4.393 9.82 47.25]]] \
         [kosta::size::bias_mirror_text [kosta::size::bias_mirror [size_test::mirror_design 30 2.3 10.26]]]
} -result {{bias mirror from one unit device (M6's finger, w 4.4 um l 1.5 um; M6 = 1 unit, W6 4.393 um before the grid): M7 = 10 units (W7/W6 = 9.82), M8 = 47 units (W8/W6 = 47.25); ratios M7/M6 = 10, M8/M6 = 47} {bias mirror from one unit device (M6's finger, w 15 um l 1.5 um; M6 = 2 units, W6 30 um before the grid): M7 = 5 units (W7/W6 x 2 = 4.60), M8 = 21 units (W8/W6 x 2 = 20.52); ratios M7/M6 = 2.5, M8/M6 = 10.5}}

test size-units-text-2 {step 8 prints the bias mirror line and it goes into the sizing report (kosta::size::log); the initial sizes of sc_buffer_1p print it once, after step 7} -body {
    set kosta::size::log {}
    set out [kosta_test::capture_stdout { kosta::size::step_bias_mirror [size_test::mirror_design 4.393 9.82 47.25] }]
    set line "step 8, bias mirror from one unit device (M6's finger, w 4.4 um l 1.5 um; M6 = 1 unit, W6 4.393 um before the grid): M7 = 10 units (W7/W6 = 9.82), M8 = 47 units (W8/W6 = 47.25); ratios M7/M6 = 10, M8/M6 = 47"
    set first [expr {$out eq "$line\n" && $kosta::size::log eq "$line\n"}]
    set kosta::size::log {}
    set out [kosta_test::capture_stdout { set design [kosta::size::initial sc_buffer_1p] }]
    set lines [split [string trimright $out \n] \n]
    set at [lsearch -all -glob $lines "step 8, bias mirror from one unit device (M6's finger, w * um l * um*): M7 = * units (W7/W6 = *), M8 = * units (W8/W6 = *); ratios M7/M6 = *, M8/M6 = *"]
    set before [lindex $lines [expr {[lindex $at 0] - 1}]]
    list $first [llength $at] [string match "step 7, bias bypass M9:*" $before] [expr {[lindex $at 0] == [llength $lines] - 1}]
} -result {1 1 1 1}

# What is wrong with a bias mirror of sizes (a list of texts, empty when
# none): M7 and M8 must be whole multiples of M6 (w/w6 a whole number), with
# M6's finger width and its l.
proc size_test::mirror_check {sizes} {
    set wrong {}
    set m6 [dict get $sizes M6]
    set finger6 [expr {[dict get $m6 w] / double([dict get $m6 nf])}]
    foreach name {M7 M8} {
        set size [dict get $sizes $name]
        set ratio [expr {[dict get $size w] / double([dict get $m6 w])}]
        if {abs($ratio - round($ratio)) > 1e-9} { lappend wrong "$name/M6 = $ratio is not a whole number" }
        set finger [expr {[dict get $size w] / double([dict get $size nf])}]
        if {abs($finger - $finger6) > 1e-9} { lappend wrong "$name's finger $finger um is not M6's $finger6 um" }
        if {[dict get $size l] != [dict get $m6 l]} { lappend wrong "$name's l [dict get $size l] is not M6's [dict get $m6 l]" }
    }
    return $wrong
}

# The pair and the mirror M3/M4: an even finger count (ABBA rows), equal devices.
proc size_test::even_check {sizes} {
    set wrong {}
    foreach name {M1 M2 M3 M4} {
        set nf [dict get $sizes $name nf]
        if {$nf % 2} { lappend wrong "$name has $nf fingers" }
    }
    if {[dict get $sizes M1] ne [dict get $sizes M2]} { lappend wrong "M1 and M2 differ" }
    if {[dict get $sizes M3] ne [dict get $sizes M4]} { lappend wrong "M3 and M4 differ" }
    return $wrong
}

test size-units-devices-1 {the sizes the flow writes: M6 to M8 from the bias mirror (equal fingers and l, M7 and M8 whole multiples of M6), M1 to M4 with an even finger count even where W/20 um is odd} -body {
    set design [kosta::size::initial sc_buffer_1p]
    set mirror [kosta::size::bias_mirror $design]
    set sizes [kosta::size::devices $design]
    set same [expr {[dict get $sizes M6] eq [dict get $mirror M6 size] && [dict get $sizes M7] eq [dict get $mirror M7 size] \
        && [dict get $sizes M8] eq [dict get $mirror M8 size]}]
    # W1 45 um and W3 41 um: three 20 um fingers each, made four.
    dict set design w1 45.0
    dict set design w3 41.0
    set odd [kosta::size::devices $design]
    list $same [size_test::mirror_check $sizes] [size_test::even_check $sizes] \
         [dict get $odd M1 nf] [dict get $odd M3 nf] [size_test::even_check $odd]
} -output {*} -match glob -result {1 {} {} 4 4 {}}

test size-units-shipped-1 {every shipped variant's sizes (sizes/*.tcl): M7/M6 and M8/M6 whole numbers with M6's finger width and l; M1 to M4 with an even finger count} -body {
    set result {}
    foreach variant [kosta_test::designs] {
        set sizes [kosta::load_sizes $variant]
        lappend result $variant [size_test::mirror_check $sizes] [size_test::even_check $sizes]
    }
    set result
} -result [concat {*}[lmap variant [kosta_test::designs] { list $variant {} {} }]]

test size-units-pins-1 {a pinned M6 sets the unit (its finger and l; M7 counted in its fingers); a pinned M8 of whole units is kept; a pinned M8 of other fingers is an error naming the device, its ratio and the sizes it could be pinned at} -body {
    set m6 [kosta::size::bias_mirror [size_test::mirror_design 4.393 9.82 47.2 {M6 {w 8.8 l 2 nf 2}}]]
    set kept [kosta::size::bias_mirror [size_test::mirror_design 4.393 9.82 47.25 {M8 {w 211.2 l 1.5 nf 48}}]]
    set code [catch {kosta::size::bias_mirror [size_test::mirror_design 4.393 9.82 47.25 {M8 {w 207.9 l 1.5 nf 11}}]} message]
    set code2 [catch {kosta::size::bias_mirror [size_test::mirror_design 4.393 9.82 47.25 {M7 {w 44 l 1.5 nf 2}}]} message2]
    list [dict get $m6 unit] [dict get $m6 M7 size] [dict get $m6 M8 size] \
         [dict get $kept M8 size] [dict get $kept M8 pinned] [dict get $kept M7 size] \
         $code $message $code2 $message2 \
         [kosta::size::bias_mirror_text $kept]
} -result {{w 4.4 l 2} {w 88.0 l 2 nf 20} {w 413.6 l 2 nf 94} {w 211.2 l 1.5 nf 48} 1 {w 44.0 l 1.5 nf 10} 1 {bias mirror: M8 pinned in variants/sc_buffer_1p.tcl as {w 207.9 l 1.5 nf 11} is not built from the mirror's unit device (M6's finger, w 4.4 um l 1.5 um): its fingers are w 18.9 um l 1.5 um (W8/unit = 47.25); pin M8 as a whole count of units, e.g. {w 206.8 l 1.5 nf 47} or {w 211.2 l 1.5 nf 48}} 1 {bias mirror: M7 pinned in variants/sc_buffer_1p.tcl as {w 44 l 1.5 nf 2} is not built from the mirror's unit device (M6's finger, w 4.4 um l 1.5 um): its fingers are w 22 um l 1.5 um (W7/unit = 10); pin M7 as a whole count of units, e.g. {w 44 l 1.5 nf 10}} {bias mirror from one unit device (M6's finger, w 4.4 um l 1.5 um; M6 = 1 unit, W6 4.393 um before the grid): M7 = 10 units (W7/W6 = 9.82), M8 = 48 units (pinned); ratios M7/M6 = 10, M8/M6 = 48}}

test size-units-pins-2 {kosta size with M8 pinned off the unit (the old 207.9 um in 11 fingers): exit 1 before any simulation, the device and its ratio named, sizes/ unchanged} -body {
    lassign [size_test::run_on_copy size-pin-m8 variants/sc_buffer_1p.tcl "current_budget 700e-6" "current_budget 700e-6\n    pins           {M8 {w 207.9 l 1.5 nf 11}}"] code output same
    list $code [string match "*bias mirror: M8 pinned in variants/sc_buffer_1p.tcl as {w 207.9 l 1.5 nf 11} is not built from the mirror's unit device*(W8/unit = 47.25)*" $output] \
         [string match "*refinement round*" $output] $same
} -result {1 1 0 1}

# kosta::size::simulate with the benches replaced by a stub: the netlist it
# writes for the refinement round holds the sizes of kosta::size::devices
# (M7, M8 in whole units), not the flow's widths fingered on their own.
test size-units-simulate-1 {the refinement simulates the quantized sizes: the round's netlist has M6 to M8 as the bias mirror gives them} -body {
    set design [kosta::size::initial sc_buffer_1p]
    set sizes [kosta::size::devices $design]
    set dir [kosta_test::scratch size-units-simulate]
    rename ::kosta::sim::run_views ::size_test::real_run_views
    proc ::kosta::sim::run_views {args} { return {} }
    try {
        kosta_test::with_build $dir { kosta::size::simulate sc_buffer_1p $design 1 }
    } finally {
        rename ::kosta::sim::run_views {}
        rename ::size_test::real_run_views ::kosta::sim::run_views
    }
    set netlist [kosta::read_file [file join $dir sc_buffer_1p size round1 sc_buffer_1p.spice]]
    set result {}
    foreach {name model terminals} [kosta::topology::devices] {
        if {$name ni {M6 M7 M8}} continue
        set line [kosta::netlist::device_line $name $model $terminals [dict get $sizes $name]]
        lappend result [expr {[string first $line\n $netlist] >= 0}]
    }
    # The flow's W8 fingered on its own would not be a whole count of M6's finger.
    lassign [kosta::size::fingers [dict get $design w8] 20 0.1 0] w8_alone nf8_alone
    lappend result [expr {$w8_alone != [dict get $sizes M8 w]}] [dict get $sizes M8 nf]
} -output {*} -match glob -result {1 1 1 1 47}

cleanupTests
