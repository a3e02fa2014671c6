# The generator's parameters (KOSTA requirements, "Release 2") and the device
# sizes, checked before any stage writes (kosta::params, lib/params.tcl).
#
# The variant cases are test inputs in tests/cases/variants/, one file each,
# named bad_*. Each is put into a copy of the repository and run through
# `kosta size` and `kosta all`; the run must exit 1 with a message naming the
# variant file, the parameter, the value and the allowed range, and leave the
# copy's build/ and sizes/ as they were. The sizes cases damage a copy of the
# committed sizes/sc_buffer_1p.tcl inside the test and run `kosta netlist`
# and `kosta layout`, which must stop before ngspice or Magic starts.
# Expected range texts are computed from kosta::params, kosta::tables and
# kosta::passives (which read the kit), not typed in. No case runs ngspice.
source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval ptest {
    variable cases_dir [file join $::kosta_test_root tests cases variants]
    variable requirements_path [file join [file dirname $::kosta_test_root] shared references kosta-requirements.md]
    # A variant that passes, for the unit tests to vary one value of.
    variable base {use "unit test" load_c 1e-12 cc 0.39e-12}
    # The committed variant whose sizes the sizes cases damage.
    variable sized sc_buffer_1p
    # "Just past" an end of a range: this relative step beyond it.
    variable step 1e-6
}

# ---------------------------------------------------------------- helpers

proc ptest::case_names {} {
    variable cases_dir
    return [lsort [lmap path [glob -directory $cases_dir *.tcl] { file rootname [file tail $path] }]]
}

# Every file and folder under dir: relative path -> {type size mtime contents}
# (contents for files only). A missing dir is an empty dict.
proc ptest::snapshot {dir} {
    set found [dict create]
    if {![file isdirectory $dir]} { return $found }
    set pending [list $dir]
    while {[llength $pending]} {
        set pending [lassign $pending here]
        foreach path [lsort [glob -nocomplain -directory $here *]] {
            set relative [string range $path [string length $dir]+1 end]
            if {[file isdirectory $path]} {
                dict set found $relative [list dir]
                lappend pending $path
            } else {
                dict set found $relative [list file [file size $path] [file mtime $path] [kosta::read_file $path]]
            }
        }
    }
    return $found
}

# The folders a run must leave alone: the copy's build/ and sizes/.
proc ptest::state {copy} {
    return [dict create build [snapshot [file join $copy build]] sizes [snapshot [file join $copy sizes]]]
}

# What differs between two states, as lines naming the paths.
proc ptest::state_changes {before after} {
    set changes {}
    foreach folder {build sizes} {
        set old [dict get $before $folder]
        set new [dict get $after $folder]
        foreach path [lsort -unique [concat [dict keys $old] [dict keys $new]]] {
            if {![dict exists $new $path]} {
                lappend changes "$folder/$path removed"
            } elseif {![dict exists $old $path]} {
                lappend changes "$folder/$path created"
            } elseif {[dict get $old $path] ne [dict get $new $path]} {
                lappend changes "$folder/$path changed"
            }
        }
    }
    return $changes
}

# Earlier output of a variant's stages, for a refused run to leave alone.
proc ptest::seed_build {copy variant_name} {
    set dir [file join $copy build $variant_name]
    file mkdir [file join $dir netlist] [file join $dir size] [file join $dir layout]
    kosta::write_file [file join $dir netlist x.spice] "* earlier netlist of $variant_name\n"
    kosta::write_file [file join $dir size keep.txt] "earlier sizing notes of $variant_name\n"
    kosta::write_file [file join $dir layout keep.txt] "earlier layout notes of $variant_name\n"
}

