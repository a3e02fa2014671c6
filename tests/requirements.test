# The project's limits, supply, common mode, load, corner libraries and the
# bench conditions the requirements state (the 500 to 700 mV step, the noise
# band, the 0.1 % settling band, the gain of 1000 of the swing levels, the
# 50 kHz of PSRR+) against the KOSTA requirements, read from
# ../shared/references/ (CI keeps shared/ beside the clone).
#
# Each comparison is a proc in req:: that takes the requirements TEXT and
# returns the list of differences with the project's values: the rows of
# spec/sc_buffer_1p.spec (kosta::spec::read_table), the supply, common mode
# and bench conditions of spec/conditions.tcl, the load of variants/sc_buffer_1p.tcl
# (kosta::load_variant) and the libraries the benches load
# (kosta::sim::setup_text). Each proc is run on the real text, where it must
# find no difference, and on edited copies of the text, where it must name
# the edited item; so a check that ignores what it read fails here. The
# bench conditions are also changed on the project's side (the value in
# kosta::conditions::bench), where the real text must name them.
# The corner sections are checked against the kit's model files, and the
# typical corner against the project's own choice (the requirements name no
# temperature).
source [file join [file dirname [file normalize [info script]]] common.tcl]

set requirements_path [file join [file dirname $kosta_test_root] shared references kosta-requirements.md]

namespace eval req {
    variable variant sc_buffer_1p
    variable project_rows [kosta::spec::read_table [kosta::spec::table_path sc_buffer_1p]]
    # Stretch terms: the sentence holds them all; each is read by its own
    # pattern (sense, limit, unit), keyed by the project row it names.
    variable stretch_terms {
        psrr_dc       {PSRR\+ (above) ([0-9.]+) (dB) at DC}
        psrr_50k      {and (above) ([0-9.]+) (dB) at 50 kHz}
        noise_rms     {noise (under) ([0-9.]+) (uV rms)}
        settling_fast {settling (under) ([0-9.]+) (ns)}
        swing_low     {swing (within) ([0-9.]+) (V) of either rail}
        swing_high    {swing (within) ([0-9.]+) (V) of either rail}
    }
}

proc req::real_text {} {
    return [kosta::read_file $::requirements_path]
}

# A copy of text with the one occurrence of from replaced by to; an edit
# that does not find exactly one occurrence is an error, so that no test of
# an edited copy runs on an unedited one.
proc req::edit {text from to} {
    set count 0
    set at -1
    while {[set at [string first $from $text [expr {$at + 1}]]] >= 0} { incr count }
    if {$count != 1} { error "edit: '$from' occurs $count times in the requirements, not once" }
    return [string map [list $from $to] $text]
}

# Two numbers equal to within one part in 1e9.
proc req::same {a b} {
    return [expr {abs($a - $b) <= 1e-9 * max(abs($a), abs($b))}]
}

# The text of KOSTA requirements, section "Specification for sc_buffer_1p", up
# to "Release 3".
proc req::spec_section {text} {
    if {![regexp {Specification for sc_buffer_1p\.(.*?)\n\s*\nRelease 3} $text -> section]} {
        error "the KOSTA requirements have no section 'Specification for sc_buffer_1p' ending before Release 3"
    }
    return $section
}

# Binding rows: "- <text> at least|at most <number> <unit>[ at <condition>]".
proc req::binding_rows {text} {
    set rows {}
    foreach line [split [spec_section $text] \n] {
        if {![string match "- *" $line]} continue
        if {![regexp {^- (.+?) (at least|at most) ([0-9.]+) (\S+)(?: at (.*))?$} $line -> name sense limit unit condition]} {
            error "unparsed binding row in the requirements: '$line'"
        }
        lappend rows [list $name $sense $limit $unit $condition]
    }
    return $rows
}

# The project row whose text starts with the requirements' text, or "".
proc req::project_row {name} {
    variable project_rows
    foreach row $project_rows {
        if {[string first $name [dict get $row text]] == 0} { return $row }
    }
    return ""
}

