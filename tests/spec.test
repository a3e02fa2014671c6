# Specification gate: limits at and just past, one item failing while the rest
# pass (each view, each side), garbled or missing inputs, worst-value order;
# the printed extremes (datasheet MIN and MAX, the offset line, the CMRR range
# with both ends of the mismatch runs) and the printed stretch verdicts, read
# from the text in both orders; the met-row record refusing stretch rows.
source [file join [file dirname [file normalize [info script]]] common.tcl]

set table [kosta::spec::read_table [kosta::spec::table_path sc_buffer_1p]]

namespace eval spec_test {}
proc row_named {name} { kosta::spec::row_of $::table $name }

# A value just past a row's limit on its failing side, and the limit itself.
proc just_past {row} {
    set limit [dict get $row limit]
    switch -- [dict get $row sense] {
        "at least" - "above" { return [expr {$limit * (1 - 1e-6)}] }
        default { return [expr {$limit * (1 + 1e-6)}] }
    }
}
proc just_inside {row} {
    set limit [dict get $row limit]
    switch -- [dict get $row sense] {
        "at least" - "above" { return [expr {$limit * (1 + 1e-6)}] }
        default { return [expr {$limit * (1 - 1e-6)}] }
    }
}

foreach row $table {
    set name [dict get $row row]
    test spec-at-limit-$name "$name: a figure exactly at the limit passes for at least / at most / within, fails for above / under" -body {
        kosta::spec::meets $row [dict get $row limit]
    } -result [expr {[dict get $row sense] in {above under} ? 0 : 1}]
    test spec-just-past-$name "$name: a figure just past the limit fails" -body {
        kosta::spec::meets $row [just_past $row]
    } -result 0
    test spec-just-inside-$name "$name: a figure just inside the limit passes" -body {
        kosta::spec::meets $row [just_inside $row]
    } -result 1
}

test spec-margin-sign-1 {margin is positive when met and negative when missed, on both sides} -body {
    list [expr {[kosta::spec::margin [row_named dc_gain] 6000] > 0}] \
         [expr {[kosta::spec::margin [row_named dc_gain] 4000] < 0}] \
         [expr {[kosta::spec::margin [row_named supply_current] 700] > 0}] \
         [expr {[kosta::spec::margin [row_named supply_current] 800] < 0}]
} -result {1 1 1 1}

test spec-worst-least-1 {the worst of an at-least row is the least value, in either order} -body {
    set row [row_named dc_gain]
    list [kosta::spec::worst $row {6000 4000}] [kosta::spec::worst $row {4000 6000}]
} -result {4000 4000}

test spec-worst-greatest-1 {the worst of an at-most row is the greatest value, in either order} -body {
    set row [row_named supply_current]
    list [kosta::spec::worst $row {700 800}] [kosta::spec::worst $row {800 700}]
} -result {800 800}

test spec-unit-1 {bench figures in SI become the row's unit} -body {
    list [kosta::spec::in_row_unit [row_named ugf] 1.5e8] \
         [kosta::spec::in_row_unit [row_named supply_current] 7e-4] \
         [kosta::spec::in_row_unit [row_named settling_0p1] 2e-8]
} -result {150.0 700.0 20.0}

test spec-unit-exact-1 {a figure written exactly at a limit is judged at the limit after the unit conversion} -body {
    set fast [row_named settling_fast]
    set binding [row_named settling_0p1]
    list [kosta::spec::in_row_unit $fast 15e-9] [kosta::spec::meets $fast [kosta::spec::in_row_unit $fast 15e-9]] \
         [kosta::spec::meets $binding [kosta::spec::in_row_unit $binding 40e-9]] \
         [kosta::spec::meets $binding [kosta::spec::in_row_unit $binding 40.00001e-9]]
} -result {15.0 0 1 0}

# --- the gate on figures files in a scratch build folder -------------------

# Good figures (SI) for the six binding rows.
set good {supply_current 7.0e-4 dc_gain 1.0e4 ugf 1.3e8 phase_margin 70 settling_0p1 2.0e-8 cmrr_dc 77}
set measured_rows {dc_gain ugf supply_current phase_margin settling_0p1 cmrr_dc}

# The netlist a view is simulated from, written as a stand-in in the scratch
# build folder; the figures file names it with its CRC, as kosta::sim::run_view does.
proc write_figures {build view figures {netlist_text "* stand-in netlist\n"} {corner tt}} {
    set netlist [kosta_test::with_build $build { kosta::sim::view_netlist sc_buffer_1p $view }]
    file mkdir [file dirname $netlist]
    kosta::write_file $netlist $netlist_text
    set dir [file join $build sc_buffer_1p sim $view $corner]
    file mkdir $dir
    set text [kosta::sim::provenance_text $netlist [kosta::sim::view_benches $view]]
    dict for {name value} $figures { append text "$name $value\n" }
    kosta::write_file [file join $dir figures.tcl] $text
    kosta_test::write_layout_inputs $build sc_buffer_1p
}

proc write_met {build rows views {corners tt}} {
    set text ""
    foreach row $rows { foreach view $views { foreach corner $corners { append text "sc_buffer_1p $row $view $corner\n" } } }
    return [kosta::write_file [file join $build met_rows.txt] $text]
}

# Runs the gate with sch and pex figures; returns its result (0 pass, 1 fail).
proc gate_with {name sch pex {rows {}} {views {sch pex}}} {
    if {$rows eq ""} { set rows $::measured_rows }
    set build [kosta_test::scratch spec-$name]
    if {$sch ne "none"} { write_figures $build sch $sch }
    if {$pex ne "none"} { write_figures $build pex $pex }
    set met [write_met $build $rows $views]
    return [kosta_test::with_build $build { kosta::spec::gate sc_buffer_1p $met }]
}

test spec-gate-pass-1 {good figures in both views pass the gate} -body {
    gate_with pass $good $good
} -result 0 -output {*} -match glob

