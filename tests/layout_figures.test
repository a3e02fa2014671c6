# Layout figures (lib/layout_figures.tcl, issue 14): printed by the check in a
# section that gates nothing; a missing or unparsed input fails the check.
# And the PNG of the layout (layout/render_layout.py).
#
# Real text: tests/cases/layout_figures/<design>.magic.log and
# <design>.conly.spice, copied from a main job's build (build/<design>/layout/
# magic.log, build/<design>/pex/conly/<design>.conly.spice) of the layout of
# issue 14; and one real layout per design drawn by Magic in this file's own
# build folder (the repository's build/ and docs/ stay as the main job left
# them).
source [file join [file dirname [file normalize [info script]]] common.tcl]
# Until lib/kosta.tcl sources it (layout-figures-sourced-1 holds that).
if {![namespace exists ::kosta::layout_figures]} {
    source [file join $kosta_test_root lib layout_figures.tcl]
}

set ::env(KOSTA_BUILD) [kosta::fresh_dir [kosta::build_dir tests [file rootname [file tail [info script]]]_build]]

namespace eval lf_test {
    variable cases [file join $::kosta_test_root tests cases layout_figures]
}

proc lf_test::case_text {name} {
    variable cases
    return [kosta::read_file [file join $cases $name]]
}

# A scratch build with the real inputs of variant, then edit (a command
# prefix called with {kind text}, kind log or conly, returning the new text;
# "" leaves both); returns the build folder.
proc lf_test::build {name variant {edit {}}} {
    set build [kosta_test::scratch lf-$name]
    kosta_test::write_layout_inputs $build $variant
    if {$edit ne ""} {
        set log [file join $build $variant layout magic.log]
        set conly [file join $build $variant pex conly $variant.conly.spice]
        kosta::write_file $log [{*}$edit log [kosta::read_file $log]]
        kosta::write_file $conly [{*}$edit conly [kosta::read_file $conly]]
    }
    return $build
}

# {lines reasons} of the section on a build folder.
proc lf_test::section {build variant} {
    return [kosta_test::with_build $build { kosta::layout_figures::section $variant }]
}

# The printed line that starts with prefix (after its indent), or "".
proc lf_test::line {lines prefix} {
    foreach line $lines {
        if {[string first $prefix [string trimleft $line]] == 0} { return [string trimleft $line] }
    }
    return ""
}

# A conly netlist of its own: capacitors given as {a b fF ...}.
proc lf_test::netlist {variant caps} {
    set text "* written by tests/layout_figures.test\n.subckt $variant inp inn out vdd vss ibias\n"
    set n 0
    foreach {a b value} $caps { append text "C[incr n] $a $b ${value}f\n" }
    append text ".ends\n"
    return $text
}

# --- magic.log -----------------------------------------------------------------

test layout-figures-sourced-1 {lib/kosta.tcl sources lib/layout_figures.tcl (the check calls it)} -body {
    set script [file join [kosta_test::scratch lf-sourced] probe.tcl]
    kosta::write_file $script "source [list [file join $kosta_test_root lib kosta.tcl]]\nputs \[namespace exists ::kosta::layout_figures\]\n"
    exec tclsh $script
} -result 1

foreach {variant ring pair_routes} {
    sc_buffer_1p  {222.76 64.14} {inp {metal2 12.0 metal3 13.63} inn {metal2 8.4 metal3 13.63}}
    line_drive_5p {245.72 73.64} {inp {metal2 6.0 metal3 6.07} inn {metal2 4.2 metal3 6.07}}
} {
    test layout-figures-log-real-$variant "the real magic.log of $variant: the outer ring, the rows and the pair's routes" -body {
        set parsed [kosta::layout_figures::parse_log [lf_test::case_text $variant.magic.log] $variant]
        set routes [dict get $parsed routes pair]
        list [dict get $parsed ring] [lsort [dict keys [dict get $parsed rows]]] \
            [dict create inp [dict get $routes inp] inn [dict get $routes inn]]
    } -result [list $ring {load pair} $pair_routes]
}