# Runs `kosta COMMAND VARIANT` for each command on copy, with earlier output
# seeded in build/; returns the list of problems (empty when every run exited
# 1, its output held every text of expected, and build/ and sizes/ were left
# as they were).
proc ptest::refused {copy variant_name commands expected} {
    set problems {}
    foreach command $commands {
        # Seeded again before each run: a run that cleared it is reported
        # once, and the next run still meets earlier output.
        seed_build $copy $variant_name
        set before [state $copy]
        lassign [kosta_test::kosta $copy $command $variant_name] code output
        if {$code != 1} { lappend problems "kosta $command: exit $code, want 1" }
        foreach text $expected {
            if {[string first $text $output] < 0} {
                lappend problems "kosta $command: output does not name '$text': $output"
            }
        }
        foreach change [state_changes $before [state $copy]] {
            lappend problems "kosta $command: $change"
        }
    }
    return $problems
}

# --- expected texts, read from the kit through the project's procs

proc ptest::length_text {model} {
    lassign [kosta::tables::valid_lengths $model] low high
    return "$low to $high um"
}

proc ptest::finger_text {} {
    return "at least [lindex [kosta::tables::valid_widths] 0] um"
}

proc ptest::passive_text {model key} {
    set limits [kosta::passives::limits $model]
    if {[dict exists $limits ${key}max]} {
        return "[dict get $limits ${key}min] to [dict get $limits ${key}max] um"
    }
    return "[dict get $limits ${key}min] um or more"
}

proc ptest::device_names {} {
    return [join [lmap {name model terminals} [kosta::topology::devices] { set name }] {, }]
}

# The texts the refusal of a case must hold, after the file's name: the
# parameter (and device), the value and the allowed range.
proc ptest::expected {case} {
    set texts [list "variants/$case.tcl"]
    switch -- $case {
        bad_pin_w_negative    { lappend texts "parameter pins, device M5" "w = '-3'" [finger_text] }
        bad_pin_nf_zero       { lappend texts "parameter pins, device M5" "nf = '0'" "a whole number of at least 1" }
        bad_pin_l_short       { lappend texts "parameter pins, device M5" "l = 0.01 um" [length_text sg13_hv_nmos] }
        bad_pin_finger_narrow { lappend texts "parameter pins, device M5" "w = 1.1 um over nf = 4" [finger_text] }
        bad_pin_device        { lappend texts "parameter pins, device M10" "M10 is not a device of the topology" [device_names] }
        bad_pin_key_missing   { lappend texts "parameter pins, device M5" "no nf" "takes w, l, nf" }
        bad_pin_rppd_narrow   { lappend texts "parameter pins, device Rz" "w = 0.4 um" [passive_text rppd w] }
        bad_pin_cmim_large    { lappend texts "parameter pins, device Cc" "w = 31 um" [passive_text cap_cmim w] }
        bad_pins_kind         { lappend texts "parameter pins = 'M5'" [kosta::params::range_text pins] }
        bad_l_min_short       { lappend texts "parameter l_min = 0.01 um" [kosta::params::range_text l_min] }
        bad_load_c_missing    { lappend texts "parameter load_c is missing" [kosta::params::range_text load_c] }
        bad_unknown_key       { lappend texts "unknown parameter 'load_cap' = '2e-12'" [join [kosta::params::names] {, }] }
        bad_unbalanced_braces { lappend texts "cannot be read as Tcl" "missing close-brace" }
        bad_load_c_low        { lappend texts "parameter load_c = 0.499e-12 F" [kosta::params::range_text load_c] }
        bad_load_c_high       { lappend texts "parameter load_c = 10.01e-12 F" [kosta::params::range_text load_c] }
        bad_cc_kind           { lappend texts "parameter cc = 'abc'" [kosta::params::range_text cc] }
        bad_cc_high           { lappend texts "parameter cc = 1.36e-12 F" [kosta::params::range_text cc] }
        bad_use_empty         { lappend texts "parameter use = ''" [kosta::params::range_text use] }
        bad_load_r_kind       { lappend texts "parameter load_r = 'nine'" [kosta::params::range_text load_r] }
        bad_load_r_hex        { lappend texts "parameter load_r = '0x2000'" [kosta::params::range_text load_r] }
        bad_load_r_low        { lappend texts "parameter load_r = 999 Ohm" [kosta::params::range_text load_r] }
        bad_current_budget_low  { lappend texts "parameter current_budget = 99e-6 A" [kosta::params::range_text current_budget] }
        bad_current_budget_high { lappend texts "parameter current_budget = 1.51e-3 A" [kosta::params::range_text current_budget] }
        default { error "no expected texts for case $case" }
    }
    return $texts
}

