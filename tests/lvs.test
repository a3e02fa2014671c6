# LVS gate: the real layout passes; a metal short and an open planted in the
# layout script, a W or L just past netgen's tolerance (each side), two ports
# swapped in the subcircuit line, a unit count one fewer or one more than
# drawn on a bias mirror device (M8), the pair (M1) and the load (M3), a missing layout netlist and an empty,
# truncated or garbled netgen report each fail. Each failing case checks that
# its own term of the verdict is the one that failed. The real layout and its
# damages run on every design (kosta_test::designs); the report-parsing cases
# and the missing inputs, which test how the gate reads netgen's report and
# its inputs rather than a design, run on sc_buffer_1p only.
source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval lvs_test {
    variable real [dict create]
    # The kit's netgen setup compares MOS w and l with this relative tolerance
    # (lvs-setup-1 checks that the setup still says so); netgen fails a pair
    # when 2|a-b|/(a+b) exceeds it.
    variable tolerance 0.01
}

# Netlist and layout of design on a repository copy (patched with fault
# unless it is ""), then LVS; returns {copy exit_code output}.
proc lvs_test::run_copy {name design fault} {
    set copy [kosta_test::copy_repo $name]
    if {$fault ne ""} { kosta_test::apply_fault $copy $fault }
    foreach stage {netlist layout} {
        lassign [kosta_test::kosta $copy $stage $design] code output
        if {$code} { error "kosta $stage $design on the copy failed: $output" }
    }
    lassign [kosta_test::kosta $copy lvs $design] code output
    return [list $copy $code $output]
}

# The run of an unmodified copy, once per design and file.
proc lvs_test::real_run {design} {
    variable real
    if {![dict exists $real $design]} {
        dict set real $design [run_copy lvs_real_$design $design ""]
    }
    return [dict get $real $design]
}

proc lvs_test::real_layout_netlist {design} {
    set copy [lindex [real_run $design] 0]
    return [file join $copy build $design lvs lay.spice]
}

proc lvs_test::real_report {design} {
    set copy [lindex [real_run $design] 0]
    return [file join $copy build $design lvs report.txt]
}

proc lvs_test::delta {a b} {
    return [expr {2.0 * abs($a - $b) / ($a + $b)}]
}

# Values of one size just inside and just past the tolerance on each side,
# on a grid of $step; each is checked against the formula before use.
proc lvs_test::edges {nominal step} {
    variable tolerance
    set hi [expr {$nominal * (2.0 + $tolerance) / (2.0 - $tolerance)}]
    set lo [expr {$nominal * (2.0 - $tolerance) / (2.0 + $tolerance)}]
    set up_in [expr {floor($hi / $step) * $step}]
    set down_in [expr {ceil($lo / $step) * $step}]
    set values [dict create \
        up_inside [format %.6g $up_in] up_past [format %.6g [expr {$up_in + $step}]] \
        down_inside [format %.6g $down_in] down_past [format %.6g [expr {$down_in - $step}]]]
    foreach {key value} $values {
        set d [delta $nominal $value]
        if {[string match *inside $key] && !($d < $tolerance)} { error "$key $value is not inside the tolerance" }
        if {[string match *past $key] && !($d > $tolerance)} { error "$key $value is not past the tolerance" }
    }
    return $values
}

# A schematic copy of design with one size changed, compared with its real
# layout; returns the verdict dict.
proc lvs_test::compare_with_size {name design device key value} {
    set variant [kosta::load_variant $design]
    dict set variant devices $device $key $value
    set dir [kosta_test::scratch $name]
    set schematic [kosta::write_file [file join $dir sch.spice] [kosta::netlist::subckt_text $design $variant]]
    return [kosta::lvs::compare [real_layout_netlist $design] $schematic $design $dir]
}

proc lvs_test::size_of {design device key} {
    return [dict get [kosta::load_variant $design] devices $device $key]
}

# A schematic copy of design with one device line edited, compared with its
# real layout; returns the verdict dict.
proc lvs_test::compare_with_line {name design from to} {
    set text [kosta::netlist::subckt_text $design [kosta::load_variant $design]]
    set edited [regsub -line $from $text $to]
    if {$edited eq $text} { error "no line matched $from" }
    set dir [kosta_test::scratch $name]
    set schematic [kosta::write_file [file join $dir sch.spice] $edited]
    return [kosta::lvs::compare [real_layout_netlist $design] $schematic $design $dir]
}

