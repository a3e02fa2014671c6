# Extraction (PEX) gate: the real layout's RC-extracted netlist passes and the
# benches run on it; a missing, capacitance-free, cut-short or garbled netlist,
# one with wrong pins, and one whose MIM cap is extracted twice each fail. Its
# two audits: the total capacitance against a capacitance-only extraction, and
# the connectivity (resistors shorted) against the schematic by netgen.
# Damaged netlists are made here from the real extracted netlist, in a scratch
# folder; planted cases kept beside their unplanted source are in
# tests/cases/pex_*.spice.
#
# The real run covers typical and one extreme corner (cap_bcs, 125 C) to keep
# this file short; tests/flow.test runs every corner.
set ::env(KOSTA_CORNERS) {tt ff_125}
source [file join [file dirname [file normalize [info script]]] common.tcl]

# This file's real run builds in a folder of its own, so that the main
# job's figures in build/ (tests/flow.test), from which CI prints the unmet
# list, stay as the main job left them.
set ::env(KOSTA_BUILD) [kosta::fresh_dir [kosta::build_dir tests [file rootname [file tail [info script]]]_build]]

set variant sc_buffer_1p
set cases_dir [file join $kosta_test_root tests cases]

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
set conly_netlist [kosta::pex::conly_path $variant]
set schematic_netlist [kosta::build_dir $variant netlist $variant.spice]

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
# parasitic across them becomes fraction x its drawn value at the cap section.
proc pex_test::cmim_across {section fraction text} {
    set netlist [kosta::pex::parse_netlist $::real_netlist]
    set sections [kosta::pex::cap_section_params [kosta::pex::cap_sections]]
    lassign [lindex [kosta::pex::cmim_parasitics $netlist $sections] 0] name across drawn
    set drawn [dict get $drawn $section]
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

# The netlist text with its largest capacitor changed so that the total
# capacitance becomes (1 + fraction) x the capacitance-only extraction's.
proc pex_test::total_off_by {fraction text} {
    set netlist [kosta::pex::parse_netlist $::real_netlist]
    set total [dict get [kosta::pex::summary $netlist] total_c]
    set conly [dict get [kosta::pex::summary [kosta::pex::parse_netlist $::conly_netlist]] total_c]
    set largest {}
    foreach element [dict get $netlist elements] {
        if {[lindex $element 0] eq "C" && ($largest eq "" || [lindex $element 3] > [lindex $largest 3])} {
            set largest $element
        }
    }
    lassign $largest - name nodes value
    set changed [expr {$value + (1.0 + $fraction) * $conly - $total}]
    if {$changed <= 0} { error "the largest capacitor cannot take the change" }
    set count [regsub -line "^[join [list $name {*}$nodes] { }] \\S+\$" $text "$name [join $nodes] $changed" text]
    if {$count != 1} { error "capacitor $name not found once in the netlist text" }
    return $text
}

proc pex_test::capacitance {netlist conly} {
    set result [kosta::pex::capacitance_audit $netlist $conly]
    return "[dict get $result verdict]: [join [dict get $result reasons] {; }]"
}

# The connectivity audit of a netlist against a schematic, in a scratch folder.
proc pex_test::connectivity {name netlist schematic} {
    set result [kosta::pex::connectivity_audit $::variant $netlist $schematic [kosta_test::scratch pex_netgen_$name]]
    return "[dict get $result verdict]: [join [dict get $result reasons] {; }]"
}

# The gate of the first finger of the NMOS model (the text's first such line)
# moved to a node of another net that a device of another net uses.
proc pex_test::move_one_gate {text} {
    set netlist [kosta::pex::parse_netlist $::real_netlist]
    set target ""
    foreach element [dict get $netlist elements] {
        lassign $element kind name nodes - model
        if {$kind ne "X"} continue
        if {$model eq "sg13_hv_nmos" && ![info exists finger]} { set finger $element }
    }
    lassign $finger - finger_name finger_nodes
    set gate [lindex $finger_nodes 1]
    foreach element [dict get $netlist elements] {
        lassign $element kind name nodes - model
        if {$kind ne "X"} continue
        foreach node $nodes {
            if {$target eq "" && [kosta::pex::net_of $node] ni [list [kosta::pex::net_of $gate] vss vdd]} {
                set target $node
            }
        }
    }
    set out {}
    foreach line [split $text \n] {
        if {[lindex $line 0] eq $finger_name} { set line [lreplace $line 2 2 $target] }
        lappend out $line
    }
    return [join $out \n]
}

# A copy of a kit with its ngspice model files edited by the command prefix
# edit (called with the file name and text); returns the fake PDK_ROOT.
proc pex_test::fake_kit {name edit} {
    set root [kosta_test::scratch pex_kit_$name]
    set models [file join $root ihp-sg13g2 libs.tech ngspice models]
    file mkdir $models
    foreach file {cornerCAP.lib capacitors_mod.lib} {
        set text [kosta::read_file [file join [kosta::kit_dir] libs.tech ngspice models $file]]
        kosta::write_file [file join $models $file] [{*}$edit $file $text]
    }
    return $root
}

# Runs script with PDK_ROOT pointing at root, then puts it back.
proc pex_test::with_kit {root script} {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) $root
    set code [catch {uplevel 1 $script} result options]
    set ::env(PDK_ROOT) $saved
    return -options $options $result
}