# The cases that sit just past one end of a range: case -> {parameter end}.
proc ptest::edge_cases {} {
    return {
        bad_load_c_low          {load_c low}
        bad_load_c_high         {load_c high}
        bad_cc_high             {cc high}
        bad_load_r_low          {load_r low}
        bad_current_budget_low  {current_budget low}
        bad_current_budget_high {current_budget high}
    }
}

# The parameters a case file gives, read by sourcing it.
proc ptest::case_params {case} {
    variable cases_dir
    source [file join $cases_dir $case.tcl]
    return [dict get $kosta::variants $case]
}

proc ptest::past {value end} {
    variable step
    return [expr {$end eq "low" ? $value * (1 - $step) : $value * (1 + $step)}]
}

# base with one value set, through kosta::params::check: {0 checked} or {1 message}.
proc ptest::try_check {name value} {
    variable base
    set code [catch {kosta::params::check variants/unit.tcl [dict replace $base $name $value]} result]
    return [list $code $result]
}

proc ptest::try_size {device size} {
    set code [catch {kosta::params::check_size "unit $device" $device $size} result]
    return [list $code $result]
}

# ---------------------------------------------------------------- the case files

test params-cases-files-1 {every case file is a commented test input defining the variant its file names, and has expected texts} -body {
    set problems {}
    foreach case [ptest::case_names] {
        set text [kosta::read_file [file join $ptest::cases_dir $case.tcl]]
        if {![string match "bad_*" $case]} { lappend problems "$case: name does not start with bad_" }
        if {![string match "# A test input written for this project*" $text]} { lappend problems "$case: no opening comment" }
        if {![regexp -line {^kosta::variant (\S+) } $text -> defined] || $defined ne $case} { lappend problems "$case: does not define variant $case" }
        if {[catch {ptest::expected $case} message]} { lappend problems $message }
    }
    set problems
} -result {}

test params-cases-files-2 {the cases the review named are all there} -body {
    set wanted {bad_pin_w_negative bad_pin_nf_zero bad_pin_l_short bad_l_min_short bad_load_c_missing
        bad_unknown_key bad_unbalanced_braces bad_load_c_low bad_load_c_high bad_cc_kind bad_use_empty
        bad_load_r_kind bad_load_r_low bad_current_budget_low bad_current_budget_high bad_pin_device
        bad_pin_key_missing bad_pin_rppd_narrow bad_pin_cmim_large}
    lmap case $wanted { if {$case in [ptest::case_names]} continue; set case }
} -result {}

test params-cases-edges-1 {each range case lies just past its end of the range kosta::params reads (within 2 %)} -body {
    set problems {}
    dict for {case edge} [ptest::edge_cases] {
        lassign $edge name end
        set value [dict get [ptest::case_params $case] $name]
        lassign [kosta::params::range $name] low high
        set limit [expr {$end eq "low" ? $low : $high}]
        set outside [expr {$end eq "low" ? $value < $limit : $value > $limit}]
        set near [expr {abs($value - $limit) <= 0.02 * abs($limit)}]
        if {!$outside || !$near} { lappend problems "$case: $name = $value is not just past the $end end $limit" }
    }
    set problems
} -result {}