# Differences of kind, sense, limit and unit between a project row and the
# values read from the requirements; label names the row in each.
proc req::row_diffs {label row kind sense limit unit} {
    set diffs {}
    foreach {field want} [list kind $kind sense $sense limit $limit unit $unit] {
        set have [dict get $row $field]
        if {$field eq "limit" ? $have != $want : $have ne $want} {
            lappend diffs "$label $field: project $have, requirements $want"
        }
    }
    return $diffs
}

# Binding rows: the same number in both, and each with the same sense,
# limit and unit.
proc req::binding_diffs {text} {
    variable project_rows
    set rows [binding_rows $text]
    set diffs {}
    set project_binding [llength [lsearch -all [lmap r $project_rows {dict get $r kind}] binding]]
    if {[llength $rows] != $project_binding} {
        lappend diffs "binding rows: project $project_binding, requirements [llength $rows]"
    }
    foreach req $rows {
        lassign $req name sense limit unit condition
        set row [project_row $name]
        if {$row eq ""} { lappend diffs "$name: no project row"; continue }
        lappend diffs {*}[row_diffs $name $row binding $sense $limit $unit]
    }
    return $diffs
}

# The stretch sentence of the specification section.
proc req::stretch_sentence {text} {
    if {![regexp {Stretch rows: (.*?)\.\s*$} [string trim [spec_section $text]] -> sentence]} {
        error "the KOSTA requirements have no 'Stretch rows:' sentence in 'Specification for sc_buffer_1p'"
    }
    return $sentence
}

# Stretch rows: each term of the sentence with the same sense, limit and
# unit as its project row.
proc req::stretch_diffs {text} {
    variable stretch_terms
    variable project_rows
    set sentence [stretch_sentence $text]
    set diffs {}
    dict for {name pattern} $stretch_terms {
        if {![regexp $pattern $sentence -> sense limit unit]} { lappend diffs "$name: not found in the requirements"; continue }
        set row [kosta::spec::row_of $project_rows $name]
        if {$row eq ""} { lappend diffs "$name: no project row"; continue }
        lappend diffs {*}[row_diffs $name $row stretch $sense $limit $unit]
    }
    return $diffs
}

# No project row beyond the requirements' binding rows and stretch terms.
proc req::extra_row_diffs {text} {
    variable stretch_terms
    variable project_rows
    set sentence [stretch_sentence $text]
    set named {}
    foreach req [binding_rows $text] {
        set row [project_row [lindex $req 0]]
        if {$row ne ""} { lappend named [dict get $row row] }
    }
    dict for {name pattern} $stretch_terms {
        if {[regexp $pattern $sentence]} { lappend named $name }
    }
    set diffs {}
    foreach row $project_rows {
        if {[dict get $row row] ni $named} { lappend diffs "[dict get $row row]: a project row the requirements do not have" }
    }
    return $diffs
}

# The supply: the supply current row's condition ("at 3.3 V") against the
# benches' supply and the condition in the project row's text.
proc req::supply_diffs {text} {
    set condition ""
    foreach req [binding_rows $text] {
        lassign $req name sense limit unit cond
        if {$name eq "supply current"} { set condition $cond }
    }
    if {![regexp {^([0-9.]+) V$} $condition -> volts]} {
        return [list "supply: the requirements' supply current row gives no supply ('$condition')"]
    }
    set diffs {}
    if {![same $kosta::conditions::supply $volts]} {
        lappend diffs "supply: project $kosta::conditions::supply V, requirements $volts V"
    }
    set row [project_row "supply current"]
    if {$row eq "" || [dict get $row text] ne "supply current at $condition"} {
        lappend diffs "supply current row text: project '[expr {$row eq "" ? "" : [dict get $row text]}]', requirements 'supply current at $condition'"
    }
    return $diffs
}