# One figure just past its limit in one view while every other figure passes:
# for each binding row (both sides of the limit: at least and at most) and each view.
set past_si {dc_gain 4999.99 ugf 99.999e6 supply_current 750.001e-6 phase_margin 59.999 settling_0p1 40.001e-9 cmrr_dc 59.999}
set at_si   {dc_gain 5000    ugf 100e6    supply_current 750e-6     phase_margin 60     settling_0p1 40e-9     cmrr_dc 60}
foreach row $measured_rows {
    foreach view {sch pex} {
        set bad [dict replace $good $row [dict get $past_si $row]]
        set sch [expr {$view eq "sch" ? $bad : $good}]
        set pex [expr {$view eq "pex" ? $bad : $good}]
        test spec-gate-one-past-$row-$view "$row just past its limit in $view only fails the gate, naming row and view" -body {
            gate_with past-$row-$view $sch $pex
        } -result 1 -output "*check: FAIL: $row at $view/tt: recorded as met, missed*" -match glob
        set at [dict replace $good $row [dict get $at_si $row]]
        set sch [expr {$view eq "sch" ? $at : $good}]
        set pex [expr {$view eq "pex" ? $at : $good}]
        test spec-gate-at-limit-$row-$view "$row exactly at its limit in $view passes the gate" -body {
            gate_with at-$row-$view $sch $pex
        } -result 0 -output {*} -match glob
    }
}

# --- every corner of the set -----------------------------------------------

# Good figures at every corner of the set in both views, recorded at every
# corner; then one row at one corner of one view is set to $value.
proc gate_corners {name row view corner value} {
    set build [kosta_test::scratch spec-corners-$name]
    foreach v {sch pex} {
        foreach c [kosta::spec::corner_set] {
            set figures $::good
            if {$v eq $view && $c eq $corner} { dict set figures $row $value }
            write_figures $build $v $figures "* stand-in netlist\n" $c
        }
    }
    set met [write_met $build $::measured_rows {sch pex} [kosta::spec::corner_set]]
    return [kosta_test::with_build $build { kosta::spec::gate sc_buffer_1p $met }]
}

# For each binding row (at-least and at-most rows: both sides of a limit),
# one corner just past in one view while every other corner and view
# passes; the corner differs per view so neither is the typical one.
foreach row $measured_rows {
    foreach {view corner} {sch ff_125 pex ss_m40} {
        test spec-corner-one-past-$row-$view "$row just past its limit at $view/$corner only fails the gate, naming row, view and corner" -body {
            gate_corners past-$row-$view $row $view $corner [dict get $past_si $row]
        } -result 1 -output "*check: FAIL: $row at $view/$corner: recorded as met, missed*" -match glob
        test spec-corner-at-limit-$row-$view "$row exactly at its limit at $view/$corner passes the gate" -body {
            gate_corners at-$row-$view $row $view $corner [dict get $at_si $row]
        } -result 0 -output {*} -match glob
    }
}

test spec-corner-not-run-1 {a row recorded at a corner that the run left out fails as not measured} -body {
    set build [kosta_test::scratch spec-corner-not-run]
    write_figures $build sch $good
    set met [write_met $build {dc_gain} {sch} {tt ss_125}]
    kosta_test::with_build $build { kosta::spec::gate sc_buffer_1p $met }
} -result 1 -output {*dc_gain at sch/ss_125: recorded as met, not measured in this run*} -match glob

# judge_all's worst and where it was found, on two corners with unequal
# figures in both orders: least for at-least rows, greatest for at-most rows.
proc worst_of_two {name first second} {
    set row [row_named $name]
    set figure [dict get $row figure]
    set scale [kosta::spec::scale_of [dict get $row unit]]
    set measured [dict create sch [dict create tt [dict create $figure [expr {$first * $scale}]] \
        ss_125 [dict create $figure [expr {$second * $scale}]]]]
    set judged [lindex [kosta::spec::judge_all [list $row] $measured] 0]
    list [dict get $judged worst] [dict get $judged worst_at]
}
foreach {name low high least_wins} {
    dc_gain       4000 6000 1
    settling_0p1  20   45   0
    psrr_dc       50   70   1
    noise_rms     350  420  0
    swing_high    0.25 0.35 0
} {
    set want [expr {$least_wins ? [list [expr {double($low)}]] : [list [expr {double($high)}]]}]
    test spec-worst-at-$name-1 "$name: the worst over corners and where it was found, low figure first" -body {
        worst_of_two $name $low $high
    } -result [list {*}$want [expr {$least_wins ? "sch/tt" : "sch/ss_125"}]]
    test spec-worst-at-$name-2 "$name: the worst over corners and where it was found, high figure first" -body {
        worst_of_two $name $high $low
    } -result [list {*}$want [expr {$least_wins ? "sch/ss_125" : "sch/tt"}]]
}

# The stretch senses: above (PSRR), under (noise, fast settling), within
# (swing): verdict and margin on each side of the limit.
foreach {name inside outside margin_inside margin_outside} {
    psrr_dc       70   50   10.0  -10.0
    psrr_50k      45   35   5.0   -5.0
    noise_rms     380  420  20.0  -20.0
    settling_fast 12   18   3.0   -3.0
    swing_low     0.25 0.35 0.05  -0.05
    swing_high    0.2  0.4  0.1   -0.1
} {
    test spec-stretch-$name-1 "$name ([dict get [row_named $name] sense]): verdict and margin inside and outside the limit" -body {
        set row [row_named $name]
        list [kosta::spec::meets $row $inside] [format %.6g [kosta::spec::margin $row $inside]] \
             [kosta::spec::meets $row $outside] [format %.6g [kosta::spec::margin $row $outside]]
    } -result [list 1 [format %.6g $margin_inside] 0 [format %.6g $margin_outside]]
}