proc pex_test::figures {corner_name} {
    lassign [kosta::sim::read_figures $::variant pex $corner_name] figures problem
    if {$problem ne ""} { error "pex figures refused: $problem" }
    return [lsort [dict keys $figures]]
}

test pex-real-1 {the real layout's extracted netlist passes the gate} -body {
    list $real_code $real_result [pex_test::verdict $real_netlist]
} -result {0 0 {PASS: }}

test pex-real-2 {every bench ran on the extracted netlist in every corner of the run: its figures file has every figure they owe} -body {
    set missing {}
    foreach corner_name [kosta::sim::corner_names] {
        foreach name [concat {*}[dict values [kosta::sim::benches]]] {
            if {$name ni [pex_test::figures $corner_name]} { lappend missing "$corner_name $name" }
        }
    }
    set missing
} -result {}

test pex-real-3 {the benches read the extracted netlist, not the schematic} -body {
    set dut [kosta::read_file [kosta::build_dir $variant sim pex [lindex [kosta::sim::corner_names] 0] dut.spice]]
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

test pex-cmim-1 {a parasitic across the MIM plates just past half its least drawn value (cap_bcs) fails, at cap_bcs only} -body {
    set result [kosta::pex::check $variant [pex_test::damaged cmim_over {pex_test::cmim_across cap_bcs 0.51}]]
    list [dict get $result verdict] [llength [dict get $result reasons]] [dict get $result reasons]
} -match glob -result {FAIL 1 {{*drawn at cap_bcs: plate capacitance extracted twice}}}

test pex-cmim-2 {a parasitic across the MIM plates just under half its least drawn value (cap_bcs) passes that check} -body {
    pex_test::verdict [pex_test::damaged cmim_under {pex_test::cmim_across cap_bcs 0.49}]
} -result {PASS: }

test pex-cmim-3 {just past half the cap_typ drawn value fails at cap_typ and cap_bcs, not at cap_wcs (larger plate capacitance)} -body {
    set result [kosta::pex::check $variant [pex_test::damaged cmim_typ {pex_test::cmim_across cap_typ 0.51}]]
    lmap reason [dict get $result reasons] { regexp -inline {at cap_\w+} $reason }
} -result {{{at cap_typ}} {{at cap_bcs}}}

test pex-cmim-4 {the cap sections of the corner set and their MIM constants are read from the kit files} -body {
    set sections [kosta::pex::cap_section_params [kosta::pex::cap_sections]]
    dict map {section params} $sections {
        lmap key {carea cpara cjsw} { format %.4g [dict get $params $key] }
    }
} -result {cap_typ {1.5e-15 1 4e-17} cap_wcs {1.65e-15 1.1 4e-17} cap_bcs {1.35e-15 0.9 4e-17}}

# Expected: the capacitance per area and perimeter measured by ngspice runs
# of cap_cmim (tables/passives.txt, lib/passives.tcl) at Cc's generated w and l.
test pex-cmim-5 {the drawn MIM value per section: carea x area + CJSW x perimeter of its w and l} -body {
    set netlist [kosta::pex::parse_netlist $real_netlist]
    set sections [kosta::pex::cap_section_params [kosta::pex::cap_sections]]
    lassign [lindex [kosta::pex::cmim_parasitics $netlist $sections] 0] name across drawn
    set cc [dict get [kosta::load_variant sc_buffer_1p] devices Cc]
    set differ {}
    dict for {section value} $drawn {
        set measured [kosta::passives::cmim_capacitance [dict get $cc w] [dict get $cc l] $section]
        if {abs($value - $measured) > 1e-3 * $measured} { lappend differ "$section [format %.4g [expr {$value * 1e15}]] fF against [format %.4g [expr {$measured * 1e15}]] fF" }
    }
    list [lsort [dict keys $drawn]] $differ
} -result {{cap_bcs cap_typ cap_wcs} {}}

test pex-cmim-kit-1 {a kit whose cornerCAP.lib lacks the cap_bcs section fails the check} -body {
    set root [pex_test::fake_kit nobcs {apply {{file text} {
        if {$file ne "cornerCAP.lib"} { return $text }
        regsub -all -nocase {\.LIB cap_bcs\n} $text ".LIB cap_bcs_gone\n" text
        return $text
    }}}]
    pex_test::with_kit $root { pex_test::verdict $real_netlist }
} -match glob -result {FAIL: *cannot be read from the kit: *has no section cap_bcs*}

test pex-cmim-kit-2 {a cap_carea the reader cannot evaluate fails the check, not a guess} -body {
    set root [pex_test::fake_kit garbled {apply {{file text} {
        if {$file ne "cornerCAP.lib"} { return $text }
        return [string map {".param cap_carea = 1.1*1.5E-15" ".param cap_carea = {1.1*carea_nom}"} $text]
    }}}]
    pex_test::with_kit $root { pex_test::verdict $real_netlist }
} -match glob -result {FAIL: *cap_wcs cap_carea: '{1.1*carea_nom}' is not a number*}

test pex-cmim-kit-3 {a cmim_core whose CJ is not cap_carea fails the check} -body {
    set root [pex_test::fake_kit cj {apply {{file text} {
        if {$file ne "capacitors_mod.lib"} { return $text }
        return [string map {"CJ=cap_carea" "CJ=1.5E-15"} $text]
    }}}]
    pex_test::with_kit $root { pex_test::verdict $real_netlist }
} -match glob -result {FAIL: *CJ is not cap_carea*}

test pex-cmim-kit-4 {kit .param values: a number or a product of numbers, nothing else} -body {
    list [format %.4g [kosta::pex::kit_number 0.9*1.5E-15 t]] [format %.4g [kosta::pex::kit_number 40E-18 t]] \
        [catch {kosta::pex::kit_number 1.5E-15* t} m1] $m1 [catch {kosta::pex::kit_number "" t} m2] $m2
} -result {1.35e-15 4e-17 1 {t: '1.5E-15*' is not a number or a product of numbers} 1 {t: no value}}

test pex-resistors-1 {an extracted netlist without its R lines (pass 1 resistances lost) fails} -body {
    pex_test::verdict [pex_test::damaged nores {pex_test::lines_without {^R}}]
} -match glob -result {FAIL: *no parasitic resistance*}

# --- Capacitance audit -------------------------------------------------------

test pex-ctotal-real-1 {the real netlist's total matches the capacitance-only extraction within the tolerance} -body {
    set result [kosta::pex::capacitance_audit $real_netlist $conly_netlist]
    list [dict get $result verdict] [expr {abs([dict get $result difference]) < [dict get $result tolerance]}] \
        [expr {[dict get $result conly_c] > 0}]
} -result {PASS 1 1}

test pex-ctotal-real-2 {Magic's RC netlist counts each capacitance once: its total and the capacitance-only total agree to 0.1 %} -body {
    set raw [dict get [kosta::pex::summary [kosta::pex::parse_netlist $raw_netlist]] total_c]
    set conly [dict get [kosta::pex::summary [kosta::pex::parse_netlist $conly_netlist]] total_c]
    expr {abs($raw - $conly) / $conly < 0.001}
} -result 1

test pex-ctotal-case-1 {the kept unplanted netlist passes against its capacitance-only extraction} -body {
    pex_test::capacitance [file join $cases_dir pex_extracted.spice] [file join $cases_dir pex_conly.spice]
} -result {PASS: }

test pex-ctotal-case-2 {the planted case (one capacitor written twice) fails} -body {
    pex_test::capacitance [file join $cases_dir pex_cap_twice.spice] [file join $cases_dir pex_conly.spice]
} -match glob -result {FAIL: capacitance audit: the simulated netlist holds * fF, the capacitance-only extraction * fF: +2.6* %, beyond 1 %*}

test pex-ctotal-over-1 {a total just past the tolerance above the capacitance-only total fails} -body {
    pex_test::capacitance [pex_test::damaged c_over {pex_test::total_off_by 0.0101}] $conly_netlist
} -match glob -result {FAIL: *+1.01 %, beyond 1 %*}

test pex-ctotal-over-2 {a total just inside the tolerance above passes} -body {
    pex_test::capacitance [pex_test::damaged c_over_in {pex_test::total_off_by 0.0099}] $conly_netlist
} -result {PASS: }

test pex-ctotal-under-1 {a total just past the tolerance below the capacitance-only total fails} -body {
    pex_test::capacitance [pex_test::damaged c_under {pex_test::total_off_by -0.0101}] $conly_netlist
} -match glob -result {FAIL: *-1.01 %, beyond 1 %*}

test pex-ctotal-under-2 {a total just inside the tolerance below passes} -body {
    pex_test::capacitance [pex_test::damaged c_under_in {pex_test::total_off_by -0.0099}] $conly_netlist
} -result {PASS: }

test pex-ctotal-missing-1 {a missing capacitance-only netlist fails} -body {
    pex_test::capacitance $real_netlist [file join [kosta_test::scratch pex_conly_missing] none.conly.spice]
} -match glob -result {FAIL: *no usable capacitance-only netlist: *none.conly.spice is missing*}

test pex-ctotal-garbled-1 {a capacitance-only netlist with a line the reader does not know fails} -body {
    set path [file join [kosta_test::scratch pex_conly_garbled] garbled.conly.spice]
    kosta::write_file $path [string map [list "\n.ends" "\nC0 out vss 1.2.3f\n.ends"] [kosta::read_file $conly_netlist]]
    pex_test::capacitance $real_netlist $path
} -match glob -result {FAIL: *no usable capacitance-only netlist: *'1.2.3f' is not a SPICE number*}

test pex-ctotal-garbled-2 {a capacitance-only netlist cut before .ends fails} -body {
    set path [file join [kosta_test::scratch pex_conly_cut] cut.conly.spice]
    kosta::write_file $path [pex_test::lines_without {^\.ends} [kosta::read_file $conly_netlist]]
    pex_test::capacitance $real_netlist $path
} -match glob -result {FAIL: *has no .ends: cut short*}

test pex-ctotal-empty-1 {an empty capacitance-only netlist fails} -body {
    set path [kosta::write_file [file join [kosta_test::scratch pex_conly_empty] empty.conly.spice] ""]
    pex_test::capacitance $real_netlist $path
} -match glob -result {FAIL: *is empty*}

test pex-ctotal-nocap-1 {a capacitance-only netlist without capacitors fails} -body {
    set path [file join [kosta_test::scratch pex_conly_nocap] nocap.conly.spice]
    kosta::write_file $path [pex_test::lines_without {^C} [kosta::read_file $conly_netlist]]
    pex_test::capacitance $real_netlist $path
} -match glob -result {FAIL: *holds no capacitance*}

# --- Connectivity audit ------------------------------------------------------

test pex-conn-real-1 {the real netlist, resistors shorted, matches the schematic in netgen} -body {
    set result [kosta::pex::connectivity_audit $variant $real_netlist $schematic_netlist [kosta_test::scratch pex_conn_real]]
    list [dict get $result verdict] [dict get $result final] [dict get $result reasons]
} -result {PASS {Circuits match uniquely.} {}}

test pex-conn-real-2 {netgen merged the fingers: the shorted copy holds one line per finger (dummies too), the report one device per schematic device} -body {
    set dir [kosta_test::scratch pex_conn_real_fingers]
    kosta::pex::connectivity_audit $variant $real_netlist $schematic_netlist $dir
    set report [kosta::read_file [file join $dir report.txt]]
    # Fingers and devices per model, from the generated sizes.
    set fingers [dict create sg13_hv_nmos 0 sg13_hv_pmos 0]
    set count [dict create sg13_hv_nmos 0 sg13_hv_pmos 0]
    set sizes [dict get [kosta::load_variant sc_buffer_1p] devices]
    dict for {name size} $sizes {
        set model [kosta::topology::model_of $name]
        if {![dict exists $fingers $model]} continue
        dict incr fingers $model [dict get $size nf]
        dict incr count $model
    }
    # The dummy fingers of the matched rows, one schematic device per row.
    foreach {name model terminals size} [kosta::topology::dummies $sizes] {
        dict incr fingers $model [dict get $size nf]
        dict incr count $model
    }
    lmap model {sg13_hv_nmos sg13_hv_pmos} {
        regexp "$model \\([dict get $fingers $model]->[dict get $count $model]\\)" $report
    }
} -result {1 1}

test pex-conn-case-1 {the kept unplanted netlist matches its schematic} -body {
    pex_test::connectivity case_ok [file join $cases_dir pex_extracted.spice] [file join $cases_dir pex_schematic.spice]
} -result {PASS: }

test pex-conn-case-2 {the planted case (one finger's gate moved to another net) passes the netlist check but fails the connectivity audit} -body {
    set path [file join $cases_dir pex_terminal_moved.spice]
    list [pex_test::verdict $path] [pex_test::connectivity case_moved $path [file join $cases_dir pex_schematic.spice]]
} -match glob -result {{PASS: } {FAIL: connectivity audit against the schematic: netgen: * (Netlists do not match.*}}

test pex-conn-moved-1 {a copy of the real netlist with one finger's gate moved to another net fails the connectivity audit} -body {
    pex_test::connectivity moved [pex_test::damaged conn_moved pex_test::move_one_gate] $schematic_netlist
} -match glob -result {FAIL: connectivity audit against the schematic: netgen: *}

test pex-conn-short-1 {two internal nets joined fail the connectivity audit too} -body {
    pex_test::connectivity short [pex_test::damaged conn_short pex_test::join_two_internal_nets] $schematic_netlist
} -match glob -result {FAIL: connectivity audit against the schematic: netgen: *}

test pex-conn-missing-1 {a missing schematic netlist fails the connectivity audit} -body {
    pex_test::connectivity nosch $real_netlist [file join [kosta_test::scratch pex_conn_nosch] none.spice]
} -match glob -result {FAIL: connectivity audit: schematic netlist *none.spice is missing*}

test pex-conn-missing-2 {a missing simulated netlist fails the connectivity audit} -body {
    pex_test::connectivity nopex [file join [kosta_test::scratch pex_conn_nopex] none.pex.spice] $schematic_netlist
} -match glob -result {FAIL: connectivity audit: the simulated netlist cannot be read: *is missing*}

test pex-conn-garbled-1 {a schematic netlist netgen cannot compare (no .subckt of the variant) fails, not passes} -body {
    set path [kosta::write_file [file join [kosta_test::scratch pex_conn_garbled] sch.spice] "* nothing here\n"]
    pex_test::connectivity garbled $real_netlist $path
} -match glob -result {FAIL: connectivity audit: netgen could not judge it: *}

test pex-audit-1 {the gate's audits (capacitance-only extraction run anew) fail a netlist with a capacitor doubled and a gate moved in place of the real one} -body {
    set dir [kosta_test::scratch pex_audit]
    set planted [pex_test::move_one_gate [pex_test::total_off_by 0.05 [kosta::read_file $real_netlist]]]
    set mags [glob -directory [file dirname [kosta::pex::mag_path $variant]] *.mag]
    kosta_test::with_build $dir {
        foreach sub {layout netlist pex} { file mkdir [kosta::build_dir $variant $sub] }
        foreach mag $mags { file copy $mag [kosta::build_dir $variant layout] }
        file copy $schematic_netlist [kosta::build_dir $variant netlist]
        kosta::write_file [kosta::pex::netlist_path $variant] $planted
        set reasons [kosta::pex::audit $variant]
    }
    lmap reason $reasons { lindex [split $reason :] 0 }
} -result {{capacitance audit} {connectivity audit against the schematic}}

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

# A fallback that gave up (gmin or source stepping failed) fails a bench even
# where ngspice went on and printed figures (benches/swing.spice once read a
# point on a wrong solution after one); stepping that completed does not.
test pex-stepping-1 {a bench log with "gmin stepping failed" or "source stepping failed" fails; one with stepping that completed gives its figures} -body {
    set dir [kosta_test::scratch pex_stepping]
    set result {}
    foreach line {
        {Warning: Dynamic gmin stepping failed}
        {Warning: True gmin stepping failed}
        {Warning: source stepping failed}
    } {
        kosta::write_file [file join $dir swing.log] "Note: Starting dynamic gmin stepping\n$line\nKOSTA swing_low 0.29\nKOSTA swing_high 0.28\n"
        lappend result [catch {kosta::sim::parse_figures [file join $dir swing.log] {swing_low swing_high}} message] \
            [string match "*swing.log reports: $line" $message]
    }
    kosta::write_file [file join $dir swing.log] "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\nKOSTA swing_low 0.29\nKOSTA swing_high 0.28\n"
    lappend result [catch {kosta::sim::parse_figures [file join $dir swing.log] {swing_low swing_high}} figures] $figures
} -result {1 1 1 1 1 1 0 {swing_low 0.29 swing_high 0.28}}

# The net-name repair run inside the Magic script after extresist
# (kosta::pex::keep_net_names_tcl): a net killed with no sub-node of its own
# name gets its first sub-node renamed to it; a net that kept its name is
# left alone.
proc pex_test::keep_names {text} {
    set dir [kosta_test::scratch pex_keep_names]
    set path [kosta::write_file [file join $dir case.res.ext] $text]
    namespace eval ::pex_keep_names [set kosta::pex::keep_net_names_tcl]
    set printed [kosta_test::capture_stdout { ::pex_keep_names::kosta_keep_net_names $path }]
    return [list [kosta::read_file $path] [string trim $printed]]
}

test pex-keep-names-1 {a killed net without a sub-node of its name: its first sub-node takes the name, the killnode line goes} -body {
    pex_test::keep_names [join {
        {killnode "tail"}
        {rnode "tail.t0" 0 0 3656 4074 0}
        {rnode "tail.t1" 0 0 10978 2992 0}
        {resist "tail.t1" "tail.t0" 78.6903}
        {device msubckt sg13_hv_pmos 1 2 3 4  "vdd" "inn" 400 0 "mirror" 2300 1,1 "tail.t0" 2300 1,1}
    } \n]
} -result [list [join {
        {rnode "tail" 0 0 3656 4074 0}
        {rnode "tail.t1" 0 0 10978 2992 0}
        {resist "tail.t1" "tail" 78.6903}
        {device msubckt sg13_hv_pmos 1 2 3 4  "vdd" "inn" 400 0 "mirror" 2300 1,1 "tail" 2300 1,1}
    } \n] {KOSTA pex kept net name tail on sub-node tail.t0}]

test pex-keep-names-2 {a killed net with a sub-node of its own name, and a name that only starts alike, are left as they are} -body {
    set text [join {
        {killnode "tail"}
        {rnode "tail" 0 0 832 1020 0}
        {rnode "tail.t1" 0 0 6458 2992 0}
        {killnode "out"}
        {rnode "out2.t0" 0 0 1 1 0}
        {rnode "out" 0 0 2 2 0}
    } \n]
    lassign [pex_test::keep_names $text] after printed
    list [expr {$after eq $text}] $printed
} -result {1 {}}

cleanupTests