# The settling step ("a 0.1% settling transient on a 500 to 700 mV input
# step", KOSTA requirements, section "Release 2"): its levels against the
# benches' step_low and step_high, and its middle against the benches' input
# common mode.
proc req::common_mode_diffs {text} {
    if {![regexp {([0-9.]+) to ([0-9.]+) mV input step} $text -> low_mv high_mv]} {
        return [list "common mode: the requirements give no 'N to N mV input step'"]
    }
    set low [expr {$low_mv * 1e-3}]
    set high [expr {$high_mv * 1e-3}]
    set middle [expr {($low + $high) / 2.0}]
    set diffs {}
    if {![same $kosta::conditions::common_mode $middle]} {
        lappend diffs "common mode: project $kosta::conditions::common_mode V, requirements [format %g $middle] V (middle of the $low_mv to $high_mv mV step)"
    }
    foreach {name want} [list step_low $low step_high $high] {
        set have [bench_value $name]
        if {$have eq ""} { lappend diffs "$name: not among the project's bench conditions"; continue }
        if {![same $have $want]} { lappend diffs "$name: project $have V, requirements [format %g $want] V" }
    }
    return $diffs
}

# A bench condition of spec/conditions.tcl by name, or "" when there is none.
proc req::bench_value {name} {
    foreach {n value unit meaning} $kosta::conditions::bench {
        if {$n eq $name} { return $value }
    }
    return ""
}

# A frequency of the requirements ("10 kHz", "500 MHz") in Hz.
proc req::hertz {number unit} {
    return [expr {$number * [dict get {Hz 1 kHz 1e3 MHz 1e6 GHz 1e9} $unit]}]
}

# The bench conditions the KOSTA requirements state, read from their text,
# each against the value in spec/conditions.tcl (the benches and their
# independent decks both read it through setup.spice, so only this
# comparison ties it to the requirements): the noise band (".noise
# integrated from 10 kHz to 500 MHz", section "Release 2"), the settling band
# ("a 0.1% settling transient"), the gain that defines the swing levels ("at
# the gain-of-1000 points") and the frequency of the second PSRR+ term
# ("above 40 dB at 50 kHz", section "Specification for sc_buffer_1p").
# Returns a list of differences; a phrase not found is one.
proc req::bench_condition_diffs {text} {
    set freq {([0-9.]+) (Hz|kHz|MHz|GHz)}
    set wanted {}
    if {[regexp "\\.noise integrated from $freq to $freq" $text -> f1 u1 f2 u2]} {
        lappend wanted noise_fstart [hertz $f1 $u1] "noise band start ($f1 $u1)" \
            noise_fstop [hertz $f2 $u2] "noise band end ($f2 $u2)"
    } else {
        lappend wanted noise_fstart "" "the requirements give no '.noise integrated from F to F'" \
            noise_fstop "" "the requirements give no '.noise integrated from F to F'"
    }
    if {[regexp {a ([0-9.]+)% settling transient} $text -> percent]} {
        lappend wanted settle_band [expr {$percent / 100.0}] "settling band ($percent%)"
    } else {
        lappend wanted settle_band "" "the requirements give no 'a N% settling transient'"
    }
    if {[regexp {output swing at the gain-of-([0-9]+) points} $text -> gain]} {
        lappend wanted swing_gain $gain "swing gain ($gain)"
    } else {
        lappend wanted swing_gain "" "the requirements give no 'output swing at the gain-of-N points'"
    }
    if {[regexp "PSRR\\+ above \[0-9.\]+ dB at DC and above \[0-9.\]+ dB at $freq" [stretch_sentence $text] -> f u]} {
        lappend wanted psrr_freq [hertz $f $u] "second PSRR+ frequency ($f $u)"
    } else {
        lappend wanted psrr_freq "" "the requirements give no 'PSRR+ above N dB at DC and above N dB at F'"
    }
    set diffs {}
    foreach {name want what} $wanted {
        if {$want eq ""} { lappend diffs "$name: $what"; continue }
        set have [bench_value $name]
        if {$have eq ""} { lappend diffs "$name: not among the project's bench conditions"; continue }
        if {![same $have $want]} { lappend diffs "$name: project $have, requirements [format %g $want] ($what)" }
    }
    return $diffs
}