# Each damage to the real log of sc_buffer_1p, and the error it must give.
set ring_line "KOSTA layout sc_buffer_1p ring 222.76 x 64.14 um"
foreach {case from to expected} [list \
    ring-by        $ring_line "KOSTA layout sc_buffer_1p ring 222.76 by 64.14 um" {*line *: unparsed ring line*} \
    ring-word      $ring_line "KOSTA layout sc_buffer_1p ring 222.76 x wide um"   {*ring height: 'wide' is not a positive number*} \
    ring-zero      $ring_line "KOSTA layout sc_buffer_1p ring 0 x 64.14 um"       {*ring width: '0' is not a positive number*} \
    ring-cut       $ring_line "KOSTA layout sc_buffer_1p ring 222.76 x"            {*unparsed ring line*} \
    ring-other     $ring_line "KOSTA layout line_drive_5p ring 222.76 x 64.14 um" {*the ring line is of variant line_drive_5p, not sc_buffer_1p*} \
    ring-twice     $ring_line "$ring_line\n$ring_line"                           {*a second ring line*} \
    ring-missing   $ring_line ""                                                 {*has no line 'KOSTA layout sc_buffer_1p ring W x H um'*} \
    not-written    "KOSTA layout written" "KOSTA layout stopped"                 {*no line 'KOSTA layout written': the layout stage did not finish*} \
    route-unit     "KOSTA layout route pair inp metal2 12.00 um" "KOSTA layout route pair inp metal2 12.00"      {*unparsed route line*} \
    route-length   "KOSTA layout route pair inp metal2 12.00 um" "KOSTA layout route pair inp metal2 twelve um"  {*route length 'twelve' is not a number*} \
    route-nan      "KOSTA layout route pair inp metal2 12.00 um" "KOSTA layout route pair inp metal2 NaN um"     {*route length 'NaN' is not a number*} \
    route-twice    "KOSTA layout route pair inp metal2 12.00 um" "KOSTA layout route pair inp metal2 12.00 um\nKOSTA layout route pair inp metal2 12.00 um" {*route pair inp metal2 is given twice*} \
    row-cut        "KOSTA layout row pair pattern DABBAABBAD pitch 1.89 um" "KOSTA layout row pair pattern DABBAABBAD" {*unparsed row line*} \
    row-pitch      "KOSTA layout row pair pattern DABBAABBAD pitch 1.89 um" "KOSTA layout row pair pattern DABBAABBAD pitch -1 um" {*pitch: '-1' is not a positive number*} \
] {
    test layout-figures-log-damaged-$case "magic.log damaged ($case) is an error naming why" -body {
        set text [lf_test::case_text sc_buffer_1p.magic.log]
        if {[string first $from $text] < 0} { error "the real log has no '$from'" }
        kosta::layout_figures::parse_log [string map [list $from $to] $text] sc_buffer_1p
    } -returnCodes error -match glob -result $expected
}

test layout-figures-log-missing-1 {a missing magic.log is an error naming it} -body {
    kosta_test::with_build [kosta_test::scratch lf-nolog] { kosta::layout_figures::read_log sc_buffer_1p }
} -returnCodes error -match glob -result {file */sc_buffer_1p/layout/magic.log is missing or unreadable}

test layout-figures-log-empty-1 {an empty magic.log is an error} -body {
    kosta::layout_figures::parse_log "" sc_buffer_1p
} -returnCodes error -match glob -result {*has no line 'KOSTA layout sc_buffer_1p ring W x H um'*}

# --- the layout before issue 14 -------------------------------------------------

test layout-figures-before-real-1 {spec/layout_before.tcl: the rings measured at commit bf3c5a9 with make all} -body {
    kosta::layout_figures::read_before
} -result {commit bf3c5a9 how {make all} rings {sc_buffer_1p {228.52 72.92} line_drive_5p {247.52 81.22}}}

