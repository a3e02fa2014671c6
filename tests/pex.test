# Extraction (PEX) gate: the real layout's RC-extracted netlist passes and the
# benches run on it; a missing, capacitance-free, cut-short or garbled netlist,
# one with wrong pins, and one whose MIM cap is extracted twice each fail.
# Damaged netlists are made here from the real extracted netlist, in a scratch folder.
source [file join [file dirname [file normalize [info script]]] common.tcl]

set variant sc_buffer_1p

# One real run (layout, then the PEX gate), shared by the tests below. The
# schematic benches run first so that the gate prints pex against sch.
set real_code [catch {
    kosta::netlist::run $variant
    kosta::sim::run $variant
    kosta::layout::run $variant
    kosta::pex::gate $variant
} real_result]
set real_netlist [kosta::pex::netlist_path $variant]
set raw_netlist [kosta::build_dir $variant pex $variant.ext.spice]

namespace eval pex_test {}

# A copy of the real extracted netlist, changed by the command prefix edit
# (called with the netlist text, returns the new text).
proc pex_test::damaged {name edit} {
    set dir [kosta_test::scratch pex_$name]
    set copy [file join $dir $::variant.pex.spice]
    kosta::write_file $copy [{*}$edit [kosta::read_file $::real_netlist]]
    return $copy
}

proc pex_test::lines_without {pattern text} {
    set kept {}
    foreach line [split $text \n] {
        if {![regexp -nocase $pattern $line]} { lappend kept $line }
    }
    return [join $kept \n]
}

proc pex_test::subckt_line {pins text} {
    regsub -line {^\.subckt (\S+) .*$} $text ".subckt \\1 $pins" text
    return $text
}

# Adds one capacitor across the first cap_cmim's plates, sized so that the
# parasitic across them becomes fraction x the drawn value.
proc pex_test::cmim_across {fraction text} {
    set netlist [kosta::pex::parse_netlist $::real_netlist]
    lassign [lindex [kosta::pex::cmim_parasitics $netlist] 0] name drawn across
    foreach element [dict get $netlist elements] {
        if {[lindex $element 1] eq $name} { lassign [lindex $element 2] plus minus }
    }
    set added [expr {$fraction * $drawn - $across}]
    return [string map [list "\n.ends" "\nCtest_duplicate $plus $minus $added\n.ends"] $text]
}

# Replaces whole words of the netlist's element lines by the map (.subckt line kept).
proc pex_test::map_words {text map} {
    set out {}
    foreach line [split $text \n] {
        if {[string match .subckt* $line] || [string match {\**} $line]} { lappend out $line; continue }
        set words {}
        foreach word [split $line " "] {
            set base [kosta::pex::net_of $word]
            if {[dict exists $map $base]} {
                set word "[dict get $map $base][string range $word [string length $base] end]"
            }
            lappend words $word
        }
        lappend out [join $words " "]
    }
    return [join $out \n]
}

# Renames every node of one internal net (no pin on it) to a node of another.
proc pex_test::join_two_internal_nets {text} {
    set netlist [kosta::pex::parse_netlist $::real_netlist]
    set internal {}
    foreach members [dict values [kosta::pex::nets $netlist]] {
        set on_pin 0
        foreach node $members { if {$node in [dict get $netlist pins]} { set on_pin 1 } }
        if {!$on_pin} { lappend internal $members }
    }
    lassign $internal first second
    set map [dict create]
    foreach node [lsort -unique $first] { dict set map $node [lindex $second 0] }
    set out {}
    foreach line [split $text \n] {
        lappend out [join [lmap word [split $line " "] {
            expr {[dict exists $map $word] ? [dict get $map $word] : $word}
        }] " "]
    }
    return [join $out \n]
}

proc pex_test::verdict {path} {
    set result [kosta::pex::check $::variant $path]
    return "[dict get $result verdict]: [join [dict get $result reasons] {; }]"
}

proc pex_test::figures {corner_name} {
    lassign [kosta::sim::read_figures $::variant pex $corner_name] figures problem
    if {$problem ne ""} { error "pex figures refused: $problem" }
    return [lsort [dict keys $figures]]
}

test pex-real-1 {the real layout's extracted netlist passes the gate} -body {
    list $real_code $real_result [pex_test::verdict $real_netlist]
} -result {0 0 {PASS: }}