# The load of the variant: "sc_buffer_1p (1 pF)" or "(N pF in parallel with
# N kOhm)" (KOSTA requirements, section "Release 2"), against load_c and
# load_r of the variant.
proc req::load_diffs {text {variant ""}} {
    if {$variant eq ""} { set variant $req::variant }
    if {![regexp "$variant \\((\[^)\]*)\\)" $text -> load]} {
        return [list "$variant load: the requirements give none"]
    }
    if {![regexp {^([0-9.]+) pF(?: in parallel with ([0-9.]+) kOhm)?$} $load -> pf kohm]} {
        return [list "$variant load: unparsed load '$load' in the requirements"]
    }
    set want_c [expr {$pf * 1e-12}]
    set want_r [expr {$kohm eq "" ? "none" : $kohm * 1e3}]
    set params [kosta::load_params $variant]
    set have_c [dict get $params load_c]
    set have_r [dict get $params load_r]
    set diffs {}
    if {![same $have_c $want_c]} { lappend diffs "$variant load_c: project $have_c F, requirements [format %g $want_c] F" }
    if {($have_r eq "none") != ($want_r eq "none") || ($have_r ne "none" && ![same $have_r $want_r])} {
        lappend diffs "$variant load_r: project $have_r, requirements [expr {$want_r eq "none" ? "none" : [format %g $want_r]}]"
    }
    return $diffs
}

# The corner libraries: those the requirements name ("take corners from
# cornerMOShv, cornerRES and cornerCAP.lib") against the .lib lines of the
# benches' setup at each corner of spec/conditions.tcl.
proc req::corner_library_diffs {text} {
    variable variant
    if {![regexp {take corners from ([^.]+)\.lib} $text -> names]} {
        return [list "corner libraries: the requirements name none ('take corners from ... .lib')"]
    }
    set named {}
    foreach name [split [string map {{ and } ,} $names] ,] {
        lappend named "[string trim $name].lib"
    }
    set params [kosta::load_variant $variant]
    set diffs {}
    foreach corner [dict keys $kosta::conditions::corners] {
        set loaded {}
        foreach {- lib} [regexp -all -inline -line {^\.lib (\S+) } [kosta::sim::setup_text $variant $params $corner [kosta::sim::corner $corner]]] {
            lappend loaded $lib
        }
        foreach lib $named {
            if {$lib ni $loaded} { lappend diffs "corner $corner: the requirements name $lib, the benches do not load it" }
        }
        foreach lib $loaded {
            if {$lib ni $named} { lappend diffs "corner $corner: the benches load $lib, which the requirements do not name" }
        }
    }
    return $diffs
}

# ---------------------------------------------------------------- the real text

test requirements-readable-1 {the KOSTA requirements are beside the clone} -body {
    file readable $requirements_path
} -result 1

test requirements-binding-rows-1 {binding rows: as many as the requirements', each with the same sense, limit and unit} -body {
    req::binding_diffs [req::real_text]
} -result {}

test requirements-stretch-rows-1 {stretch rows: each term with the same sense, limit and unit} -body {
    req::stretch_diffs [req::real_text]
} -result {}

test requirements-row-count-1 {no project row beyond the requirements' binding rows and stretch terms} -body {
    req::extra_row_diffs [req::real_text]
} -result {}

test requirements-supply-1 {the benches' supply is the supply current row's condition} -body {
    req::supply_diffs [req::real_text]
} -result {}

test requirements-common-mode-1 {the settling step's levels and its middle (the common mode) are the benches'} -body {
    req::common_mode_diffs [req::real_text]
} -result {}

test requirements-bench-conditions-1 {the noise band, settling band, swing gain and PSRR+ frequency of the benches are the requirements'} -body {
    req::bench_condition_diffs [req::real_text]
} -result {}

test requirements-load-1 {sc_buffer_1p carries the requirements' load capacitor and load resistor (none)} -body {
    req::load_diffs [req::real_text]
} -result {}

test requirements-load-2 {line_drive_5p carries the requirements' load: 5 pF in parallel with 5 kOhm} -body {
    req::load_diffs [req::real_text] line_drive_5p
} -result {}