foreach {case text expected} {
    unknown  "measured bf3c5a9 {make all}\nring sc_buffer_1p 228.52 72.92\nexec rm -rf /\n" {*cannot be read: invalid command name "exec"*}
    nomeasured "ring sc_buffer_1p 228.52 72.92\n"                                {*does not say where it was measured*}
    noring   "measured bf3c5a9 {make all}\n"                                     {*holds no ring*}
    negative "measured bf3c5a9 {make all}\nring sc_buffer_1p -228.52 72.92\n"    {*ring sc_buffer_1p width: '-228.52' is not a positive number*}
    word     "measured bf3c5a9 {make all}\nring sc_buffer_1p 228.52 tall\n"      {*ring sc_buffer_1p height: 'tall' is not a positive number*}
    twice    "measured bf3c5a9 {make all}\nring sc_buffer_1p 1 2\nring sc_buffer_1p 1 2\n" {*variant sc_buffer_1p is given twice*}
    cut      "measured bf3c5a9 {make all}\nring sc_buffer_1p 228.52\n"           {*cannot be read: wrong # args*}
    braces   "measured bf3c5a9 \{make all\nring sc_buffer_1p 228.52 72.92\n"     {*cannot be read: missing close-brace*}
} {
    test layout-figures-before-damaged-$case "spec/layout_before.tcl damaged ($case) is an error naming the file" -body {
        set path [kosta::write_file [file join [kosta_test::scratch lf-before-$case] layout_before.tcl] $text]
        kosta::layout_figures::read_before $path
    } -returnCodes error -match glob -result $expected
}

test layout-figures-before-missing-1 {a missing spec/layout_before.tcl is an error naming it} -body {
    kosta::layout_figures::read_before [file join [kosta_test::scratch lf-before-none] layout_before.tcl]
} -returnCodes error -match glob -result {file */layout_before.tcl is missing or unreadable}

# --- the area change, on unequal inputs both ways --------------------------------

test layout-figures-area-shrink-1 {a block narrower and lower than before: every change negative} -body {
    set c [kosta::layout_figures::area_change {20.0 10.0} {16.0 8.0}]
    list [dict get $c area] [dict get $c before_area] [dict get $c d_width] [dict get $c d_height] \
        [dict get $c d_area] [format %.4f [dict get $c percent]]
} -result {128.0 200.0 -4.0 -2.0 -72.0 -36.0000}

test layout-figures-area-grow-1 {the same two blocks the other way: every change positive, relative to the smaller} -body {
    set c [kosta::layout_figures::area_change {16.0 8.0} {20.0 10.0}]
    list [dict get $c area] [dict get $c before_area] [dict get $c d_width] [dict get $c d_height] \
        [dict get $c d_area] [format %.4f [dict get $c percent]]
} -result {200.0 128.0 4.0 2.0 72.0 56.2500}

test layout-figures-area-mixed-1 {wider but lower: width and height change in opposite senses, the area by their product} -body {
    set c [kosta::layout_figures::area_change {10.0 10.0} {12.5 6.0}]
    list [dict get $c d_width] [dict get $c d_height] [dict get $c d_area] [format %.2f [dict get $c percent]]
} -result {2.5 -4.0 -25.0 -25.00}

# --- capacitance per net -----------------------------------------------------

# The test's own reading of a conly netlist: per net, the sum of the values of
# the C lines with a plate on it (SPICE f and p suffixes), and the part to vss.
proc lf_test::own_sums {text net} {
    set total 0.0
    set ground 0.0
    foreach line [split $text \n] {
        if {![regexp {^C\S*\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)([fp]?)} $line -> a b number suffix]} continue
        if {$net ni [list $a $b] || $a eq $b} continue
        set value [expr {$number * ($suffix eq "f" ? 1e-15 : ($suffix eq "p" ? 1e-12 : 1.0))}]
        set total [expr {$total + $value}]
        if {"vss" in [list $a $b]} { set ground [expr {$ground + $value}] }
    }
    return [list $total $ground]
}

foreach variant {sc_buffer_1p line_drive_5p} {
    test layout-figures-cap-real-$variant "the real capacitance-only netlist of $variant: each net's total and part to vss equal the test's own sums of its C lines" -body {
        set text [lf_test::case_text $variant.conly.spice]
        set path [kosta::write_file [file join [kosta_test::scratch lf-cap-$variant] $variant.conly.spice] $text]
        set caps [kosta::layout_figures::net_capacitance [kosta::layout_figures::read_conly $variant $path] {stage1 mirror inp inn tail}]
        set bad {}
        foreach net {stage1 mirror inp inn tail} {
            lassign [lf_test::own_sums $text $net] total ground
            set c [dict get $caps $net]
            if {abs([dict get $c total] - $total) > 1e-20 || abs([dict get $c ground] - $ground) > 1e-20
                || abs([dict get $c total] - [dict get $c ground] - [dict get $c supply] - [dict get $c other]) > 1e-20
                || $total <= 0} {
                lappend bad "$net [dict get $c total] against $total, ground [dict get $c ground] against $ground"
            }
        }
        set bad
    } -result {}
}