test lvs-setup-1 {the kit's netgen setup still compares MOS w and l at 1 %, the unit-count check's tolerance} -body {
    set text [kosta::read_file [kosta::lvs::netgen_setup]]
    list [regexp {^[0-9]+$} [string first {tolerance {w 0.01} {l 0.01}} $text]] [expr {$kosta::lvs::size_tolerance == $lvs_test::tolerance}]
} -result {1 1}

foreach design [kosta_test::designs] {
    test lvs-real-1-$design "the real layout of $design passes LVS" -body {
        lassign [lvs_test::real_run $design] copy code output
        list $code [regexp {netgen final result: Circuits match uniquely\.} $output] \
            [regexp {property errors: none} $output] [regexp "lvs: $design: PASS" $output]
    } -result {0 1 1 1}

    test lvs-real-2-$design "the layout netlist of $design has the schematic's pin order in its subcircuit line" -body {
        kosta::lvs::subckt_pins [lvs_test::real_layout_netlist $design] $design
    } -result {inp inn out vdd vss ibias}

    test lvs-mirror-short-1-$design "$design: the mirror output shorted in the layout script fails LVS" -body {
        lassign [lvs_test::run_copy lvs_mirror_short_$design $design layout_mirror_short.patch] copy code output
        list $code [regexp "lvs: $design: FAIL: netgen:" $output] [regexp {Circuits match uniquely} $output]
    } -result {1 1 0}

    test lvs-net-open-1-$design "$design: the second stage's gate left off net stage1 in the layout script (an open) fails LVS" -body {
        lassign [lvs_test::run_copy lvs_net_open_$design $design layout_net_open.patch] copy code output
        list $code [regexp "lvs: $design: FAIL: netgen:" $output] [regexp {Circuits match uniquely} $output]
    } -result {1 1 0}

    foreach {device key step} {M1 w 0.001 M5 l 0.0001} {
        foreach side {up down} {
            test lvs-$key-$side-inside-1-$design "$design: $device $key just inside netgen's tolerance ($side) passes" -body {
                set value [dict get [lvs_test::edges [lvs_test::size_of $design $device $key] $step] ${side}_inside]
                set verdict [lvs_test::compare_with_size lvs_${key}_${side}_inside_$design $design $device $key $value]
                list [dict get $verdict pass] [dict get $verdict reasons]
            } -result {1 {}}

            # netgen's property errors, and the unit-size term of the unit
            # count, which holds each finger to the same tolerance.
            test lvs-$key-$side-past-1-$design "$design: $device $key just past netgen's tolerance ($side) fails on property errors and its fingers' unit size, nothing else" -body {
                set value [dict get [lvs_test::edges [lvs_test::size_of $design $device $key] $step] ${side}_past]
                set verdict [lvs_test::compare_with_size lvs_${key}_${side}_past_$design $design $device $key $value]
                set reasons [dict get $verdict reasons]
                list [dict get $verdict pass] [dict get $verdict final] \
                    [lsearch -all -inline -not -glob $reasons "unit count: *not of the unit size*"] \
                    [llength [lsearch -all -glob $reasons "unit count: $device: *not of the unit size*"]]
            } -result {0 {Circuits match uniquely.} {{netgen: property errors}} 1}
        }
    }

    # netgen sums the fingers' W and does not compare ng: the bias mirror's
    # M8 with one unit fewer or more in the netlist (the same total W)
    # passes netgen, and the unit-count check fails it alone, naming it. For
    # the pair (M1) and the load (M3) the netlist's dummies take the unit
    # size, so netgen sees their W change too; the unit count names the
    # device there as well.
    foreach device {M8 M1 M3} {
        set drawn [lvs_test::size_of $design $device nf]
        foreach {side ng} [list fewer [expr {$drawn - 1}] more [expr {$drawn + 1}]] {
            set want "unit count: $device: $drawn finger(s) drawn, netlist ng=$ng"
            if {$device eq "M8"} {
                test lvs-units-$device-$side-1-$design "$design: $device with ng=$ng in the netlist against $drawn drawn units fails on the unit count only" -body {
                    set verdict [lvs_test::compare_with_size lvs_units_${device}_${side}_$design $design $device nf $ng]
                    list [dict get $verdict pass] [dict get $verdict final] [dict get $verdict reasons]
                } -result [list 0 {Circuits match uniquely.} [list $want]]
            } else {
                test lvs-units-$device-$side-1-$design "$design: $device with ng=$ng in the netlist against $drawn drawn units fails, the unit count naming $device" -body {
                    set verdict [lvs_test::compare_with_size lvs_units_${device}_${side}_$design $design $device nf $ng]
                    list [dict get $verdict pass] [expr {$want in [dict get $verdict reasons]}]
                } -result {0 1}
            }
        }
    }

    test lvs-units-real-1-$design "$design: every device's drawn fingers equal its ng, each of its unit size, printed per device" -body {
        lassign [lvs_test::real_run $design] copy code output
        set missing {}
        dict for {device size} [dict get [kosta::load_variant $design] devices] {
            if {![string match sg13_hv_* [kosta::topology::model_of $device]]} continue
            if {![regexp "lvs: $design: units: $device: drawn [dict get $size nf] finger\\(s\\), netlist ng=[dict get $size nf], unit" $output]} {
                lappend missing $device
            }
        }
        set missing
    } -result {}

    test lvs-pin-swap-1-$design "$design: inp and inn swapped in the schematic's .subckt line alone fail on pin order" -body {
        set verdict [lvs_test::compare_with_line lvs_pin_swap_$design $design "^(\\.subckt $design) inp inn " {\1 inn inp }]
        # netgen alone matches pins by name and passes; the pin order check fails.
        list [dict get $verdict pass] [dict get $verdict final] [dict get $verdict reasons] \
            [dict get $verdict schematic_pins]
    } -result {0 {Circuits match uniquely.} {{pin order differs}} {inn inp out vdd vss ibias}}

    test lvs-rppd-body-1-$design "$design: Rz's third (body) terminal is compared: on vdd in the schematic it fails" -body {
        set verdict [lvs_test::compare_with_line lvs_rppd_body_$design $design {^(XRz \S+ \S+) vss } {\1 vdd }]
        list [dict get $verdict pass] [dict get $verdict match]
    } -result {0 0}

    test lvs-cap-plates-1-$design "$design: Cc's plates are compared in order: swapped in the schematic it fails" -body {
        set verdict [lvs_test::compare_with_line lvs_cap_plates_$design $design {^XCc (\S+) (\S+) } {XCc \2 \1 }]
        list [dict get $verdict pass] [dict get $verdict match]
    } -result {0 0}
}