test requirements-variants-1 {the project's variants with a file are the two the requirements name (section "Release 2")} -body {
    set named [lsort [regexp -all -inline {\m[a-z]+_[a-z]+_[0-9]+p\M} [req::real_text]]]
    set files [lsort [lmap path [glob -directory [file join $kosta_test_root variants] *.tcl] { file rootname [file tail $path] }]]
    list [lsort -unique $named] $files
} -result {{line_drive_5p sc_buffer_1p} {line_drive_5p sc_buffer_1p}}

test requirements-corner-libraries-1 {the benches load the corner libraries the requirements name, and no other} -body {
    req::corner_library_diffs [req::real_text]
} -result {}

# ---------------------------------------------------------------- edited copies

test requirements-binding-edit-1 {a binding limit changed in a copy of the requirements is reported} -body {
    req::binding_diffs [req::edit [req::real_text] "DC gain at least 5000 V/V" "DC gain at least 6000 V/V"]
} -result {{DC gain limit: project 5000, requirements 6000}}

test requirements-binding-edit-2 {a binding sense changed in a copy is reported} -body {
    req::binding_diffs [req::edit [req::real_text] "0.1% settling at most 40 ns" "0.1% settling at least 40 ns"]
} -result {{0.1% settling sense: project at most, requirements at least}}

test requirements-binding-edit-3 {a binding row added to a copy is reported} -body {
    req::binding_diffs [req::edit [req::real_text] "- DC CMRR at least 60 dB" "- DC CMRR at least 60 dB\n- slew rate at least 50 V/us"]
} -result {{binding rows: project 6, requirements 7} {slew rate: no project row}}

test requirements-stretch-edit-1 {a stretch limit changed in a copy is reported} -body {
    req::stretch_diffs [req::edit [req::real_text] "noise under 400 uV rms" "noise under 300 uV rms"]
} -result {{noise_rms limit: project 400, requirements 300}}

test requirements-stretch-edit-2 {a stretch unit changed in a copy is reported} -body {
    req::stretch_diffs [req::edit [req::real_text] "above 40 dB at 50 kHz" "above 40 dBc at 50 kHz"]
} -result {{psrr_50k: not found in the requirements}}

test requirements-row-count-edit-1 {a stretch term removed from a copy leaves its project row beyond the requirements} -body {
    req::extra_row_diffs [req::edit [req::real_text] "noise under 400 uV rms, " ""]
} -result {{noise_rms: a project row the requirements do not have}}

test requirements-supply-edit-1 {the supply changed in a copy is reported} -body {
    req::supply_diffs [req::edit [req::real_text] "at most 750 uA at 3.3 V" "at most 750 uA at 3.0 V"]
} -result {{supply: project 3.3 V, requirements 3.0 V} {supply current row text: project 'supply current at 3.3 V', requirements 'supply current at 3.0 V'}}

test requirements-common-mode-edit-1 {"500 to 700 mV" changed to "400 to 700 mV" in a copy: the common mode and the low level are reported} -body {
    req::common_mode_diffs [req::edit [req::real_text] "500 to 700 mV" "400 to 700 mV"]
} -result {{common mode: project 0.6 V, requirements 0.55 V (middle of the 400 to 700 mV step)} {step_low: project 0.5 V, requirements 0.4 V}}

test requirements-common-mode-edit-2 {"500 to 700 mV" changed to "500 to 900 mV" in a copy: the common mode and the high level are reported} -body {
    req::common_mode_diffs [req::edit [req::real_text] "500 to 700 mV" "500 to 900 mV"]
} -result {{common mode: project 0.6 V, requirements 0.7 V (middle of the 500 to 900 mV step)} {step_high: project 0.7 V, requirements 0.9 V}}

test requirements-bench-conditions-edit-1 {the noise band's end changed to 50 MHz in a copy is reported} -body {
    req::bench_condition_diffs [req::edit [req::real_text] "from 10 kHz to 500 MHz" "from 10 kHz to 50 MHz"]
} -result {{noise_fstop: project 500e6, requirements 5e+07 (noise band end (50 MHz))}}