# The datasheet range of a figure without a row: least and greatest over
# views and corners, with where each was found, in both orders.
foreach {order first second} {1 3.0 5.0 2 5.0 3.0} {
    test spec-figure-range-$order "a datasheet figure's least and greatest and where they were found (order $order)" -body {
        set item [dict create figure zout_1k unit Ohm text x]
        set measured [dict create sch [dict create tt {zout_1k 4.0}] pex [dict create tt [list zout_1k $first] ff_125 [list zout_1k $second]]]
        kosta::spec::figure_range $item $measured
    } -result [expr {$order == 1 ? {3.0 pex/tt 5.0 pex/ff_125} : {3.0 pex/ff_125 5.0 pex/tt}}]
}

# Stretch rows are judged over both views and every corner as binding rows
# are: a stretch figure whose worst lies in the extracted view only, at a
# corner other than tt, is the row's worst, with its place, in both orders of
# the two views' figures; read from judge_all and from the printed table.
proc spec_test::stretch_two_views {name sch_value pex_value} {
    set row [row_named $name]
    set figure [dict get $row figure]
    set scale [kosta::spec::scale_of [dict get $row unit]]
    set measured [dict create]
    foreach corner [kosta::spec::corner_set] {
        dict set measured sch $corner $figure [expr {$sch_value * $scale}]
        dict set measured pex $corner $figure [expr {$sch_value * $scale}]
    }
    dict set measured pex ss_125 $figure [expr {$pex_value * $scale}]
    set judged [kosta::spec::judge_all [list $row] $measured]
    set text [kosta_test::capture_stdout { kosta::spec::print_table sc_buffer_1p $judged }]
    set line [lsearch -inline -regexp [split $text \n] "^$name\\s"]
    if {![regexp {\s(\S+)\s+(\S+)\s+(\S+)\s+(met|MISSED)$} $line -> worst at margin verdict]} { error "unparsed table line '$line'" }
    set judged [lindex $judged 0]
    list [dict get $judged worst_at] [dict get $judged verdict] $at $verdict [expr {abs($worst - $pex_value) <= 1e-3 * abs($pex_value)}]
}
foreach {name better worse} {
    psrr_dc       70    50
    noise_rms     350   420
    settling_fast 12    18
    swing_low     0.25  0.35
    swing_high    0.25  0.35
} {
    test spec-stretch-pex-only-$name-1 "$name: the worst only in the extracted view at ss_125 (worse than the schematic) is the row's worst and verdict, printed" -body {
        spec_test::stretch_two_views $name $better $worse
    } -result {pex/ss_125 MISSED pex/ss_125 MISSED 1}
    test spec-stretch-pex-only-$name-2 "$name: the other order (the extracted view at ss_125 better than the schematic everywhere): the schematic's figure is the worst" -body {
        lrange [spec_test::stretch_two_views $name $worse $better] 0 3
    } -result {sch/tt MISSED sch/tt MISSED}
}

# figure_range (the datasheet's MIN and MAX) over the whole corner set in
# both views: the least and the greatest planted at each view and corner in
# turn, every other place between them, are found there.
test spec-figure-range-every-place-1 {each view and corner of the set in turn holding the least, then the greatest, of a figure: figure_range finds it there} -body {
    set item [dict create figure zout_1k unit Ohm text x]
    set missed {}
    foreach view {sch pex} {
        foreach corner [kosta::spec::corner_set] {
            foreach {end value} {least 1.0 greatest 9.0} {
                set measured [dict create]
                foreach v {sch pex} { foreach c [kosta::spec::corner_set] { dict set measured $v $c zout_1k 5.0 } }
                dict set measured $view $corner zout_1k $value
                lassign [kosta::spec::figure_range $item $measured] least least_at greatest greatest_at
                set found [expr {$end eq "least" ? "$least $least_at" : "$greatest $greatest_at"}]
                if {$found ne "$value $view/$corner"} { lappend missed "$end at $view/$corner: found $found" }
            }
        }
    }
    list [llength [kosta::spec::corner_set]] $missed
} -result [list [dict size $kosta::conditions::corners] {}]

test spec-judge-every-place-1 {each view and corner of the set in turn holding a binding row's worst: judge_all finds it there, past the limit} -body {
    set row [row_named dc_gain]
    set missed {}
    foreach view {sch pex} {
        foreach corner [kosta::spec::corner_set] {
            set measured [dict create]
            foreach v {sch pex} { foreach c [kosta::spec::corner_set] { dict set measured $v $c dc_gain 8000 } }
            dict set measured $view $corner dc_gain 4999
            set judged [lindex [kosta::spec::judge_all [list $row] $measured] 0]
            if {[list [dict get $judged worst] [dict get $judged worst_at] [dict get $judged verdict]] ne [list 4999.0 $view/$corner MISSED]} {
                lappend missed "$view/$corner: [dict get $judged worst] [dict get $judged worst_at] [dict get $judged verdict]"
            }
        }
    }
    set missed
} -result {}

# The printed datasheet line: its MIN and MAX columns and where each was
# found, read from the text, with the two unequal figures at two corners in
# both orders (a swap of MIN and MAX in datasheet_line fails one order).
# The printed columns of a datasheet line: {figure unit MIN at TYP MAX at}.
proc datasheet_fields {line} {
    return [lrange [regexp -all -inline {\S+} $line] 0 6]
}
proc datasheet_columns {first second} {
    set item [dict create figure zout_1k unit Ohm text x]
    set measured [dict create pex [dict create tt [list zout_1k $first] ff_125 [list zout_1k $second]]]
    lassign [datasheet_fields [kosta::spec::datasheet_line $item $measured "what"]] figure unit min min_at typ max max_at
    list $min $min_at $typ $max $max_at
}
test spec-datasheet-printed-1 {the printed datasheet line: MIN is the lesser figure and MAX the greater, each with its corner (lesser at tt)} -body {
    datasheet_columns 3.0 5.0
} -result {3 pex/tt 3 5 pex/ff_125}
test spec-datasheet-printed-2 {the printed datasheet line: MIN is the lesser figure and MAX the greater, each with its corner (lesser at ff_125)} -body {
    datasheet_columns 5.0 3.0
} -result {3 pex/ff_125 5 5 pex/tt}