# One copy holds every case file: each run is refused before it writes, so
# the runs cannot interfere (each test checks the whole build/ and sizes/).
set ptest::copy [kosta_test::copy_repo params-cases]
foreach case [ptest::case_names] {
    file copy [file join $ptest::cases_dir $case.tcl] [file join $ptest::copy variants $case.tcl]
}

foreach case [ptest::case_names] {
    test params-case-$case "variants/$case.tcl is refused by kosta size and kosta all, naming file, parameter, value and range; build/ and sizes/ untouched" -body {
        ptest::refused $ptest::copy $case {size all} [ptest::expected $case]
    } -result {}
}

# ---------------------------------------------------------------- damaged sizes files

# The committed sizes of the variant, read as the flow reads them.
set ptest::committed_sizes [kosta::load_sizes $ptest::sized]
set ptest::sizes_copy [kosta_test::copy_repo params-sizes]

# Writes the variant's sizes file in the copy with devices as given.
proc ptest::write_sizes {copy devices} {
    variable sized
    set text "# Damaged copy of the committed sizes, written by tests/params.test.\nkosta::sizes $sized \{\n"
    dict for {device size} $devices { append text "    $device [list $size]\n" }
    append text "\}\n"
    kosta::write_file [file join $copy sizes $sized.tcl] $text
}

foreach {damage change expected_texts} {
    w_negative {dict set devices M5 w -[dict get $devices M5 w]}  {"device M5"}
    nf_zero    {dict set devices M5 nf 0}                         {"device M5" "nf = '0'" "a whole number of at least 1"}
    l_short    {dict set devices M5 l 0.01}                       {"device M5" "l = 0.01 um"}
    dropped    {dict unset devices M5}                            {"no size for device M5"}
} {
    test params-sizes-$damage "a sizes file with M5 $damage is refused by kosta netlist and kosta layout, naming the file, device and key, before ngspice or Magic" -body {
        set devices $ptest::committed_sizes
        eval $change
        ptest::write_sizes $ptest::sizes_copy $devices
        set texts [concat [list sizes/$ptest::sized.tcl] $expected_texts]
        switch -- $damage {
            w_negative { lappend texts "w = '[dict get $devices M5 w]'" [ptest::finger_text] }
            l_short    { lappend texts [ptest::length_text [kosta::topology::model_of M5]] }
        }
        ptest::refused $ptest::sizes_copy $ptest::sized {netlist layout} $texts
    } -result {}
}

test params-sizes-committed-1 {the committed sizes pass the check} -body {
    kosta::params::check_sizes sizes/$ptest::sized.tcl $ptest::committed_sizes
    list ok
} -result ok

# ---------------------------------------------------------------- kosta::params

test params-defaults-1 {defaults: load_r none, l_min the larger of the two hv models' lower L limits in the kit, current_budget 700e-6, no pins} -body {
    set checked [kosta::params::check variants/unit.tcl $ptest::base]
    set lows [lmap model {sg13_hv_nmos sg13_hv_pmos} { lindex [kosta::tables::valid_lengths $model] 0 }]
    list [dict get $checked load_r] \
        [expr {[dict get $checked l_min] == max([lindex $lows 0], [lindex $lows 1])}] \
        [expr {[dict get $checked current_budget] == 700e-6}] \
        [dict get $checked pins]
} -result {none 1 1 {}}

test params-defaults-2 {use, load_c and cc have no default: leaving one out is refused naming it} -body {
    lmap name {use load_c cc} {
        set code [catch {kosta::params::check variants/unit.tcl [dict remove $ptest::base $name]} message]
        list $code [string match "variants/unit.tcl: parameter $name is missing*" $message]
    }
} -result {{1 1} {1 1} {1 1}}