test requirements-bench-conditions-edit-2 {the noise band's start changed to 1 kHz in a copy is reported} -body {
    req::bench_condition_diffs [req::edit [req::real_text] "from 10 kHz to 500 MHz" "from 1 kHz to 500 MHz"]
} -result {{noise_fstart: project 10e3, requirements 1000 (noise band start (1 kHz))}}

test requirements-bench-conditions-edit-3 {the settling band changed to 0.2% in a copy is reported} -body {
    req::bench_condition_diffs [req::edit [req::real_text] "a 0.1% settling transient" "a 0.2% settling transient"]
} -result {{settle_band: project 1e-3, requirements 0.002 (settling band (0.2%))}}

test requirements-bench-conditions-edit-4 {the swing's gain changed to 100 in a copy is reported} -body {
    req::bench_condition_diffs [req::edit [req::real_text] "gain-of-1000 points" "gain-of-100 points"]
} -result {{swing_gain: project 1000, requirements 100 (swing gain (100))}}

test requirements-bench-conditions-edit-5 {the second PSRR+ frequency changed to 100 kHz in a copy is reported} -body {
    req::bench_condition_diffs [req::edit [req::real_text] "above 40 dB at 50 kHz" "above 40 dB at 100 kHz"]
} -result {{psrr_freq: project 50e3, requirements 100000 (second PSRR+ frequency (100 kHz))}}

test requirements-bench-conditions-edit-6 {the noise sentence removed from a copy is reported, not passed} -body {
    req::bench_condition_diffs [req::edit [req::real_text] ".noise integrated from" "noise from"]
} -result {{noise_fstart: the requirements give no '.noise integrated from F to F'} {noise_fstop: the requirements give no '.noise integrated from F to F'}}

# The project's side: a condition of spec/conditions.tcl changed (the damage
# the review applied) is reported against the real text.
proc req::with_bench_value {name value script} {
    set saved $kosta::conditions::bench
    set at [lsearch -exact $kosta::conditions::bench $name]
    if {$at < 0 || $at % 4} { error "no bench condition $name" }
    lset kosta::conditions::bench [expr {$at + 1}] $value
    try { uplevel 1 $script } finally { set kosta::conditions::bench $saved }
}

test requirements-bench-conditions-project-1 {noise_fstop set to 50 MHz in the project's conditions is reported} -body {
    req::with_bench_value noise_fstop 50e6 { req::bench_condition_diffs [req::real_text] }
} -result {{noise_fstop: project 50e6, requirements 5e+08 (noise band end (500 MHz))}}

test requirements-bench-conditions-project-2 {settle_band set to 2e-3 in the project's conditions is reported} -body {
    req::with_bench_value settle_band 2e-3 { req::bench_condition_diffs [req::real_text] }
} -result {{settle_band: project 2e-3, requirements 0.001 (settling band (0.1%))}}

test requirements-bench-conditions-project-3 {swing_gain set to 999 and psrr_freq to 40e3 in the project's conditions are each reported} -body {
    list [req::with_bench_value swing_gain 999 { req::bench_condition_diffs [req::real_text] }] \
         [req::with_bench_value psrr_freq 40e3 { req::bench_condition_diffs [req::real_text] }]
} -result {{{swing_gain: project 999, requirements 1000 (swing gain (1000))}} {{psrr_freq: project 40e3, requirements 50000 (second PSRR+ frequency (50 kHz))}}}

test requirements-bench-conditions-project-4 {step_low set to 0.45 V in the project's conditions is reported (the 500 to 700 mV step)} -body {
    req::with_bench_value step_low 0.45 { req::common_mode_diffs [req::real_text] }
} -result {{step_low: project 0.45 V, requirements 0.5 V}}