# The printed line of offset_sys (spec/figures.txt: mV, signed) from figures
# in V at four view/corners, one of them negative: MIN is the negative one
# (its sign kept, not its magnitude), MAX the greatest, TYP pex/tt, each
# converted to mV; the line carries the list's text.
test spec-datasheet-offset-sys-1 {the printed datasheet line of offset_sys: in mV, signed, MIN the negative figure with its place, TYP pex/tt, MAX with its place} -body {
    set list [kosta::spec::read_figure_list [kosta::spec::figure_list_path]]
    set item [lsearch -inline -index 1 $list offset_sys]
    set measured [dict create \
        sch [dict create tt {offset_sys 4.78392e-4} ss_125 {offset_sys 6.55072e-4}] \
        pex [dict create tt {offset_sys 4.5e-4} ff_125 {offset_sys -1.2e-5}]]
    set printed [kosta_test::capture_stdout { kosta::spec::print_datasheet {} $list $measured }]
    set line [lindex [regexp -inline -line {^offset_sys .*$} $printed] 0]
    list {*}[datasheet_fields $line] [string match "*input-referred systematic offset*signed*" $line]
} -result {offset_sys mV -0.012 pex/ff_125 0.45 0.6551 sch/ss_125 1}

test spec-datasheet-offset-sys-2 {the same four figures with the negative and the greatest in the other view and order: MIN and MAX follow the figures, not their place} -body {
    set list [kosta::spec::read_figure_list [kosta::spec::figure_list_path]]
    set measured [dict create \
        pex [dict create ff_125 {offset_sys 6.55072e-4} tt {offset_sys 4.5e-4}] \
        sch [dict create ss_125 {offset_sys -1.2e-5} tt {offset_sys 4.78392e-4}]]
    set printed [kosta_test::capture_stdout { kosta::spec::print_datasheet {} $list $measured }]
    set line [lindex [regexp -inline -line {^offset_sys .*$} $printed] 0]
    datasheet_fields $line
} -result {offset_sys mV -0.012 sch/ss_125 0.45 0.6551 pex/ff_125}

# The datasheet's CMRR range includes both ends of the mismatch runs: with
# the corners' figures between them, MIN is the runs' least and MAX the
# runs' greatest, whichever summary key holds which (both orders).
proc cmrr_columns {cmrr_min cmrr_max} {
    set row [row_named cmrr_dc]
    set measured [dict create sch [dict create tt {cmrr_dc 75.0} ss_125 {cmrr_dc 70.0}] pex [dict create ff_m40 {cmrr_dc 78.3}]]
    set range [kosta::spec::mismatch_range [dict create cmrr_min $cmrr_min cmrr_max $cmrr_max] $::table]
    set measured [kosta::spec::with_mismatch $measured $range $::table]
    lassign [datasheet_fields [kosta::spec::datasheet_line $row $measured "DC CMRR"]] figure unit min min_at typ max max_at
    list $min $min_at $max $max_at [dict get $measured sch mismatch cmrr_dc]
}
test spec-datasheet-cmrr-mismatch-1 {the datasheet's CMRR MAX is the greatest of the mismatch runs when it exceeds every corner (least and greatest in their keys)} -body {
    cmrr_columns 65.0 78.94
} -result {65 sch/mismatch 78.94 sch/mismatch 65.0}
test spec-datasheet-cmrr-mismatch-2 {the same with the two ends in the other keys: the range and the judged figure do not change} -body {
    cmrr_columns 78.94 65.0
} -result {65 sch/mismatch 78.94 sch/mismatch 65.0}
test spec-datasheet-cmrr-mismatch-3 {with the runs inside the corners' range, MIN and MAX stay at the corners} -body {
    cmrr_columns 71.0 74.0
} -result {70 sch/ss_125 78.3 pex/ff_m40 71.0}

# The printed offset line of the mismatch runs: MIN the least offset with
# its seed, MAX the greatest, from runs given in both orders (the summary's
# extremes come from kosta::mc::extremes, as kosta::mc::summary makes them).
proc offset_columns {pairs} {
    lassign [kosta::mc::extremes $pairs] least least_seed greatest greatest_seed
    set summary [dict create offset_min $least offset_min_seed $least_seed offset_max $greatest \
        offset_max_seed $greatest_seed offset_mean 0.0 offset_sigma 1e-3]
    set line [kosta::spec::offset_line $summary]
    if {![regexp {MIN (\S+) mV \(seed (\d+)\), TYP \S+ mV \(mean\), MAX (\S+) mV \(seed (\d+)\)} $line -> min min_seed max max_seed]} {
        error "unparsed offset line '$line'"
    }
    list $min $min_seed $max $max_seed
}
test spec-offset-printed-1 {the printed offset MIN is the least offset and MAX the greatest, each with its seed (negative first)} -body {
    offset_columns {4 -1.7719e-3 9 3.8497e-3}
} -result {-1.7719 4 3.8497 9}
test spec-offset-printed-2 {the printed offset MIN is the least offset and MAX the greatest, each with its seed (positive first)} -body {
    offset_columns {9 3.8497e-3 4 -1.7719e-3}
} -result {-1.7719 4 3.8497 9}