test params-ranges-1 {every number parameter: both ends of its range pass, a value just past each end fails naming the parameter} -body {
    set problems {}
    foreach row [kosta::params::table] {
        if {[dict get $row kind] ni {number number_or_none}} continue
        set name [dict get $row name]
        lassign [kosta::params::range $name] low high
        foreach value [list $low $high] {
            lassign [ptest::try_check $name $value] code result
            if {$code} { lappend problems "$name = $value (an end) refused: $result" }
        }
        foreach value [list [ptest::past $low low] [ptest::past $high high]] {
            lassign [ptest::try_check $name $value] code result
            if {!$code || ![string match "*parameter $name = $value * is outside the allowed range*" $result]} {
                lappend problems "$name = $value (just past an end): $code $result"
            }
        }
    }
    set problems
} -result {}

test params-ranges-2 {the number parameters checked above are the five of the requirements} -body {
    lmap row [kosta::params::table] {
        if {[dict get $row kind] ni {number number_or_none}} continue
        dict get $row name
    }
} -result {load_c load_r cc l_min current_budget}

test params-cc-range-1 {cc's range is the capacitance of the kit generator's smallest and largest square cap_cmim} -body {
    set limits [kosta::passives::limits cap_cmim]
    set smallest [expr {max([dict get $limits wmin], [dict get $limits lmin])}]
    set largest [expr {min([dict get $limits wmax], [dict get $limits lmax])}]
    set want [list [kosta::passives::cmim_capacitance $smallest $smallest] [kosta::passives::cmim_capacitance $largest $largest]]
    expr {[kosta::params::range cc] eq $want}
} -result 1

test params-l-min-range-1 {l_min's range is the lengths valid for both hv models in the kit} -body {
    lassign [kosta::tables::valid_lengths sg13_hv_nmos] nlow nhigh
    lassign [kosta::tables::valid_lengths sg13_hv_pmos] plow phigh
    expr {[kosta::params::range l_min] eq [list [expr {max($nlow, $plow)}] [expr {min($nhigh, $phigh)}]]}
} -result 1

# kosta::params::range takes no kit argument (it reads ihp-sg13g2), so the
# made-up kit nokit is given to the procs it reads the kit through.
test params-nokit-1 {the model lengths, widths and cap_cmim limits read from the made-up kit nokit fail naming it} -body {
    lmap script {
        {kosta::tables::valid_lengths sg13_hv_nmos nokit}
        {kosta::tables::valid_lengths sg13_hv_pmos nokit}
        {kosta::tables::valid_widths nokit}
        {kosta::passives::limits cap_cmim nokit}
    } {
        set code [catch $script message]
        list $code [string match "*kit nokit*" $message]
    }
} -result {{1 1} {1 1} {1 1} {1 1}}

test params-mos-length-1 {check_size: l at each end of the model's valid range passes, just past fails, for M3 (hv nmos) and M1 (hv pmos), whose ranges in the kit differ} -body {
    set problems {}
    set ranges {}
    foreach device {M3 M1} {
        set model [kosta::topology::model_of $device]
        lassign [kosta::tables::valid_lengths $model] low high
        lappend ranges [list $low $high]
        foreach l [list $low $high] {
            lassign [ptest::try_size $device [list w 10 l $l nf 2]] code result
            if {$code} { lappend problems "$device l = $l (an end) refused: $result" }
        }
        foreach l [list [ptest::past $low low] [ptest::past $high high]] {
            lassign [ptest::try_size $device [list w 10 l $l nf 2]] code result
            if {!$code || ![string match "*l = $l um is outside*$low to $high um*" $result]} {
                lappend problems "$device l = $l (just past an end): $code $result"
            }
        }
    }
    if {[lindex $ranges 0] eq [lindex $ranges 1]} { lappend problems "the kit gives both models one range: $ranges" }
    set problems
} -result {}