test pex-real-2 {every bench ran on the extracted netlist in every corner: its figures file has every figure they owe} -body {
    set missing {}
    foreach corner_name [dict keys $kosta::conditions::corners] {
        foreach name [concat {*}[dict values [kosta::sim::benches]]] {
            if {$name ni [pex_test::figures $corner_name]} { lappend missing "$corner_name $name" }
        }
    }
    set missing
} -result {}

test pex-real-3 {the benches read the extracted netlist, not the schematic} -body {
    set dut [kosta::read_file [kosta::build_dir $variant sim pex [lindex [dict keys $kosta::conditions::corners] 0] dut.spice]]
    string match "*.include $real_netlist*" $dut
} -result 1

test pex-real-4 {the real netlist holds parasitic capacitance and resistance} -body {
    set result [kosta::pex::check $variant $real_netlist]
    list [expr {[dict get $result nonzero] > 0}] [expr {[dict get $result total_c] > 0}] [expr {[dict get $result resistors] > 0}]
} -result {1 1 1}

test pex-rppd-1 {Magic's own netlist has the rppd body as a capacitor-only node, the written one has none} -body {
    set raw [kosta::pex::parse_netlist $raw_netlist]
    set fixed [kosta::pex::parse_netlist $real_netlist]
    list [expr {[llength [kosta::pex::capacitor_only_nodes $raw]] > 0}] [kosta::pex::capacitor_only_nodes $fixed]
} -result {1 {}}

test pex-missing-1 {a missing extracted netlist fails} -body {
    pex_test::verdict [file join [kosta_test::scratch pex_missing] none.pex.spice]
} -match glob -result {FAIL: *none.pex.spice is missing*}

test pex-empty-1 {an empty extracted netlist fails} -body {
    pex_test::verdict [pex_test::damaged empty {apply {text {return ""}}}]
} -match glob -result {FAIL: *is empty*}

test pex-nocap-1 {an extracted netlist without its C lines fails} -body {
    pex_test::verdict [pex_test::damaged nocap {pex_test::lines_without {^C}}]
} -match glob -result {FAIL: *no parasitic capacitance*}

test pex-onecap-1 {with one parasitic capacitor left, the capacitance check no longer fails} -body {
    set path [pex_test::damaged onecap {apply {text {
        set first [regexp -line -inline {^C\S+ \S+ \S+ [1-9].*$} $text]
        string map [list "\n.ends" "\n[lindex $first 0]\n.ends"] [pex_test::lines_without {^C} $text]
    }}}]
    set result [kosta::pex::check $variant $path]
    list [dict get $result nonzero] [lsearch -glob [dict get $result reasons] {*no parasitic capacitance*}]
} -result {1 -1}

test pex-pins-1 {inp and inn swapped in the .subckt line fails} -body {
    pex_test::verdict [pex_test::damaged swapped {pex_test::subckt_line {inn inp out vdd vss ibias}}]
} -match glob -result {FAIL: *subcircuit pins are 'inn inp out vdd vss ibias'*}

test pex-pins-2 {the ibias pin missing from the .subckt line fails} -body {
    pex_test::verdict [pex_test::damaged nopin {pex_test::subckt_line {inp inn out vdd vss}}]
} -match glob -result {FAIL: *subcircuit pins are 'inp inn out vdd vss'*}

test pex-name-1 {a subcircuit named other than the variant fails} -body {
    pex_test::verdict [pex_test::damaged name {apply {text {
        regsub -all -line {^(\.subckt|\.ends) sc_buffer_1p} $text {\1 other_block} text
        return $text
    }}}]
} -match glob -result {FAIL: *named 'other_block'*}

test pex-cut-1 {a netlist cut before .ends fails} -body {
    pex_test::verdict [pex_test::damaged cut {pex_test::lines_without {^\.ends}}]
} -match glob -result {FAIL: *no .ends*}

test pex-garbled-1 {a netlist with a line the reader does not know fails} -body {
    pex_test::verdict [pex_test::damaged garbled {apply {text {
        string map [list "\n.ends" "\nQ1 a b c npn13G2\n.ends"] $text
    }}}]
} -match glob -result {FAIL: *unparsed line 'Q1 a b c npn13G2'*}

test pex-device-1 {a netlist that lost its rppd fails} -body {
    pex_test::verdict [pex_test::damaged nornppd {pex_test::lines_without {^X\S+ .* rppd }}]
} -match glob -result {FAIL: *no rppd device was extracted*}