# The printed verdict and margin of a stretch row, just inside, at and just
# past its limit, for each stretch sense: above (psrr_dc), under (noise_rms,
# settling_fast) and within (swing_low), read from print_table's text.
proc stretch_printed {name value_in_row_unit} {
    set row [row_named $name]
    set si [expr {$value_in_row_unit * [kosta::spec::scale_of [dict get $row unit]]}]
    set judged [kosta::spec::judge_all [list $row] [dict create sch [dict create tt [list [dict get $row figure] $si]]]]
    set text [kosta_test::capture_stdout { kosta::spec::print_table sc_buffer_1p $judged }]
    set line [lsearch -inline -regexp [split $text \n] "^$name\\s"]
    if {![regexp {\s(\S+)\s+(met|MISSED)$} $line -> margin verdict]} { error "unparsed table line '$line'" }
    list [expr {$margin > 0 ? "+" : $margin < 0 ? "-" : "0"}] $verdict
}
foreach name {psrr_dc noise_rms settling_fast swing_low} {
    set row [row_named $name]
    set at_verdict [expr {[dict get $row sense] eq "within" ? "met" : "MISSED"}]
    test spec-stretch-printed-$name-inside "$name ([dict get $row sense] [dict get $row limit]): just inside the limit, the table prints met with a positive margin" -body {
        stretch_printed $name [just_inside $row]
    } -result {+ met}
    test spec-stretch-printed-$name-past "$name: just past the limit, the table prints MISSED with a negative margin" -body {
        stretch_printed $name [just_past $row]
    } -result {- MISSED}
    test spec-stretch-printed-$name-at "$name: at the limit, the table prints $at_verdict (above and under exclude the limit, within includes it)" -body {
        lindex [stretch_printed $name [dict get $row limit]] 1
    } -result $at_verdict
}

# The unmet list prints a stretch row just past its limit as a stretch row
# that gates nothing; just inside, it is not on the list.
test spec-stretch-unmet-printed-1 {a stretch row just past its limit at one corner is listed as gating nothing, with its worst figure; just inside everywhere it is not listed} -body {
    set row [row_named noise_rms]
    set results {}
    foreach view {sch pex} {
        foreach corner [kosta::spec::corner_set] {
            lappend results [list $view $corner [just_inside $row] 1]
        }
    }
    set inside [dict merge $row [dict create results $results worst [just_inside $row] worst_at sch/tt verdict met]]
    lset results 0 [list sch tt [just_past $row] 0]
    set past [dict merge $row [dict create results $results worst [just_past $row] worst_at sch/tt verdict MISSED]]
    list [kosta::unmet::row_shortfall $inside] [string match "MISSED at sch/tt 400*" [kosta::unmet::row_shortfall $past]]
} -result {{} 1}

# The mismatch runs judge the CMRR row on the worse of their least and
# greatest: the least for an at-least row, whichever key holds it.
foreach {order least greatest} {1 61.0 75.0 2 75.0 61.0} {
    test spec-mismatch-worst-$order "the mismatch figure of the CMRR row is the least of the runs (order $order)" -body {
        kosta::spec::mismatch_figures [dict create cmrr_min $least cmrr_max $greatest] $table
    } -result {cmrr_dc 61.0}
}

# The gate on the mismatch runs: every corner good, the CMRR row recorded at
# sch/mismatch, and the mismatch summary replaced in this test by a stub (the
# real runs are tests/mc.test's) whose least CMRR is given.
proc gate_mismatch {name cmrr_min} {
    set build [kosta_test::scratch spec-mismatch-$name]
    foreach v {sch pex} {
        foreach c [kosta::spec::corner_set] { write_figures $build $v $::good "* stand-in netlist\n" $c }
    }
    file mkdir [file join $build sc_buffer_1p mc]
    set met [write_met $build $::measured_rows {sch pex} [kosta::spec::corner_set]]
    kosta::write_file $met "[kosta::read_file $met]sc_buffer_1p cmrr_dc sch mismatch\n"
    rename kosta::mc::summary real_mc_summary
    if {$cmrr_min eq "refused"} {
        proc kosta::mc::summary {args} { error "seed 7 is missing" }
    } else {
        proc kosta::mc::summary {args} "dict create runs 2 seeds {1 2} offset_mean 1e-4 offset_sigma 1e-3 \
            offset_min -1e-3 offset_min_seed 1 offset_max 1e-3 offset_max_seed 2 \
            cmrr_min $cmrr_min cmrr_min_seed 1 cmrr_max 80.0 cmrr_max_seed 2 cmrr_mean 70.0"
    }
    set code [catch {kosta_test::with_build $build { kosta::spec::gate sc_buffer_1p $met }} result]
    rename kosta::mc::summary {}
    rename real_mc_summary kosta::mc::summary
    if {$code} { error $result }
    return $result
}

test spec-mismatch-gate-past-1 {the least CMRR of the mismatch runs just past the limit fails the gate, every corner passing} -body {
    gate_mismatch past 59.999
} -result 1 -output {*check: FAIL: cmrr_dc at sch/mismatch: recorded as met, missed: 60 dB against at least 60*} -match glob

test spec-mismatch-gate-at-1 {the least CMRR of the mismatch runs exactly at the limit passes the gate} -body {
    gate_mismatch at 60
} -result 0 -output {*} -match glob

test spec-mismatch-gate-refused-1 {mismatch runs whose summary is refused fail the gate with the reason} -body {
    gate_mismatch refused refused
} -result 1 -output {*check: FAIL: figures refused, sch/mismatch: seed 7 is missing*} -match glob

test spec-mismatch-datasheet-printed-1 {through the gate: the printed datasheet line of DC CMRR has MAX at the mismatch runs' greatest (80 dB, above every corner's 77)} -body {
    set output [kosta_test::capture_stdout { gate_mismatch datasheet 61.0 }]
    set line [lsearch -inline -regexp [split $output \n] {^cmrr_dc\s+dB\s}]
    lassign [datasheet_fields $line] figure unit min min_at typ max max_at
    list $min $min_at $max $max_at
} -result {61 sch/mismatch 80 sch/mismatch}