test params-mos-finger-1 {check_size: a finger width w/nf at the model header's smallest W passes, just under fails} -body {
    set wlow [lindex [kosta::tables::valid_widths] 0]
    set at [expr {4 * $wlow}]
    set under [expr {4 * [ptest::past $wlow low]}]
    list [lindex [ptest::try_size M5 [list w $at l 1 nf 4]] 0] \
        [lindex [ptest::try_size M5 [list w $under l 1 nf 4]] 0] \
        [lindex [ptest::try_size M1 [list w $wlow l 1 nf 1]] 0] \
        [lindex [ptest::try_size M1 [list w [ptest::past $wlow low] l 1 nf 1]] 0]
} -result {0 1 0 1}

test params-mos-kind-1 {check_size: nf a whole decimal number of at least 1; w and l positive decimal numbers} -body {
    lmap size {
        {w 10 l 1 nf 1}
        {w 10 l 1 nf 0}
        {w 10 l 1 nf 2.5}
        {w 10 l 1 nf 010}
        {w 10 l 1 nf -2}
        {w 0 l 1 nf 1}
        {w NaN l 1 nf 1}
        {w Inf l 1 nf 1}
        {w 1e999 l 1 nf 1}
        {w 0x10 l 1 nf 1}
        {w 10 l -1 nf 1}
        {w 10 l 1 nf 1 m 2}
    } { lindex [ptest::try_size M5 $size] 0 }
} -result {0 1 1 1 1 1 1 1 1 1 1 1}

test params-passives-1 {check_size: rppd and cap_cmim at the kit generator's limits pass, just past fail} -body {
    set rppd [kosta::passives::limits rppd]
    set cmim [kosta::passives::limits cap_cmim]
    list [lindex [ptest::try_size Rz [list w [dict get $rppd wmin] l [dict get $rppd lmin]]] 0] \
        [lindex [ptest::try_size Rz [list w [ptest::past [dict get $rppd wmin] low] l 20]] 0] \
        [lindex [ptest::try_size Rz [list w 1 l [ptest::past [dict get $rppd lmin] low]]] 0] \
        [lindex [ptest::try_size Cc [list w [dict get $cmim wmax] l [dict get $cmim lmax]]] 0] \
        [lindex [ptest::try_size Cc [list w [ptest::past [dict get $cmim wmax] high] l 16]] 0] \
        [lindex [ptest::try_size Cc [list w 16 l [ptest::past [dict get $cmim lmin] low]]] 0]
} -result {0 1 1 0 1 1}

test params-kind-1 {numbers are decimal and finite: Tcl's hex, blanks, Inf and NaN are refused as not a number} -body {
    lmap value {1e-12 0x1p-40 { 1e-12} Inf NaN 1e999} {
        lassign [ptest::try_check load_c $value] code result
        list $code [string match "*parameter load_c = '$value' is not a number*" $result]
    }
} -result {{0 0} {1 1} {1 1} {1 1} {1 1} {1 1}}

# ---------------------------------------------------------------- committed variants, requirements

test params-committed-1 {every committed variant file passes the check} -body {
    set problems {}
    foreach path [lsort [glob -directory [file join $kosta_test_root variants] *.tcl]] {
        set name [file rootname [file tail $path]]
        if {[catch {kosta::load_params $name} message]} { lappend problems $message }
    }
    set problems
} -result {}

test params-names-1 {the parameters are the KOSTA requirements' (section "Release 2") in their order, with use and pins} -body {
    set text [kosta::read_file $ptest::requirements_path]
    set phrase "Generator parameters are load C, load R, Cc, L and current budget"
    if {[string first $phrase $text] < 0} { error "the requirements do not say: $phrase" }
    regexp {Generator parameters are ([^.]+)\.} $text -> listed
    # The requirements' words for each parameter, and its name here.
    set names_of {{load C} load_c {load R} load_r Cc cc L l_min {current budget} current_budget}
    set listed [lmap word [split [string map {", " | " and " |} $listed] |] { dict get $names_of $word }]
    expr {[kosta::params::names] eq [list use {*}$listed pins] ? "equal" : "[kosta::params::names] vs use $listed pins"}
} -result equal

cleanupTests