test layout-figures-cap-split-1 {a capacitor between two listed nets counts in both; vss is ground, vdd supply, any other net coupling; one inside a net is not counted} -body {
    set netlist [kosta::pex::parse_netlist [kosta::write_file [file join [kosta_test::scratch lf-split] n.spice] \
        [lf_test::netlist sc_buffer_1p {inp inn 1 inp vss 2 inp vdd 4 inp out 8 inn vss 16 inp.n1 inp.n2 32}]]]
    set caps [kosta::layout_figures::net_capacitance $netlist {inp inn}]
    lmap net {inp inn} {
        set c [dict get $caps $net]
        lmap key {total ground supply other} { expr {round([dict get $c $key] * 1e15)} }
    }
} -result {{15 2 4 9} {17 16 0 1}}

foreach {case edit expected} {
    no-inn     {string map {" inn " " a_1_2# "}}                 {*net inn is on no capacitor*}
    cut        {string map {".ends" ""}}                          {*has no .ends: cut short*}
    garbled    {string map {"C0 " "C0 inp "}}                     {*unparsed line*}
    value      {apply {{text} { regsub {(\nC\d+ \S+ \S+ )\S+} $text {\1twelve} }}} {*'twelve' is not a SPICE number*}
    nan        {string map {"C0 inp inn 2.63167f" "C0 inp inn NaN"}}  {*line 'C0 inp inn NaN': floating point value is Not a Number*}
    inf        {string map {"C0 inp inn 2.63167f" "C0 inp inn Inf"}}  {*capacitor C0: 'Inf' is not a finite capacitance*}
    subckt     {string map {".subckt sc_buffer_1p" ".subckt other"}} {*holds subcircuit 'other', not sc_buffer_1p*}
} {
    test layout-figures-cap-damaged-$case "a capacitance-only netlist damaged ($case) is an error naming why" -body {
        set text [{*}$edit [lf_test::case_text sc_buffer_1p.conly.spice]]
        set path [kosta::write_file [file join [kosta_test::scratch lf-cap-$case] c.spice] $text]
        kosta::layout_figures::net_capacitance [kosta::layout_figures::read_conly sc_buffer_1p $path] {stage1 mirror inp inn tail}
    } -returnCodes error -match glob -result $expected
}

test layout-figures-cap-missing-1 {a missing capacitance-only netlist is an error naming kosta pex} -body {
    kosta_test::with_build [kosta_test::scratch lf-cap-none] { kosta::layout_figures::read_conly sc_buffer_1p }
} -returnCodes error -match glob -result {the capacitance-only extraction */pex/conly/sc_buffer_1p.conly.spice is missing (kosta pex sc_buffer_1p makes it)}

# --- inp against inn, both orders ----------------------------------------------