# A stretch row in the met-row record is refused: the gate fails naming it,
# whether its figure meets the stretch limit or not.
foreach {case value} {meeting 70 missing 50} {
    test spec-met-stretch-refused-$case "a stretch row (psrr_dc, figure $value dB) recorded in the met-row record fails the gate: the record holds binding rows only" -body {
        set build [kosta_test::scratch spec-met-stretch-$case]
        set figures [dict replace $good psrr_dc $value]
        write_figures $build sch $figures
        write_figures $build pex $figures
        set met [write_met $build {dc_gain psrr_dc} {sch}]
        kosta_test::with_build $build { kosta::spec::gate sc_buffer_1p $met }
    } -result 1 -output {*check: FAIL: psrr_dc at sch/tt: a stretch row is recorded in spec/met_rows.txt, which holds binding rows only*} -match glob
}

test spec-met-stretch-real-1 {the project's met-row record holds binding rows only} -body {
    set found {}
    foreach variant [kosta_test::designs] {
        foreach entry [kosta::spec::recorded_met $variant] {
            set row [row_named [lindex $entry 0]]
            if {$row ne "" && [dict get $row kind] ne "binding"} { lappend found "$variant $entry" }
        }
    }
    set found
} -result {}

test spec-mismatch-missing-key-1 {a mismatch summary without the CMRR extremes is an error} -body {
    kosta::spec::mismatch_figures [dict create cmrr_min 61.0] $table
} -returnCodes error -result {the mismatch summary has no cmrr_max}

test spec-gate-stale-changed-1 {figures made from a netlist that changed afterwards are refused and fail the gate} -body {
    set build [kosta_test::scratch spec-stale-changed]
    write_figures $build sch $good
    write_figures $build pex $good
    kosta::write_file [kosta_test::with_build $build { kosta::sim::view_netlist sc_buffer_1p sch }] "* another netlist\n"
    kosta_test::with_build $build { kosta::spec::gate sc_buffer_1p [write_met $build $measured_rows {sch pex}] }
} -result 1 -output {*check: FAIL: figures refused, sch/tt: its netlist * changed after the run*} -match glob

test spec-gate-stale-gone-1 {figures whose netlist is gone (an earlier stage failed) are refused and fail the gate} -body {
    set build [kosta_test::scratch spec-stale-gone]
    write_figures $build sch $good
    write_figures $build pex $good
    file delete [kosta_test::with_build $build { kosta::sim::view_netlist sc_buffer_1p pex }]
    kosta_test::with_build $build { kosta::spec::gate sc_buffer_1p [write_met $build $measured_rows {sch pex}] }
} -result 1 -output {*check: FAIL: figures refused, pex/tt: its netlist * is gone*} -match glob

# A figures file's provenance names the netlist, spec/conditions.tcl and each
# bench deck with its CRC: a deck or the conditions edited after the run
# (here: the CRC the file records differs from the file's now) refuse the
# figures, and the gate fails naming what changed.
proc spec_test::edit_provenance {build view pattern replacement} {
    set path [file join $build sc_buffer_1p sim $view tt figures.tcl]
    set text [kosta::read_file $path]
    if {![regsub -line $pattern $text $replacement text]} { error "no line '$pattern' in $path" }
    kosta::write_file $path $text
}