# The unit-count readers on small netlists written here.
proc lvs_test::small_layout {dir lines} {
    return [kosta::write_file [file join $dir lay.spice] [join [concat {
        {* small layout netlist of tests/lvs.test}
        {.subckt unit_cell D S G B}
        {X0 D G S B sg13_hv_pmos w=4.4u l=1.5u}
        {.ends}
        {.subckt wide_cell D S G B}
        {X0 D G S B sg13_hv_pmos w=8.8u l=1.5u}
        {.ends}
        {.subckt top out vdd ibias}
    } $lines {{.ends}}] \n]\n]
}

proc lvs_test::small_schematic {dir ng w} {
    return [kosta::write_file [file join $dir sch.spice] ".subckt top out vdd ibias\nXM8 out ibias vdd vdd sg13_hv_pmos w=${w}u l=1.5u ng=$ng\n.ends\n"]
}

proc lvs_test::small_counts {name lines ng w} {
    set dir [kosta_test::scratch $name]
    return [lindex [kosta::lvs::unit_counts [kosta::lvs::drawn_fingers [small_layout $dir $lines] top] \
        [kosta::lvs::schematic_devices [small_schematic $dir $ng $w] top]] 1]
}

foreach {tag lines ng w want} {
    three-units   {{X1 out vdd ibias vdd unit_cell} {X2 vdd out ibias vdd unit_cell} {X3 out vdd ibias vdd unit_cell}} 3 13.2 {}
    one-wide      {{X1 out vdd ibias vdd unit_cell} {X2 out vdd ibias vdd wide_cell}} 3 13.2 {{M8: 2 finger(s) drawn, netlist ng=3}}
    wide-same-count {{X1 out vdd ibias vdd unit_cell} {X2 out vdd ibias vdd wide_cell} {X3 out vdd ibias vdd unit_cell}} 3 13.2 {{M8: 1 of its 3 finger(s) not of the unit size 4.4 x 1.5 um}}
    unit-inside   {{X1 out vdd ibias vdd unit_cell} {X2 out vdd ibias vdd unit_cell}} 2 8.887 {}
    unit-past     {{X1 out vdd ibias vdd unit_cell} {X2 out vdd ibias vdd unit_cell}} 2 8.889 {{M8: 2 of its 2 finger(s) not of the unit size 4.444 x 1.5 um}}
    stray-finger  {{X1 out vdd ibias vdd unit_cell} {X2 out vdd vdd vdd unit_cell}} 1 4.4 {{a drawn sg13_hv_pmos finger (d out, g vdd, s vdd, b vdd) belongs to no netlist device}}
} {
    test lvs-units-small-$tag "the unit-count check on a small layout: $tag" -body {
        lvs_test::small_counts lvs-units-$tag $lines $ng $w
    } -result $want
}