# Unequal inputs, then the same with the two nets' figures swapped: the
# printed comparison follows the nets (a section that printed them in place
# of each other, or took the difference the other way, fails one of the two).
foreach {order caps total_line ground_line row_inp row_inn} {
    inp-larger {inp vss 3 inn vss 2 inp vdd 5 inn vdd 1 inp inn 0.5 stage1 vss 1 mirror vss 1 tail vss 1}
        {inp against inn, total: inp 8.500 fF, inn 3.500 fF, inp - inn +5.000 fF, inp/inn 2.429}
        {inp against inn, to vss: inp 3.000 fF, inn 2.000 fF, inp - inn +1.000 fF, inp/inn 1.500}
        {inp 8.500 3.000 5.000 0.500} {inn 3.500 2.000 1.000 0.500}
    inn-larger {inn vss 3 inp vss 2 inn vdd 5 inp vdd 1 inp inn 0.5 stage1 vss 1 mirror vss 1 tail vss 1}
        {inp against inn, total: inp 3.500 fF, inn 8.500 fF, inp - inn -5.000 fF, inp/inn 0.412}
        {inp against inn, to vss: inp 2.000 fF, inn 3.000 fF, inp - inn -1.000 fF, inp/inn 0.667}
        {inp 3.500 2.000 1.000 0.500} {inn 8.500 3.000 5.000 0.500}
} {
    test layout-figures-pair-cap-$order "inp against inn ($order): the printed difference and ratio, and each net's table row, follow the nets" -body {
        set build [lf_test::build pair-cap-$order sc_buffer_1p]
        kosta::write_file [file join $build sc_buffer_1p pex conly sc_buffer_1p.conly.spice] [lf_test::netlist sc_buffer_1p $caps]
        lassign [lf_test::section $build sc_buffer_1p] lines reasons
        list $reasons [lf_test::line $lines "inp against inn, total:"] [lf_test::line $lines "inp against inn, to vss:"] \
            [regexp -all -inline {\S+} [lf_test::line $lines "inp "]] [regexp -all -inline {\S+} [lf_test::line $lines "inn "]]
    } -result [list {} $total_line $ground_line $row_inp $row_inn]
}

foreach {order inp inn line} {
    inp-longer {12.00 13.63} {8.40 13.63}  {routes inside row pair: inp 25.63 um, inn 22.03 um, inp - inn +3.60 um, inp/inn 1.163}
    inn-longer {8.40 13.63}  {12.00 13.63} {routes inside row pair: inp 22.03 um, inn 25.63 um, inp - inn -3.60 um, inp/inn 0.860}
} {
    test layout-figures-pair-routes-$order "the pair's route lengths ($order): the printed comparison follows the nets" -body {
        set text [lf_test::case_text sc_buffer_1p.magic.log]
        set text [string map [list \
            "route pair inp metal2 12.00 um" "route pair inp metal2 [lindex $inp 0] um" \
            "route pair inp metal3 13.63 um" "route pair inp metal3 [lindex $inp 1] um" \
            "route pair inn metal2 8.40 um" "route pair inn metal2 [lindex $inn 0] um" \
            "route pair inn metal3 13.63 um" "route pair inn metal3 [lindex $inn 1] um"] $text]
        set build [lf_test::build pair-routes-$order sc_buffer_1p]
        kosta::write_file [file join $build sc_buffer_1p layout magic.log] $text
        lassign [lf_test::section $build sc_buffer_1p] lines reasons
        list $reasons [lf_test::line $lines "routes inside row pair:"]
    } -result [list {} $line]
}

test layout-figures-pair-routes-none-1 {a magic.log without any route of inn fails, naming the net} -body {
    set build [lf_test::build routes-none sc_buffer_1p [list apply {{kind text} {
        if {$kind ne "log"} { return $text }
        return [join [lsearch -all -inline -not -regexp [split $text \n] {KOSTA layout route \S+ inn }] \n]
    }}]]
    lindex [lf_test::section $build sc_buffer_1p] 1
} -result {{layout figures: magic.log has no route of inn inside any row ('KOSTA layout route ROW inn LAYER LENGTH um')}}

# --- the printed section ------------------------------------------------------