test requirements-load-edit-1 {"(1 pF)" changed to "(2 pF)" in a copy is reported} -body {
    req::load_diffs [req::edit [req::real_text] "sc_buffer_1p (1 pF)" "sc_buffer_1p (2 pF)"]
} -result {{sc_buffer_1p load_c: project 1e-12 F, requirements 2e-12 F}}

test requirements-load-edit-2 {a load resistor added to sc_buffer_1p in a copy is reported} -body {
    req::load_diffs [req::edit [req::real_text] "sc_buffer_1p (1 pF)" "sc_buffer_1p (1 pF in parallel with 5 kOhm)"]
} -result {{sc_buffer_1p load_r: project none, requirements 5000}}

test requirements-load-edit-3 {"5 kOhm" of line_drive_5p changed to "6 kOhm" in a copy is reported} -body {
    req::load_diffs [req::edit [req::real_text] "(5 pF in parallel with 5 kOhm)" "(5 pF in parallel with 6 kOhm)"] line_drive_5p
} -result {{line_drive_5p load_r: project 5e3, requirements 6000}}

test requirements-load-edit-4 {line_drive_5p's "5 pF" changed to "4 pF" in a copy is reported} -body {
    req::load_diffs [req::edit [req::real_text] "(5 pF in parallel with 5 kOhm)" "(4 pF in parallel with 5 kOhm)"] line_drive_5p
} -result {{line_drive_5p load_c: project 5e-12 F, requirements 4e-12 F}}

test requirements-corner-libraries-edit-1 {cornerRES dropped from a copy's list of corner libraries is reported} -body {
    req::corner_library_diffs [req::edit [req::real_text] "cornerMOShv, cornerRES and cornerCAP.lib" "cornerMOShv and cornerCAP.lib"]
} -result [lmap corner [kosta::spec::corner_set] {set _ "corner $corner: the benches load cornerRES.lib, which the requirements do not name"}]

test requirements-corner-libraries-edit-2 {a corner library renamed in a copy is reported both ways} -body {
    req::corner_library_diffs [req::edit [req::real_text] "cornerMOShv, cornerRES" "cornerMOSlv, cornerRES"]
} -result [concat {*}[lmap corner [kosta::spec::corner_set] {list \
    "corner $corner: the requirements name cornerMOSlv.lib, the benches do not load it" \
    "corner $corner: the benches load cornerMOShv.lib, which the requirements do not name"}]]

test requirements-edit-unfound-1 {an edit that finds nothing is an error, not an unedited copy} -body {
    req::edit [req::real_text] "500 to 800 mV" "400 to 800 mV"
} -returnCodes error -result {edit: '500 to 800 mV' occurs 0 times in the requirements, not once}

# ---------------------------------------------------------------- the kit

test requirements-corner-sections-1 {each corner names sections that exist in cornerMOShv, cornerRES and cornerCAP.lib} -body {
    set models [file join [kosta::kit_dir] libs.tech ngspice models]
    set missing {}
    dict for {corner set} $kosta::conditions::corners {
        foreach {key file} {mos cornerMOShv.lib res cornerRES.lib cap cornerCAP.lib} {
            set section [dict get $set $key]
            if {![regexp -line "^\\.LIB $section\$" [kosta::read_file [file join $models $file]]]} {
                lappend missing "$corner: $section not in $file"
            }
        }
    }
    set missing
} -result {}

# The requirements name no temperature: 27 C is the project's typical corner.
test requirements-corner-typical-1 {the typical corner pairs mos_tt with res_typ and cap_typ at 27 C} -body {
    dict get $kosta::conditions::corners tt
} -result {mos mos_tt res res_typ cap cap_typ temp 27}

test requirements-kit-name-1 {a kit root without the kit (the made-up name nokit) is refused} -body {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [file join [kosta_test::scratch kit-nokit] nokit]
    try { kosta::kit_dir } finally { set ::env(PDK_ROOT) $saved }
} -returnCodes error -result "kit ihp-sg13g2 is not under \$PDK_ROOT ([file join [kosta::build_dir tests kit-nokit] nokit]): no folder [file join [kosta::build_dir tests kit-nokit] nokit ihp-sg13g2]"

cleanupTests