foreach {tag view pattern replacement message} {
    deck-noise      sch {^# deck noise crc \S+$}       {# deck noise crc 00000000}       {*sch/tt: benches/noise.spice changed after the run*}
    deck-settling   pex {^# deck settling crc \S+$}    {# deck settling crc 00000000}    {*pex/tt: benches/settling.spice changed after the run*}
    deck-missing    sch {^# deck swing crc \S+\n}       {}                                {*sch/tt: the figures name no deck of bench swing*}
    conditions      pex {^# conditions (\S+) crc \S+$} {# conditions \1 crc 00000000}   {*pex/tt: spec/conditions.tcl changed after the run*}
} {
    test spec-gate-stale-$tag "figures whose provenance shows $tag changed (or missing) since the run are refused and fail the gate" -body {
        set build [kosta_test::scratch spec-stale-$tag]
        write_figures $build sch $good
        write_figures $build pex $good
        spec_test::edit_provenance $build $view $pattern $replacement
        kosta_test::with_build $build { kosta::spec::gate sc_buffer_1p [write_met $build $measured_rows {sch pex}] }
    } -result 1 -output $message -match glob
}

test spec-gate-stale-conditions-line-1 {a figures file without the conditions' provenance line is an error} -body {
    set build [kosta_test::scratch spec-stale-conditions-line]
    write_figures $build sch $good
    write_figures $build pex $good
    spec_test::edit_provenance $build sch {^# conditions .*\n} {}
    kosta_test::with_build $build { kosta::spec::gate sc_buffer_1p [write_met $build $measured_rows {sch pex}] }
} -returnCodes error -match glob -result {*no provenance line of the conditions*}

test spec-gate-no-provenance-1 {a figures file without its provenance line is an error, not a pass} -body {
    set build [kosta_test::scratch spec-no-provenance]
    set dir [file join $build sc_buffer_1p sim sch tt]
    file mkdir $dir
    kosta::write_file [file join $dir figures.tcl] "dc_gain 1.0e4\n"
    kosta_test::with_build $build { kosta::spec::gate sc_buffer_1p [write_met $build {dc_gain} {sch}] }
} -returnCodes error -match glob -result {*no provenance line*}

test spec-gate-unnamed-figure-1 {a measured figure that neither the table nor spec/figures.txt names fails the gate} -body {
    gate_with unnamed [dict replace $good slew_rate 1e8] $good
} -result 1 -output {*figure slew_rate is measured but neither a specification row nor spec/figures.txt names it*} -match glob

test spec-stale-cleared-1 {rerunning the netlist stage deletes the schematic figures made from the earlier netlist} -body {
    set copy [kosta_test::copy_repo spec-stale-cleared]
    set figures [file join $copy build sc_buffer_1p sim sch tt figures.tcl]
    file mkdir [file dirname $figures]
    kosta::write_file $figures "# netlist none crc 00000000\ndc_gain 1e4\n"
    kosta_test::kosta $copy netlist sc_buffer_1p
    file exists $figures
} -result 0

test spec-gate-missing-figure-1 {a recorded row whose figure is missing fails the gate} -body {
    gate_with missing-figure [dict remove $good ugf] $good
} -result 1 -output {*} -match glob

test spec-gate-missing-view-1 {a recorded view with no figures file fails the gate} -body {
    gate_with missing-view $good none
} -result 1 -output {*} -match glob

test spec-gate-garbled-figures-1 {a garbled figures file is an error, not a pass} -body {
    set build [kosta_test::scratch spec-garbled]
    set dir [file join $build sc_buffer_1p sim sch tt]
    file mkdir $dir
    kosta::write_file [file join $dir figures.tcl] "# netlist x crc 00000000\ndc_gain 1.0e4\nugf one-hundred-MHz\n"
    kosta_test::with_build $build { kosta::spec::gate sc_buffer_1p [write_met $build {ugf} {sch}] }
} -returnCodes error -match glob -result {*unparsed line*}

test spec-gate-garbled-met-1 {a garbled line in the met-row record is an error, not a pass} -body {
    set build [kosta_test::scratch spec-garbled-met]
    write_figures $build sch $good
    set met [kosta::write_file [file join $build met_rows.txt] "sc_buffer_1p dc_gain sch\n"]
    kosta_test::with_build $build { kosta::spec::gate sc_buffer_1p $met }
} -returnCodes error -match glob -result {*line 1: unparsed line*}

test spec-gate-unknown-row-1 {a recorded row that the table does not hold fails the gate} -body {
    set build [kosta_test::scratch spec-unknown-row]
    write_figures $build sch $good
    set met [kosta::write_file [file join $build met_rows.txt] "sc_buffer_1p slew_rate sch tt\n"]
    kosta_test::with_build $build { kosta::spec::gate sc_buffer_1p $met }
} -result 1 -output {*slew_rate: recorded as met but not in the specification table*} -match glob

test spec-gate-unrecorded-miss-1 {a missed row that is not recorded as met is printed, not a gate failure} -body {
    gate_with unrecorded [dict replace $good ugf 50e6] $good {dc_gain supply_current}
} -result 0 -output {*ugf*MISSED*} -match glob

test spec-verdict-worst-view-1 {a row met in one view and missed in the other is MISSED, in either order} -body {
    set row [row_named dc_gain]
    set a [kosta::spec::judge_all [list $row] [dict create sch {tt {dc_gain 6000}} pex {tt {dc_gain 4000}}]]
    set b [kosta::spec::judge_all [list $row] [dict create sch {tt {dc_gain 4000}} pex {tt {dc_gain 6000}}]]
    list [dict get [lindex $a 0] verdict] [dict get [lindex $a 0] worst] \
         [dict get [lindex $b 0] verdict] [dict get [lindex $b 0] worst]
} -result {MISSED 4000.0 MISSED 4000.0}

# --- table and bench logs ----------------------------------------------------

test spec-table-garbled-1 {a specification table with an unparsed row is an error} -body {
    set dir [kosta_test::scratch spec-table]
    kosta::write_file [file join $dir bad.spec] "dc_gain binding {at least} 5000 V/V\n"
    kosta::spec::read_table [file join $dir bad.spec]
} -returnCodes error -match glob -result {*line 1: unparsed line*}

test spec-table-bad-limit-1 {a limit that is not a number is an error} -body {
    set dir [kosta_test::scratch spec-table-limit]
    kosta::write_file [file join $dir bad.spec] "dc_gain binding {at least} 5k V/V dc_gain {DC gain}\n"
    kosta::spec::read_table [file join $dir bad.spec]
} -returnCodes error -match glob -result {*not a number*}

test spec-table-missing-1 {a missing specification table is an error} -body {
    kosta::spec::read_table [file join [kosta_test::scratch spec-none] none.spec]
} -returnCodes error -match glob -result {*missing*}

foreach {case log_text expected} {
    missing  "KOSTA dc_gain 1.0e4\n"                         {*figure ugf is missing*}
    garbled  "KOSTA dc_gain 1.0e4\nKOSTA ugf 1.3e8x\n"      {*figure ugf is not a number*}
    empty    "KOSTA dc_gain 1.0e4\nKOSTA ugf\n"              {*figure ugf is not a number: ''*}
    error    "Error: measure ugf when(WHEN) : out of interval\nKOSTA dc_gain 1e4\nKOSTA ugf 1e8\n" {*reports: Error*}
    lowercase "error: no such vector gain\nKOSTA dc_gain 1e4\nKOSTA ugf 1e8\n" {*reports: error: no such vector*}
    failed   " meas ac ugf when gain=1 fall=1 failed!\nKOSTA dc_gain 1e4\nKOSTA ugf 1e8\n" {*reports:*failed!*}
    singular "Warning: singular matrix:  check node xdut.x1.rzcc\nKOSTA dc_gain 1e4\nKOSTA ugf 1e8\n" {*reports: Warning: singular matrix*}
    timestep "doAnalyses: TRAN:  Timestep too small; time = 2e-08, timestep = 1e-21\nKOSTA dc_gain 1e4\nKOSTA ugf 1e8\n" {*reports: doAnalyses: TRAN:  Timestep too small*}
    aborted  "run simulation(s) aborted\nKOSTA dc_gain 1e4\nKOSTA ugf 1e8\n" {*reports: run simulation(s) aborted*}
} {
    test spec-bench-log-$case "a bench log with the measurement $case fails" -body {
        set dir [kosta_test::scratch spec-log-$case]
        kosta::sim::parse_figures [kosta::write_file [file join $dir ac.log] $log_text] {dc_gain ugf}
    } -returnCodes error -match glob -result $expected
}

test spec-bench-log-none-1 {a missing bench log fails} -body {
    kosta::sim::parse_figures [file join [kosta_test::scratch spec-log-none] ac.log] {dc_gain}
} -returnCodes error -match glob -result {*missing or unreadable*}

test spec-bench-short-sweep-1 {a real open-loop run whose sweep stops before the crossover fails the sim stage} -body {
    set copy [kosta_test::copy_repo spec-short-sweep]
    set bench [file join $copy benches ac_open_loop.spice]
    set text [kosta::read_file $bench]
    set damaged [string map {"ac dec $&ac_points 1 10G" "ac dec $&ac_points 1 1Meg"} $text]
    if {$damaged eq $text} { error "the sweep line of benches/ac_open_loop.spice was not found: the damage did not apply" }
    kosta::write_file $bench $damaged
    kosta_test::kosta $copy netlist sc_buffer_1p
    set ::env(KOSTA_CORNERS) tt
    lassign [kosta_test::kosta $copy sim sc_buffer_1p] code output
    unset ::env(KOSTA_CORNERS)
    list $code [string match {*FAIL*ugf*} $output]
} -result {1 1}

# --- a variant without a specification of its own (line_drive_5p) ----------

# Figures of line_drive_5p at tt in both views, in a scratch build folder,
# with stand-in netlists as write_figures makes them.
proc write_reference_figures {build figures} {
    foreach view {sch pex} {
        set netlist [kosta_test::with_build $build { kosta::sim::view_netlist line_drive_5p $view }]
        file mkdir [file dirname $netlist]
        kosta::write_file $netlist "* stand-in netlist\n"
        set dir [file join $build line_drive_5p sim $view tt]
        file mkdir $dir
        set text [kosta::sim::provenance_text $netlist [kosta::sim::view_benches $view]]
        dict for {name value} $figures { append text "$name $value\n" }
        kosta::write_file [file join $dir figures.tcl] $text
    }
    kosta_test::write_layout_inputs $build line_drive_5p
}

# The printed reference line of one row (the gate's table).
proc reference_line {output row} {
    return [lindex [regexp -inline -line "^$row\\s+ref\\s.*\$" $output] 0]
}

test spec-reference-table-1 {sc_buffer_1p is judged against its own table, line_drive_5p against sc_buffer_1p's as a reference; a missing reference table is an error} -body {
    set saved $kosta::parameters::reference_table
    set kosta::parameters::reference_table nokit_table
    set code [catch {kosta::spec::judging_table line_drive_5p} message]
    set kosta::parameters::reference_table $saved
    list [lindex [kosta::spec::judging_table sc_buffer_1p] 1] \
         [file tail [lindex [kosta::spec::judging_table line_drive_5p] 0]] [lindex [kosta::spec::judging_table line_drive_5p] 1] \
         $code [string match "*has no specification table and the reference table *nokit_table.spec is missing" $message]
} -result {own sc_buffer_1p.spec reference 1 1}

# One figure of each sense just past its limit, another just inside, in both
# orders of the two views: the printed verdicts are "ref missed" and "ref
# met", the heading says the table is a reference, and the gate passes.
foreach {name past inside} {
    dc_gain        4999.99    5000.01
    supply_current 750.001e-6 749.999e-6
} {
    foreach bad_view {sch pex} {
        test spec-reference-verdict-$name-$bad_view "line_drive_5p: $name just past its reference limit in $bad_view alone reads 'ref missed' under the reference heading; the gate passes" -body {
            set build [kosta_test::scratch spec-reference-$name-$bad_view]
            write_reference_figures $build $good
            set path [file join $build line_drive_5p sim $bad_view tt figures.tcl]
            kosta::write_file $path [string map [list "$name [dict get $good $name]" "$name $past"] [kosta::read_file $path]]
            set met [kosta::write_file [file join $build met_rows.txt] "# none\n"]
            kosta_test::with_build $build { kosta::spec::gate line_drive_5p $met }
        } -result 0 -match regexp -output "(?n)Reference only, gating nothing: line_drive_5p against the rows of the specification for sc_buffer_1p.*\n(.*\n)*$name +ref .* ref missed\n(.*\n)*check: line_drive_5p has no specification of its own"
    }
    test spec-reference-verdict-$name-inside "line_drive_5p: $name just inside its reference limit in both views reads 'ref met'" -body {
        set build [kosta_test::scratch spec-reference-$name-inside]
        write_reference_figures $build [dict replace $good $name $inside]
        set met [kosta::write_file [file join $build met_rows.txt] "# none\n"]
        kosta_test::with_build $build { kosta::spec::gate line_drive_5p $met }
    } -result 0 -match regexp -output "(?n)^$name +ref .* ref met$"
}

test spec-reference-recorded-1 {a row of line_drive_5p recorded in the met-row record fails the gate: its reference rows gate nothing} -body {
    set build [kosta_test::scratch spec-reference-recorded]
    write_reference_figures $build $good
    set met [kosta::write_file [file join $build met_rows.txt] "line_drive_5p dc_gain sch tt\n"]
    kosta_test::with_build $build { kosta::spec::gate line_drive_5p $met }
} -result 1 -output "*check: FAIL: spec/met_rows.txt records rows of line_drive_5p, which has no specification of its own*" -match glob

test spec-reference-unmet-1 {the unmet list holds no rows of line_drive_5p (no specification of its own), whatever its figures} -body {
    set build [kosta_test::scratch spec-reference-unmet]
    write_reference_figures $build [dict replace $good dc_gain 10]
    kosta_test::with_build $build { kosta::unmet::rows line_drive_5p }
} -result {}

cleanupTests