test layout-figures-section-real-1 {sc_buffer_1p on the real inputs: the heading (gates nothing, where each figure comes from) and every figure line} -body {
    set build [lf_test::build section sc_buffer_1p]
    set output [kosta_test::capture_stdout {
        set reasons [kosta_test::with_build $build { kosta::layout_figures::print_section sc_buffer_1p }]
    }]
    set lines [split [string trimright $output \n] \n]
    list $reasons \
        [regexp {^Layout figures of sc_buffer_1p \(gate nothing; .*magic\.log; before: spec/layout_before\.tcl; capacitance: the capacitance-only extraction .*/pex/conly/sc_buffer_1p\.conly\.spice; routes: } [lindex $lines 0]] \
        [lf_test::line $lines "block"] [lf_test::line $lines "before"] [lf_test::line $lines "change"] \
        [regexp -all -inline {\S+} [lf_test::line $lines "net "]] \
        [lmap net {stage1 mirror inp inn tail} { lindex [regexp -all -inline {\S+} [lf_test::line $lines "$net "]] 1 }] \
        [lf_test::line $lines "inp against inn, total:"] [lf_test::line $lines "routes inside row pair:"]
} -result [list {} 1 \
    {block (outer substrate ring): 222.76 x 64.14 um = 14287.8 um^2} \
    {before (the layout before issue 14, spec/layout_before.tcl: commit bf3c5a9, make all): 228.52 x 72.92 um = 16663.7 um^2} \
    {change against before: width -5.76 um, height -8.78 um, area -2375.9 um^2 (-14.26 %)} \
    {net total to vss to vdd to other nets} \
    {57.960 45.439 15.674 14.545 56.033} \
    {inp against inn, total: inp 15.674 fF, inn 14.545 fF, inp - inn +1.128 fF, inp/inn 1.078} \
    {routes inside row pair: inp 25.63 um, inn 22.03 um, inp - inn +3.60 um, inp/inn 1.163}]

test layout-figures-section-no-before-1 {a variant that spec/layout_before.tcl does not list: the before line says so, no change is printed, nothing fails} -body {
    set build [lf_test::build no-before sc_buffer_1p]
    rename ::kosta::layout_figures::before_path ::lf_test::real_before_path
    proc ::kosta::layout_figures::before_path {} [list return [kosta::write_file [file join $build before.tcl] "measured x {make all}\nring other 1 1\n"]]
    try {
        lassign [lf_test::section $build sc_buffer_1p] lines reasons
    } finally {
        rename ::kosta::layout_figures::before_path {}
        rename ::lf_test::real_before_path ::kosta::layout_figures::before_path
    }
    list $reasons [lf_test::line $lines "before"] [lf_test::line $lines "change"]
} -result {{} {before: spec/layout_before.tcl records no ring of sc_buffer_1p (a variant made after that layout): no change to print} {}}

# --- through the check (kosta::spec::gate) --------------------------------------

set good {supply_current 7.0e-4 dc_gain 1.0e4 ugf 1.3e8 phase_margin 70 settling_0p1 2.0e-8 cmrr_dc 77}

# Good figures at tt in both views (stand-in netlists, as tests/spec.test
# writes them), the layout inputs of variant edited by edit; the gate's
# {result output}. sc_buffer_1p has dc_gain recorded as met; line_drive_5p
# (reference rows, gating nothing) none.
proc lf_test::gate {name variant edit {before {}} {delete {}}} {
    set build [lf_test::build gate-$name $variant $edit]
    foreach kind $delete {
        file delete [dict get [list log [file join $build $variant layout magic.log] \
            conly [file join $build $variant pex conly $variant.conly.spice]] $kind]
    }
    foreach view {sch pex} {
        set netlist [kosta_test::with_build $build { kosta::sim::view_netlist $variant $view }]
        file mkdir [file dirname $netlist]
        kosta::write_file $netlist "* stand-in netlist\n"
        set dir [file join $build $variant sim $view tt]
        file mkdir $dir
        set text [kosta::sim::provenance_text $netlist [kosta::sim::view_benches $view]]
        dict for {figure value} $::good { append text "$figure $value\n" }
        kosta::write_file [file join $dir figures.tcl] $text
    }
    set met [kosta::write_file [file join $build met_rows.txt] \
        [expr {$variant eq "sc_buffer_1p" ? "sc_buffer_1p dc_gain sch tt\n" : "# none\n"}]]
    if {$before ne ""} {
        rename ::kosta::layout_figures::before_path ::lf_test::real_before_path
        proc ::kosta::layout_figures::before_path {} [list return [kosta::write_file [file join $build before.tcl] $before]]
    }
    try {
        set output [kosta_test::capture_stdout {
            set result [kosta_test::with_build $build { kosta::spec::gate $variant $met }]
        }]
    } finally {
        if {$before ne ""} {
            rename ::kosta::layout_figures::before_path {}
            rename ::lf_test::real_before_path ::kosta::layout_figures::before_path
        }
    }
    return [list $result $output]
}

# An edit (lf_test::build) that empties the input of one kind.
proc lf_test::drop {wanted kind text} {
    if {$kind eq $wanted} { return "" }
    return $text
}

foreach variant {sc_buffer_1p line_drive_5p} {
    test layout-figures-gate-pass-$variant "$variant: with its layout inputs the check passes and prints the section" -body {
        lassign [lf_test::gate pass-$variant $variant {}] result output
        list $result [regexp "\nLayout figures of $variant \\(gate nothing;" $output] [string match "*check: FAIL*" $output]
    } -result {0 1 0}
}

foreach {case edit expected} {
    log-empty    {lf_test::drop log}        {*check: FAIL: layout figures: */magic.log has no line 'KOSTA layout sc_buffer_1p ring W x H um'*}
    conly-empty  {lf_test::drop conly}      {*check: FAIL: layout figures: extracted netlist */sc_buffer_1p.conly.spice is empty*}
    ring-garbled {apply {{kind text} { string map {" ring 222.76 x " " ring 222.76 by "} $text }}} {*check: FAIL: layout figures: *unparsed ring line*}
} {
    test layout-figures-gate-$case "sc_buffer_1p: every row met, the layout input $case: the check fails naming why" -body {
        lf_test::gate $case sc_buffer_1p $edit
    } -match glob -result [list 1 $expected]
}

foreach {kind expected} {
    log   {*check: FAIL: layout figures: file */sc_buffer_1p/layout/magic.log is missing or unreadable*}
    conly {*check: FAIL: layout figures: the capacitance-only extraction */pex/conly/sc_buffer_1p.conly.spice is missing (kosta pex sc_buffer_1p makes it)*}
} {
    test layout-figures-gate-missing-$kind "sc_buffer_1p: every row met, the $kind input missing: the check fails naming the file" -body {
        lf_test::gate missing-$kind sc_buffer_1p {} {} $kind
    } -match glob -result [list 1 $expected]
}

test layout-figures-gate-reference-1 {line_drive_5p (reference rows, gating nothing): a missing layout input still fails the check} -body {
    lassign [lf_test::gate reference-nolog line_drive_5p {lf_test::drop log}] result output
    list $result [string match "*check: FAIL: layout figures: *magic.log has no line 'KOSTA layout line_drive_5p ring*" $output]
} -result {1 1}

test layout-figures-gate-before-garbled-1 {a garbled spec/layout_before.tcl fails the check naming it} -body {
    lf_test::gate before-garbled sc_buffer_1p {} "measured bf3c5a9 {make all}\nring sc_buffer_1p 228.52\n"
} -match glob -result {1 {*check: FAIL: layout figures: */before.tcl cannot be read: wrong # args*}}

# --- the PNG ---------------------------------------------------------------------

# {width height} from a PNG's IHDR chunk.
proc lf_test::png_size {path} {
    set fh [open $path rb]
    set head [read $fh 24]
    close $fh
    binary scan [string range $head 16 23] II width height
    return [list $width $height]
}

proc lf_test::bytes {path} {
    set fh [open $path rb]
    set data [read $fh]
    close $fh
    return $data
}

# A small GDS drawn by KLayout here: cell tiny with an Activ, a GatPoly and
# a Metal1 box and a label.
proc lf_test::tiny_gds {dir} {
    set gds [file join $dir tiny.gds]
    set script [kosta::write_file [file join $dir tiny.py] [join [list \
        "import klayout.db as db" \
        "ly = db.Layout(); ly.dbu = 0.001" \
        "top = ly.create_cell('tiny')" \
        "top.shapes(ly.layer(1, 0)).insert(db.DBox(0, 0, 10, 4))" \
        "top.shapes(ly.layer(5, 0)).insert(db.DBox(4, -1, 5, 5))" \
        "top.shapes(ly.layer(8, 0)).insert(db.DBox(0, 5, 10, 6))" \
        "top.shapes(ly.layer(8, 25)).insert(db.DText('out', 1, 5.5))" \
        "ly.write('$gds')" ""] \n]]
    exec env HOME=$dir KLAYOUT_HOME=$dir [kosta::drc::python_exe] $script
    return $gds
}

test layout-figures-png-tiny-1 {a small GDS drawn by KLayout: a PNG of 1600 x 700, under 300 kB, the same bytes when drawn again} -body {
    set dir [kosta_test::scratch lf-png-tiny]
    set gds [lf_test::tiny_gds $dir]
    set a [kosta::layout_figures::render_gds $gds tiny [file join $dir a.png] "tiny: a test cell" [file join $dir run_a]]
    set b [kosta::layout_figures::render_gds $gds tiny [file join $dir b.png] "tiny: a test cell" [file join $dir run_b]]
    list [kosta::layout_figures::is_png $a] [lf_test::png_size $a] [expr {[file size $a] > 1000 && [file size $a] < 300000}] \
        [expr {[lf_test::bytes $a] eq [lf_test::bytes $b]}] [glob -nocomplain -tails -directory $dir *.partial.png]
} -result {1 {1600 700} 1 1 {}}

test layout-figures-png-caption-1 {another caption gives another image (the caption is drawn)} -body {
    set dir [kosta_test::scratch lf-png-caption]
    set gds [lf_test::tiny_gds $dir]
    set a [kosta::layout_figures::render_gds $gds tiny [file join $dir a.png] "tiny: one caption" [file join $dir run_a]]
    set b [kosta::layout_figures::render_gds $gds tiny [file join $dir b.png] "tiny: another caption" [file join $dir run_b]]
    expr {[lf_test::bytes $a] ne [lf_test::bytes $b]}
} -result 1

foreach {case gds_name top expected} {
    no-cell  tiny.gds   other {*could not draw*: *has no cell other*}
    no-gds   none.gds   tiny  {*could not draw*: GDS */none.gds is missing or empty*}
} {
    test layout-figures-png-$case "render_layout.py on $case fails with its reason and leaves no PNG" -body {
        set dir [kosta_test::scratch lf-png-$case]
        lf_test::tiny_gds $dir
        set out [file join $dir out.png]
        set code [catch {kosta::layout_figures::render_gds [file join $dir $gds_name] $top $out "x" [file join $dir run]} message]
        list $code $message [file exists $out]
    } -match glob -result [list 1 $expected 0]
}

test layout-figures-png-not-png-1 {a file that is not a PNG is not taken for one} -body {
    set dir [kosta_test::scratch lf-png-not]
    kosta::write_file [file join $dir x.png] "GIF89a......"
    list [kosta::layout_figures::is_png [file join $dir x.png]] [kosta::layout_figures::is_png [file join $dir none.png]]
} -result {0 0}

# One real layout per design, drawn by Magic in this file's build folder; the
# capacitance-only extraction on it (as kosta pex runs it); then the section
# and the PNG.
foreach design [kosta_test::designs] {
    set real_code($design) [catch {
        kosta::layout::run $design
        kosta::pex::extract_conly $design
    } real_result($design)]

    test layout-figures-real-section-$design "a real layout of $design: the section reads every input, and its block is magic.log's ring" -body {
        if {$real_code($design)} { error "the real layout or extraction failed: $real_result($design)" }
        lassign [kosta::layout_figures::section $design] lines reasons
        regexp "KOSTA layout $design ring (\\S+) x (\\S+) um" [kosta::read_file [kosta::layout_figures::log_path $design]] -> w h
        list $reasons [string match [format "block (outer substrate ring): %.2f x %.2f um = *" $w $h] [lf_test::line $lines "block"]] \
            [llength [lsearch -all -regexp $lines {^    (stage1|mirror|inp|inn|tail) +[0-9.]+ }]]
    } -result {{} 1 5}

    test layout-figures-real-png-$design "a real layout of $design: render writes the PNG into the build folder's report folder (not docs/), 1600 x 700, under 300 kB, the same bytes twice" -body {
        if {$real_code($design)} { error "the real layout failed: $real_result($design)" }
        set docs [file join $kosta_test_root docs $design layout.png]
        set before [expr {[file exists $docs] ? [file mtime $docs] : "none"}]
        set a [kosta::layout_figures::render $design]
        set first [lf_test::bytes $a]
        set b [kosta::layout_figures::render $design]
        list [expr {$a eq [file join $::env(KOSTA_BUILD) $design docs layout.png]}] [kosta::layout_figures::is_png $b] \
            [lf_test::png_size $b] [expr {[file size $b] < 300000}] [expr {$first eq [lf_test::bytes $b]}] \
            [expr {([file exists $docs] ? [file mtime $docs] : "none") eq $before}]
    } -result {1 1 {1600 700} 1 1 1}
}

cleanupTests