test pex-open-1 {the out net's parasitic resistors removed (an open in the extraction) fails} -body {
    pex_test::verdict [pex_test::damaged open {pex_test::lines_without {^R\S+ out\.|^R\S+ \S+ out\.}}]
} -match regexp -result {^FAIL: .*has (1[1-9]|[2-9][0-9]) nets joined through its resistors, the schematic 10}

test pex-short-1 {two internal nets joined into one (a short in the extraction) fails} -body {
    pex_test::verdict [pex_test::damaged short pex_test::join_two_internal_nets]
} -match glob -result {FAIL: *has 9 nets joined through its resistors, the schematic 10*}

test pex-pin-open-1 {the inn pin's nodes renamed away from the pin (the pin on no device) fails} -body {
    pex_test::verdict [pex_test::damaged pin_open {apply {text {
        pex_test::map_words $text [dict create inn inn_cut]
    }}}]
} -match glob -result {FAIL: *pin inn is on no device*}

test pex-floating-1 {a node with only capacitors on it fails} -body {
    pex_test::verdict [pex_test::damaged floating {apply {text {
        string map [list "\n.ends" "\nCtest_floating lone_node vss 1f\n.ends"] $text
    }}}]
} -match glob -result {FAIL: *node lone_node has only capacitors*}

test pex-cmim-1 {a parasitic across the MIM plates just past half its drawn value (a duplicated plate) fails} -body {
    pex_test::verdict [pex_test::damaged cmim_over {pex_test::cmim_across 0.51}]
} -match glob -result {FAIL: *plate capacitance extracted twice*}

test pex-cmim-2 {a parasitic across the MIM plates just under half its drawn value passes that check} -body {
    pex_test::verdict [pex_test::damaged cmim_under {pex_test::cmim_across 0.49}]
} -result {PASS: }

test pex-value-1 {SPICE numbers with scale suffixes} -body {
    lmap text {0 1.5f 0.46244f 2p 3n 4u 5m 6k 7meg 8 1e-15} {format %.3g [kosta::pex::spice_value $text]}
} -result {0 1.5e-15 4.62e-16 2e-12 3e-09 4e-06 0.005 6e+03 7e+06 8 1e-15}

test pex-value-2 {a value that is not a number is refused} -body {
    kosta::pex::spice_value 12x
} -returnCodes error -match glob -result {*not a SPICE number*}

test pex-mag-missing-1 {the gate cannot run without the layout: an error, not a pass} -body {
    kosta_test::with_build [kosta_test::scratch pex_nomag] {
        set code [catch {kosta::pex::gate $variant} message]
    }
    list $code $message
} -match glob -result {1 {layout *.mag is missing*}}

test pex-magic-fail-1 {Magic exiting non-zero without a netlist fails} -body {
    kosta_test::with_build [kosta_test::scratch pex_magic_fail] {
        set reasons [kosta::pex::prepare_netlist $variant 1 [file join [kosta::build_dir] none.ext.spice]]
    }
    join $reasons "; "
} -match glob -result {magic exited 1*; no usable extracted netlist: *none.ext.spice is missing}

test pex-magic-stopped-1 {a Magic script that stopped on an error fails even with a netlist beside it} -body {
    set dir [kosta_test::scratch pex_magic_stopped]
    file copy $raw_netlist [file join $dir $variant.ext.spice]
    kosta::write_file [file join $dir extract.log] "Loading \"extract.tcl\" from command line.\nError parsing \"extract.tcl\": invalid command name \"flatten\"\n"
    kosta_test::with_build $dir {
        file mkdir [kosta::build_dir $variant pex]
        set reasons [kosta::pex::prepare_netlist $variant 0 [file join $dir $variant.ext.spice]]
    }
    join $reasons "; "
} -match glob -result {the Magic script stopped: Error parsing*}

test pex-singular-1 {a pex bench log with a singular matrix fails, by the same check as every view} -body {
    set dir [kosta_test::scratch pex_singular]
    kosta::write_file [file join $dir op.log] "Warning: singular matrix:  check node xdut.x1.a_1_2#\nKOSTA supply_current 7e-4\n"
    kosta::sim::parse_figures [file join $dir op.log] {supply_current}
} -returnCodes error -match glob -result {*op.log reports: Warning: singular matrix:  check node xdut.x1.a_1_2#}

cleanupTests
