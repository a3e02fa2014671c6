# The project's limits, supply, temperature and corner sets against the KOSTA
# requirements, read from ../shared/references/ (CI keeps shared/ beside the clone).
source [file join [file dirname [file normalize [info script]]] common.tcl]

set requirements_path [file join [file dirname $kosta_test_root] shared references kosta-requirements.md]

proc requirements_text {} {
    return [kosta::read_file $::requirements_path]
}

# The text of one "Specification for ..." section, up to the next release heading.
proc spec_section {text} {
    if {![regexp {Specification for sc_buffer_1p\.(.*?)\n\s*\nRelease 3} $text -> section]} {
        error "the KOSTA requirements have no section 'Specification for sc_buffer_1p' ending before Release 3"
    }
    return $section
}

# Binding rows: "- <text> at least|at most <number> <unit>[ at <condition>]".
proc binding_rows {section} {
    set rows {}
    foreach line [split $section \n] {
        if {![string match "- *" $line]} continue
        if {![regexp {^- (.+?) (at least|at most) ([0-9.]+) (\S+)(?: at (.*))?$} $line -> text sense limit unit condition]} {
            error "unparsed binding row in the requirements: '$line'"
        }
        lappend rows [list $text $sense $limit $unit $condition]
    }
    return $rows
}

set project_rows [kosta::spec::read_table [kosta::spec::table_path sc_buffer_1p]]
proc project_row {text} {
    foreach row $::project_rows {
        if {[string match "$text*" [dict get $row text]]} { return $row }
    }
    error "no project row for '$text'"
}

test requirements-readable-1 {the KOSTA requirements are beside the clone} -body {
    file readable $requirements_path
} -result 1

test requirements-binding-count-1 {six binding rows in the requirements and six in spec/sc_buffer_1p.spec} -body {
    list [llength [binding_rows [spec_section [requirements_text]]]] \
         [llength [lsearch -all -index 1 [lmap r $project_rows {list [dict get $r row] [dict get $r kind]}] binding]]
} -result {6 6}

test requirements-binding-rows-1 {every binding row: same sense, limit and unit as the requirements} -body {
    set diffs {}
    foreach req [binding_rows [spec_section [requirements_text]]] {
        lassign $req text sense limit unit condition
        set row [project_row $text]
        foreach {field want} [list kind binding sense $sense limit $limit unit $unit] {
            set have [dict get $row $field]
            if {$field eq "limit" ? $have != $want : $have ne $want} { lappend diffs "$text $field: project $have, requirements $want" }
        }
    }
    set diffs
} -result {}

test requirements-supply-1 {the supply of the benches is the supply current row's condition (3.3 V)} -body {
    foreach req [binding_rows [spec_section [requirements_text]]] {
        lassign $req text sense limit unit condition
        if {$text eq "supply current"} { set want $condition }
    }
    list $want [format %.1f $kosta::conditions::supply]
} -result {{3.3 V} 3.3}

# Stretch rows are one sentence; each term is read by its own pattern.
test requirements-stretch-rows-1 {every stretch row: same sense, limit and unit as the requirements} -body {
    set text [spec_section [requirements_text]]
    if {![regexp {Stretch rows: (.*?)\.\s*$} [string trim $text] -> sentence]} { error "no stretch sentence" }
    set terms {
        psrr_dc       {PSRR\+ (above) ([0-9.]+) (dB) at DC}
        psrr_50k      {and (above) ([0-9.]+) (dB) at 50 kHz}
        noise_rms     {noise (under) ([0-9.]+) (uV rms)}
        settling_fast {settling (under) ([0-9.]+) (ns)}
        swing_low     {swing (within) ([0-9.]+) (V) of either rail}
        swing_high    {swing (within) ([0-9.]+) (V) of either rail}
    }
    set diffs {}
    dict for {name pattern} $terms {
        if {![regexp $pattern $sentence -> sense limit unit]} { lappend diffs "$name: not found in the requirements"; continue }
        foreach row $project_rows {
            if {[dict get $row row] ne $name} continue
            foreach {field want} [list kind stretch sense $sense limit $limit unit $unit] {
                set have [dict get $row $field]
                if {$field eq "limit" ? $have != $want : $have ne $want} { lappend diffs "$name $field: project $have, requirements $want" }
            }
        }
    }
    set diffs
} -result {}

test requirements-row-count-1 {no project row beyond the requirements' six binding and six stretch terms} -body {
    llength $project_rows
} -result 12

test requirements-common-mode-1 {the common mode is the middle of the 500 to 700 mV step} -body {
    regexp {500 to 700 mV input step} [requirements_text]
    format %.3f $kosta::conditions::common_mode
} -result 0.600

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

test requirements-corner-typical-1 {the typical corner pairs mos_tt with res_typ and cap_typ at 27 C} -body {
    dict get $kosta::conditions::corners tt
} -result {mos mos_tt res res_typ cap cap_typ temp 27}

test requirements-corner-libraries-1 {the requirements name the three corner libraries the benches load} -body {
    set text [requirements_text]
    list [regexp {cornerMOShv, cornerRES and cornerCAP\.lib} $text] \
         [regexp {cornerMOShv\.lib .*cornerRES\.lib .*cornerCAP\.lib} \
              [kosta::sim::setup_text sc_buffer_1p [kosta::load_variant sc_buffer_1p] tt]]
} -result {1 1}

test requirements-load-1 {sc_buffer_1p carries the requirements' 1 pF load and no load resistor} -body {
    regexp {sc_buffer_1p \(1 pF\)} [requirements_text]
    set variant [kosta::load_variant sc_buffer_1p]
    list [dict get $variant load_c] [dict get $variant load_r]
} -result {1e-12 none}

test requirements-kit-name-1 {a wrong kit name is refused} -body {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [file join [kosta_test::scratch kit-nokit] nokit]
    try { kosta::kit_dir } finally { set ::env(PDK_ROOT) $saved }
} -returnCodes error -match glob -result {*missing*}

cleanupTests