foreach {tag text pattern} {
    ng-zero   ".subckt top out vdd ibias\nXM8 out ibias vdd vdd sg13_hv_pmos w=4.4u l=1.5u ng=0\n.ends\n"  {*ng=0, not a whole number of units*}
    no-mos    ".subckt top out vdd ibias\nR1 out vdd 1k\n.ends\n"                                         {*no MOS device in .subckt top*}
} {
    test lvs-units-schematic-$tag "a schematic netlist with $tag is an error for the unit-count check" -body {
        set path [kosta::write_file [file join [kosta_test::scratch lvs-units-$tag] sch.spice] $text]
        list [catch {kosta::lvs::schematic_devices $path top} message] [string match $pattern $message]
    } -result {1 1}
}

test lvs-units-layout-garbled-1 {a layout netlist MOS line without its width is an error for the unit-count check} -body {
    set dir [kosta_test::scratch lvs-units-garbled]
    set path [kosta::write_file [file join $dir lay.spice] ".subckt top out vdd ibias\nX0 out ibias vdd vdd sg13_hv_pmos l=1.5u\n.ends\n"]
    list [catch {kosta::lvs::drawn_fingers $path top} message] [string match {*is not 'X d g s b model w=.. l=..'*} $message]
} -result {1 1}

test lvs-missing-layout-netlist-1 {a missing layout netlist is an error, not a pass} -body {
    set dir [kosta_test::scratch lvs_missing_layout]
    set schematic [kosta::write_file [file join $dir sch.spice] \
        [kosta::netlist::subckt_text sc_buffer_1p [kosta::load_variant sc_buffer_1p]]]
    kosta::lvs::compare [file join $dir lay.spice] $schematic sc_buffer_1p $dir
} -returnCodes error -match glob -result {*lay.spice is missing*}

test lvs-missing-layout-1 {the gate without a drawn layout fails} -body {
    set copy [kosta_test::copy_repo lvs_no_layout]
    lassign [kosta_test::kosta $copy netlist sc_buffer_1p] code output
    if {$code} { error "kosta netlist on the copy failed: $output" }
    lassign [kosta_test::kosta $copy lvs sc_buffer_1p] code output
    list $code [regexp {FAIL: .*sc_buffer_1p.mag is missing} $output]
} -result {1 1}

test lvs-report-empty-1 {an empty netgen report is an error} -body {
    set dir [kosta_test::scratch lvs_report_empty]
    kosta::lvs::read_report [kosta::write_file [file join $dir report.txt] ""] sc_buffer_1p
} -returnCodes error -match glob -result {*is empty*}

test lvs-report-missing-1 {a missing netgen report is an error} -body {
    set dir [kosta_test::scratch lvs_report_missing]
    kosta::lvs::read_report [file join $dir report.txt] sc_buffer_1p
} -returnCodes error -match glob -result {*is missing*}

test lvs-report-truncated-1 {the real report cut before its final result is an error} -body {
    set text [kosta::read_file [lvs_test::real_report sc_buffer_1p]]
    set cut [string first "Final result:" $text]
    if {$cut < 0} { error "the real report has no final result" }
    set dir [kosta_test::scratch lvs_report_truncated]
    kosta::lvs::read_report [kosta::write_file [file join $dir report.txt] [string range $text 0 [expr {$cut - 1}]]] sc_buffer_1p
} -returnCodes error -match glob -result {*no final result*}

test lvs-report-garbled-1 {the real report with every line garbled is an error} -body {
    set garbled {}
    foreach line [split [kosta::read_file [lvs_test::real_report sc_buffer_1p]] \n] { lappend garbled [string reverse $line] }
    set dir [kosta_test::scratch lvs_report_garbled]
    kosta::lvs::read_report [kosta::write_file [file join $dir report.txt] [join $garbled \n]] sc_buffer_1p
} -returnCodes error -match glob -result {*no comparison of top cell*}

test lvs-report-real-1 {the real report reads as a unique match without property errors} -body {
    set verdict [kosta::lvs::read_report [lvs_test::real_report sc_buffer_1p] sc_buffer_1p]
    list [dict get $verdict match] [dict get $verdict property_errors] [dict get $verdict final]
} -result {1 0 {Circuits match uniquely.}}

cleanupTests
