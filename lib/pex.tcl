# Extraction (PEX) stage: Magic RC extraction of build/<v>/layout/<v>.mag into
# build/<v>/pex/<v>.pex.spice, then the same benches as the schematic on it
# (kosta::sim::run_views, view "pex", every corner of the run, side by side).
#
# What Magic runs (in build/<v>/pex/, on copies of the layout's .mag files),
# on the flattened top cell, in two passes (kosta::pex::magic_script says why):
#   1. extract no coupling; extract do resistance; extract all; ext2sim;
#      extresist all -> <v>.res.ext (wire resistances);
#   2. extract do coupling; extract no resistance; extract all -> <v>.ext
#      (every capacitance once; pass 1's <v>.res.ext stays);
#      ext2spice extresist on; ext2spice cthresh 0; ext2spice subcircuit top on
# giving <v>.ext.spice: kit device subcircuits (one per finger), the wire
# resistances and every coupling and ground capacitance. `ext2spice lvs` is not
# used: it resets cthresh (measured: 0 capacitors written after it).
#
# Two audits of the netlist that is simulated:
# - capacitance: a capacitance-only extraction (extract all; ext2spice
#   cthresh 0, in pex/conly/) gives the reference total; the two totals must
#   agree within c_total_tolerance;
# - connectivity: a copy with the parasitic resistors shorted and the
#   capacitors dropped (pex/connectivity/) is compared with the schematic
#   netlist by netgen under the kit's setup (kosta::lvs::compare, as the LVS
#   stage does), so the nets the benches see are the schematic's.
#
# The gate fails on: Magic stopping on a script error or exiting non-zero, no
# extracted netlist, a line it cannot read, a subcircuit not named <v> or with
# pins other than the schematic's in the schematic's order, no parasitic
# capacitance or resistance, a kit device kind missing, a count of nets (nodes
# joined through the parasitic resistors) other than the schematic's, a pin on
# no device, a node left with only capacitors on it, a MIM cap with a
# parasitic across its plates near its drawn value at any cap section of the
# corner set (a duplicated top plate), either audit failing or unable to run,
# a bench that fails on the extracted netlist (kosta::sim::parse_figures reads
# each bench log for singular matrices and other failures, as on the
# schematic). The figures are judged against the specification by the spec
# checker (kosta check), not here. LVS judges the layout's own extraction.

namespace eval kosta::pex {
    # A parasitic across the MIM plates this large a fraction of the drawn value
    # means the plate capacitance was extracted twice (it would be ~1.0).
    variable cmim_duplicate_fraction 0.5
    # Largest relative difference allowed between the total capacitance of the
    # simulated netlist and of the capacitance-only extraction. Both come from
    # the same geometry, so they should differ only by what the rppd body merge
    # drops (measured 0.14 fF of 691.9 fF, 0.02 %) and by rounding; the
    # double count this guards against was +171 %. 1 % lets 50x the measured
    # difference through and still fails one duplicated capacitor of more than
    # 1 % of the total (6.9 fF here; the output load is 1 pF).
    variable c_total_tolerance 0.01
}

proc kosta::pex::mag_path {variant_name} {
    return [kosta::build_dir $variant_name layout $variant_name.mag]
}

proc kosta::pex::netlist_path {variant_name} {
    return [kosta::build_dir $variant_name pex $variant_name.pex.spice]
}

# The layout is flattened first: extresist on the hierarchical layout (the
# kit's device generators make one cell per device) lost the connections
# between the top cell and the device cells; on the first layout of
# sc_buffer_1p its netlist held 40 separate nets instead of 10, with the out
# pin on no device. Flattened, it held the schematic's 10 nets.
proc kosta::pex::flatten_lines {variant_name} {
    set flat ${variant_name}_flat
    return [list \
        "load $variant_name" \
        "flatten $flat" \
        "load $flat" \
        "cellname delete $variant_name" \
        "cellname rename $flat $variant_name" \
        "select top cell"]
}

# Two passes, because Magic 8.3.629's extresist counts coupling twice: its
# .res.ext rnode capacitances (written as capacitance to ground) sum to each
# net's coupling, and ext2spice still adds the net's substrate capacitance.
# Measured on sc_buffer_1p: 1877.3 fF against 691.9 fF capacitance-only.
# Pass 1 without coupling gives the same 503 resistors with rnode
# capacitances of 0; pass 2 without resistance writes the .ext that every
# capacitance comes from: 691.9 fF, the capacitance-only values line for line.
# Pass 2 leaves the .res.ext in place; if it did not, no resistors would be
# written and kosta::pex::check fails.
# Rescaling the rnode capacitances to each net's substrate capacitance (the
# kit notes' other way) gave 789.9 fF (substrate counted at the port node
# too); with the .ext node capacitances zeroed as well, 688.9 fF (the rppd
# body, a net without rnodes, lost) - and it rewrites Magic's files by format.
# Cost of the two passes: each net's capacitance sits at one node, not along
# its wires (rescaling would spread only the substrate 14 % of it).
proc kosta::pex::magic_script {variant_name raw_name} {
    variable keep_net_names_tcl
    return [join [concat \
        [list "# Written by kosta::pex::extract: RC extraction of $variant_name, two passes."] \
        [split [string trim $keep_net_names_tcl] \n] \
        [flatten_lines $variant_name] \
        [list \
        "extract no coupling" \
        "extract do resistance" \
        "extract all" \
        "ext2sim labels on" \
        "ext2sim" \
        "extresist all" \
        "kosta_keep_net_names $variant_name.res.ext" \
        "extract do coupling" \
        "extract no resistance" \
        "extract all" \
        "ext2spice extresist on"] \
        [netlist_lines $raw_name]] \n]
}

# The netlist write shared by both extractions: every capacitance, the top
# cell as a subcircuit, ngspice syntax; then quit.
proc kosta::pex::netlist_lines {out_name} {
    return [list \
        "ext2spice cthresh 0" \
        "ext2spice subcircuit top on" \
        "ext2spice format ngspice" \
        "ext2spice -o $out_name" \
        "quit -noprompt" ""]
}

# The capacitance-only extraction, flattened as the RC one is (hierarchical,
# it gave 710.4 fF against 691.9 fF flat: not like with like).
proc kosta::pex::conly_script {variant_name conly_name} {
    return [join [concat \
        [list "# Written by kosta::pex::extract_conly: capacitance-only extraction of $variant_name."] \
        [flatten_lines $variant_name] \
        [list "extract all"] \
        [netlist_lines $conly_name]] \n]
}

# Runs a Magic script in the run folder on copies of the layout's .mag files;
# returns {exit_code netlist_path}.
# A net that extresist splits into sub-nodes is killed in the .res.ext
# (killnode) and its capacitance in the .ext stays on the net's own name; where
# one sub-node keeps that name, ext2spice joins the two. Where none does (seen
# on net tail of sc_buffer_1p once it carried a label: its sub-nodes tail.t0
# and tail.t1 only), the net's capacitance was dropped: 56 fF, caught by the
# capacitance audit (803.2 fF against 859.3 fF capacitance-only). This Tcl,
# run inside the Magic script after extresist, gives such a net's first
# sub-node the net's name and removes its killnode line; it prints one line
# per net it renamed ("KOSTA pex kept net name ...", in extract.log).
namespace eval kosta::pex {
variable keep_net_names_tcl {
proc kosta_keep_net_names {path} {
    set fh [open $path r]
    set lines [split [read $fh] \n]
    close $fh
    set killed {}
    set rnodes {}
    foreach line $lines {
        if {[regexp {^killnode "([^"]+)"} $line -> name]} { lappend killed $name }
        if {[regexp {^rnode "([^"]+)"} $line -> name]} { lappend rnodes $name }
    }
    set renames {}
    foreach name $killed {
        if {$name in $rnodes} continue
        foreach rnode $rnodes {
            if {[string first "$name." $rnode] == 0} {
                lappend renames $name $rnode
                break
            }
        }
    }
    if {![llength $renames]} return
    set out {}
    foreach line $lines {
        set skip 0
        foreach {name rnode} $renames {
            if {$line eq "killnode \"$name\""} { set skip 1 }
        }
        if {$skip} continue
        foreach {name rnode} $renames {
            set line [string map [list "\"$rnode\"" "\"$name\""] $line]
        }
        lappend out $line
    }
    set fh [open $path w]
    puts -nonewline $fh [join $out \n]
    close $fh
    foreach {name rnode} $renames { puts "KOSTA pex kept net name $name on sub-node $rnode" }
}
}
}

proc kosta::pex::run_magic {variant_name dir script out_name} {
    kosta::require_tool magic
    set mag [mag_path $variant_name]
    foreach cell [glob -nocomplain -directory [file dirname $mag] *.mag] {
        file copy -force $cell $dir
    }
    kosta::write_file [file join $dir extract.tcl] $script
    set code [kosta::run_status $dir extract.log env PDK=ihp-sg13g2 \
        magic -dnull -noconsole -rcfile [kosta::layout::magicrc] extract.tcl]
    return [list $code [file join $dir $out_name]]
}

proc kosta::pex::extract {variant_name dir} {
    set raw_name $variant_name.ext.spice
    return [run_magic $variant_name $dir [magic_script $variant_name $raw_name] $raw_name]
}

proc kosta::pex::conly_path {variant_name} {
    return [kosta::build_dir $variant_name pex conly $variant_name.conly.spice]
}

proc kosta::pex::extract_conly {variant_name} {
    set dir [kosta::fresh_dir [file dirname [conly_path $variant_name]]]
    set name [file tail [conly_path $variant_name]]
    return [run_magic $variant_name $dir [conly_script $variant_name $name] $name]
}

# "Error parsing ..." from a Magic log beside the netlist, or "".
proc kosta::pex::magic_stopped {out_path} {
    set log [file join [file dirname $out_path] extract.log]
    if {[file readable $log] && [regexp -line {^Error parsing.*$} [kosta::read_file $log] stopped]} {
        return $stopped
    }
    return ""
}

# ---------------------------------------------------------------------------
# Reading a SPICE netlist of the shape ext2spice writes.

# A SPICE number with its scale suffix (f p n u m k meg g t, any case).
proc kosta::pex::spice_value {text} {
    set scales {meg 1e6 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 g 1e9 t 1e12 a 1e-18}
    set lower [string tolower $text]
    if {[string is double -strict $lower]} { return [expr {double($lower)}] }
    foreach {suffix scale} $scales {
        if {[regexp "^(\[-+0-9.e\]+)${suffix}\[a-z\]*\$" $lower -> number] && [string is double -strict $number]} {
            return [expr {$number * $scale}]
        }
    }
    error "'$text' is not a SPICE number"
}

# Returns a dict: name, pins, ends (1 if .ends was read), elements (each
# {kind name nodes value model text}; value for R and C, model and the whole
# line for X), lines (continuations joined). Raises an error on a line
# it cannot read, so nothing in the netlist goes unchecked.
proc kosta::pex::parse_netlist {path} {
    if {![file exists $path]} { error "extracted netlist $path is missing" }
    if {[file size $path] == 0} { error "extracted netlist $path is empty" }
    set lines {}
    foreach line [split [kosta::read_file $path] \n] {
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set result [dict create name "" pins {} elements {} lines $lines ends 0]
    foreach line $lines {
        set text [string trim [lindex [split $line \$] 0]]
        if {$text eq "" || [string index $text 0] eq "*"} continue
        set words [regexp -all -inline {\S+} $text]
        set first [string tolower [lindex $words 0]]
        switch -glob -- $first {
            .subckt {
                if {[dict get $result name] ne ""} { error "$path holds more than one .subckt" }
                dict set result name [lindex $words 1]
                dict set result pins [lrange $words 2 end]
            }
            .ends   { dict set result ends 1 }
            .end    {}
            x*      { dict lappend result elements [device_element $path $words] }
            r* - c* { dict lappend result elements [two_node_element $path $words] }
            default { error "$path: unparsed line '$line'" }
        }
    }
    return $result
}

proc kosta::pex::device_element {path words} {
    set plain {}
    foreach word [lrange $words 1 end] {
        if {[string first = $word] < 0} { lappend plain $word }
    }
    if {[llength $plain] < 2} { error "$path: device line '[join $words]' has no model" }
    return [list X [lindex $words 0] [lrange $plain 0 end-1] "" [lindex $plain end] [join $words]]
}

proc kosta::pex::two_node_element {path words} {
    if {[llength $words] != 4} { error "$path: unparsed line '[join $words]'" }
    lassign $words name a b value
    if {[catch {spice_value $value} number]} { error "$path: line '[join $words]': $number" }
    return [list [string toupper [string index $name 0]] $name [list $a $b] $number ""]
}

# The net a node belongs to: extresist names a net's pieces <net>.t<n> / <net>.n<n>.
proc kosta::pex::net_of {node} {
    regsub {\.[tn][0-9]+$} $node "" net
    return $net
}

# Nodes joined to nothing but capacitors (ports and ground excluded): no DC
# path, so ngspice meets a singular matrix there.
proc kosta::pex::capacitor_only_nodes {netlist} {
    set kinds [dict create]
    foreach element [dict get $netlist elements] {
        lassign $element kind name nodes
        foreach node $nodes { dict lappend kinds $node $kind }
    }
    set result {}
    dict for {node used} $kinds {
        if {$node eq "0" || $node in [dict get $netlist pins]} continue
        if {[lsort -unique $used] eq "C"} { lappend result $node }
    }
    return $result
}

# Union-find parents of the nodes joined through parasitic resistors (kosta::pex::find_root reads them).
proc kosta::pex::resistor_parents {netlist} {
    set parent [dict create]
    foreach element [dict get $netlist elements] {
        lassign $element kind name nodes
        if {$kind ne "R"} continue
        set a [find_root parent [lindex $nodes 0]]
        set b [find_root parent [lindex $nodes 1]]
        if {$a ne $b} { dict set parent $a $b }
    }
    return $parent
}

# The nets of the extracted netlist: nodes joined through parasitic resistors,
# counting only groups with a device terminal or a pin. Returns a dict
# representative node -> members.
proc kosta::pex::nets {netlist} {
    set parent [resistor_parents $netlist]
    set groups [dict create]
    foreach element [dict get $netlist elements] {
        lassign $element kind name nodes
        if {$kind ne "X"} continue
        foreach node $nodes { dict lappend groups [find_root parent $node] $node }
    }
    foreach pin [dict get $netlist pins] { dict lappend groups [find_root parent $pin] $pin }
    return $groups
}

# 1 when the pin's net (groups from kosta::pex::nets) reaches a device terminal.
proc kosta::pex::pin_on_device {groups pin} {
    foreach members [dict values $groups] {
        if {$pin in $members} { return [expr {[llength [lsearch -all -exact $members $pin]] < [llength $members]}] }
    }
    return 0
}

proc kosta::pex::find_root {parent_var node} {
    upvar 1 $parent_var parent
    while {[dict exists $parent $node]} { set node [dict get $parent $node] }
    return $node
}

# ---------------------------------------------------------------------------
# The rppd body. Magic extracts the resistor's body (the unsalicided poly) as a
# node of its own that no device line names: it carries only the body's
# capacitance to the substrate and to the two end contacts. ngspice finds a
# singular matrix there. The body is a distributed RC line; its capacitance
# is moved half to each end terminal of its rppd (the pi model of the line).
# The half of a body-to-end capacitor that would join that end to itself is
# dropped.

# The rppd whose two end nets both couple to the node; "" if none.
proc kosta::pex::rppd_of_body {netlist body} {
    set coupled {}
    foreach element [dict get $netlist elements] {
        lassign $element kind name nodes
        if {$kind ne "C" || $body ni $nodes} continue
        foreach node $nodes { if {$node ne $body} { lappend coupled [net_of $node] } }
    }
    foreach element [dict get $netlist elements] {
        lassign $element kind name nodes value model
        if {$kind ne "X" || $model ne "rppd"} continue
        lassign $nodes end1 end2
        if {[net_of $end1] in $coupled && [net_of $end2] in $coupled} { return $element }
    }
    return ""
}

# Returns {netlist moved}: the netlist with each rppd body's capacitors moved to
# the rppd's ends, and a list of {body rppd_name capacitor_count}.
proc kosta::pex::merge_rppd_bodies {netlist} {
    set moved {}
    foreach body [capacitor_only_nodes $netlist] {
        set rppd [rppd_of_body $netlist $body]
        if {$rppd eq ""} continue
        lassign [lindex $rppd 2] end1 end2
        set kept {}
        set count 0
        foreach element [dict get $netlist elements] {
            lassign $element kind name nodes value
            if {$kind ne "C" || $body ni $nodes} { lappend kept $element; continue }
            incr count
            set other [lindex $nodes [expr {[lindex $nodes 0] eq $body ? 1 : 0}]]
            foreach end [list $end1 $end2] suffix {_end1 _end2} {
                if {[net_of $other] eq [net_of $end]} continue
                lappend kept [list C $name$suffix [list $other $end] [expr {$value / 2.0}] ""]
            }
        }
        dict set netlist elements $kept
        lappend moved [list $body [lindex $rppd 1] $count]
    }
    return [list $netlist $moved]
}

# ---------------------------------------------------------------------------
# Writing the netlist ngspice reads.

# Device lines are written as Magic wrote them (parameters included).
proc kosta::pex::element_line {element} {
    lassign $element kind name nodes value model text
    if {$kind eq "X"} { return $text }
    return "$name [join $nodes] [format %.6g $value]"
}

proc kosta::pex::write_netlist {path netlist raw_path moved} {
    set lines [list \
        "* [dict get $netlist name]: RC extraction by Magic of the flattened layout, written by bin/kosta pex." \
        "* Magic's own netlist is [file tail $raw_path] beside this file. Changed from it: each rppd" \
        "* body node (capacitors only, which ngspice cannot solve) had its capacitors moved half" \
        "* to each end of its rppd:"]
    foreach item $moved {
        lassign $item body rppd count
        lappend lines "*   body $body of $rppd: $count capacitor(s)"
    }
    if {![llength $moved]} { lappend lines "*   none found" }
    lappend lines ".subckt [dict get $netlist name] [join [dict get $netlist pins]]"
    foreach element [dict get $netlist elements] {
        lappend lines [element_line $element]
    }
    # A netlist Magic cut short stays cut short, so that the check sees it.
    if {[dict get $netlist ends]} { lappend lines ".ends [dict get $netlist name]" }
    lappend lines ""
    kosta::write_file $path [join $lines \n]
}

# ---------------------------------------------------------------------------
# Checking an extracted netlist. Returns a dict:
#   verdict PASS|FAIL, reasons, capacitors (count), nonzero, total_c (F),
#   resistors, devices {model count}, nets, cmim (from kosta::pex::cmim_parasitics),
#   cap_sections (from kosta::pex::cap_section_params).

proc kosta::pex::summary {netlist} {
    set result [dict create capacitors 0 nonzero 0 total_c 0.0 resistors 0 devices [dict create]]
    foreach element [dict get $netlist elements] {
        lassign $element kind name nodes value model
        switch -- $kind {
            C {
                dict incr result capacitors
                if {$value != 0} { dict incr result nonzero }
                dict set result total_c [expr {[dict get $result total_c] + $value}]
            }
            R { dict incr result resistors }
            X {
                set devices [dict get $result devices]
                dict incr devices $model
                dict set result devices $devices
            }
        }
    }
    return $result
}

# The MIM capacitance of each cap section of the corner set, read from the
# kit: cornerCAP.lib sets cap_carea and cap_cpara per section; capacitors_mod.lib
# has cmim_core CJ=cap_carea (F per um^2, as cap_cmim passes w and l in um)
# and CJSW (F per um, the same in every section). cap_cpara scales only the
# kit's cparasitic subcircuit, which this netlist does not use (Magic writes
# plain C lines): the parasitics are the same in every corner.

# The cap sections the corners of spec/conditions.tcl name, in order. All of
# them, not only the run's (KOSTA_CORNERS): this check runs no simulation.
proc kosta::pex::cap_sections {} {
    set sections {}
    dict for {name corner} $kosta::conditions::corners {
        if {![dict exists $corner cap]} { error "corner $name names no cap section" }
        if {[dict get $corner cap] ni $sections} { lappend sections [dict get $corner cap] }
    }
    return $sections
}

# A kit .param value: a number or a product of numbers (cornerCAP.lib writes
# 0.9*1.5E-15); anything else is an error, not a guess.
proc kosta::pex::kit_number {text where} {
    if {[string trim $text] eq ""} { error "$where: no value" }
    set product 1.0
    foreach factor [split [string trim $text] *] {
        if {![string is double -strict [string trim $factor]]} {
            error "$where: '$text' is not a number or a product of numbers"
        }
        set product [expr {$product * [string trim $factor]}]
    }
    return $product
}

# Returns a dict section -> {carea F/um^2 cpara 1 cjsw F/um}.
proc kosta::pex::cap_section_params {sections} {
    set models [file join [kosta::kit_dir] libs.tech ngspice models]
    set corner_lib [file join $models cornerCAP.lib]
    set mod_lib [file join $models capacitors_mod.lib]
    set mod [kosta::read_file $mod_lib]
    if {![regexp -nocase -line {^\.model\s+cmim_core\s+C\s*\((.*)\)\s*$} $mod -> card]} {
        error "$mod_lib has no '.model cmim_core C (...)' line"
    }
    if {![regexp -nocase {\mCJ\s*=\s*(\S+)} $card -> cj] || [string tolower $cj] ne "cap_carea"} {
        error "$mod_lib: cmim_core CJ is not cap_carea (the area capacitance is read from cornerCAP.lib as cap_carea)"
    }
    if {![regexp -nocase {\mCJSW\s*=\s*(\S+)} $card -> cjsw]} { error "$mod_lib: cmim_core has no CJSW" }
    set cjsw [kit_number $cjsw "$mod_lib cmim_core CJSW"]
    set text [kosta::read_file $corner_lib]
    set result [dict create]
    foreach section $sections {
        if {![regexp -nocase "\\n\\.lib\\s+$section\\s*\\n(.*?)\\n\\.endl\\s+$section" "\n$text" -> body]} {
            error "$corner_lib has no section $section"
        }
        set params [dict create cjsw $cjsw]
        foreach name {carea cpara} {
            if {![regexp -nocase -line "^\\.param\\s+cap_$name\\s*=\\s*(.*?)\\s*\$" $body -> value]} {
                error "$corner_lib section $section sets no cap_$name"
            }
            dict set params $name [kit_number $value "$corner_lib section $section cap_$name"]
        }
        dict set result $section $params
    }
    return $result
}

# Each cap_cmim: {name across {section drawn ...}}: the parasitic capacitance
# Magic reports between the nets of its two plates and its drawn value in
# each cap section (sections: from kosta::pex::cap_section_params).
proc kosta::pex::cmim_parasitics {netlist sections} {
    set result {}
    foreach device [dict get $netlist elements] {
        lassign $device kind name nodes - model text
        if {$kind ne "X" || $model ne "cap_cmim"} continue
        lassign $nodes plus minus
        if {![regexp -nocase {\ml=(\S+)} $text -> l] || ![regexp -nocase {\mw=(\S+)} $text -> w]} {
            error "cap_cmim $name has no w and l"
        }
        set w_um [expr {[spice_value $w] * 1e6}]
        set l_um [expr {[spice_value $l] * 1e6}]
        set drawn [dict create]
        dict for {section params} $sections {
            dict set drawn $section [expr {[dict get $params carea] * $w_um * $l_um \
                + [dict get $params cjsw] * 2 * ($w_um + $l_um)}]
        }
        set plates [lsort [list [net_of $plus] [net_of $minus]]]
        set across 0.0
        foreach element [dict get $netlist elements] {
            lassign $element kind - nodes value
            if {$kind eq "C" && [lsort [list [net_of [lindex $nodes 0]] [net_of [lindex $nodes 1]]]] eq $plates} {
                set across [expr {$across + $value}]
            }
        }
        lappend result [list $name $across $drawn]
    }
    return $result
}

proc kosta::pex::check {variant_name path} {
    variable cmim_duplicate_fraction
    set reasons {}
    if {[catch {parse_netlist $path} netlist]} {
        return [dict create verdict FAIL reasons [list $netlist] capacitors 0 nonzero 0 total_c 0.0 \
            resistors 0 devices {} cmim {} nets 0 cap_sections {}]
    }
    set result [summary $netlist]
    set pins [kosta::topology::pins]
    if {[dict get $netlist name] ne $variant_name} {
        lappend reasons "the subcircuit is named '[dict get $netlist name]', not $variant_name"
    }
    if {[dict get $netlist pins] ne $pins} {
        lappend reasons "the subcircuit pins are '[dict get $netlist pins]', the schematic's are '$pins'"
    }
    if {![dict get $netlist ends]} { lappend reasons "the subcircuit has no .ends: the netlist is cut short" }
    if {[dict get $result nonzero] == 0 || [dict get $result total_c] <= 0} {
        lappend reasons "the netlist holds no parasitic capacitance"
    }
    # Pass 2 uses pass 1's .res.ext: one that did not fit would leave no resistors.
    if {[dict get $result resistors] == 0} { lappend reasons "the netlist holds no parasitic resistance" }
    set models [lsort -unique [lmap {name model terminals} [kosta::topology::devices] {set model}]]
    foreach model $models {
        if {![dict exists [dict get $result devices] $model]} { lappend reasons "no $model device was extracted" }
    }
    set groups [nets $netlist]
    set net_count [dict size $groups]
    dict set result nets $net_count
    set schematic_nets [llength [kosta::topology::nets]]
    if {$net_count != $schematic_nets} {
        lappend reasons "the extracted netlist has $net_count nets joined through its resistors, the schematic $schematic_nets: an open or a short in the extraction"
    }
    foreach pin [dict get $netlist pins] {
        if {![pin_on_device $groups $pin]} { lappend reasons "pin $pin is on no device" }
    }
    foreach node [capacitor_only_nodes $netlist] {
        lappend reasons "node $node has only capacitors on it (ngspice: singular matrix)"
    }
    set sections {}
    set cmim {}
    if {[catch {cap_section_params [cap_sections]} sections]} {
        lappend reasons "the MIM capacitance of the cap sections cannot be read from the kit: $sections"
        set sections {}
    } elseif {[catch {cmim_parasitics $netlist $sections} cmim]} {
        lappend reasons $cmim
        set cmim {}
    }
    dict set result cap_sections $sections
    dict set result cmim $cmim
    # Judged against every section: the parasitic is the same in each, so the
    # least drawn value (cap_bcs) is the one that binds.
    foreach item $cmim {
        lassign $item name across drawn
        dict for {section value} $drawn {
            if {$across > $cmim_duplicate_fraction * $value} {
                lappend reasons [format "%s: %.4g fF of parasitic across its plates against %.4g fF drawn at %s: plate capacitance extracted twice" \
                    $name [expr {$across * 1e15}] [expr {$value * 1e15}] $section]
            }
        }
    }
    dict set result reasons $reasons
    dict set result verdict [expr {[llength $reasons] ? "FAIL" : "PASS"}]
    return $result
}

proc kosta::pex::print_check {result} {
    puts [format "pex:   %d parasitic capacitors (%d non-zero), total %.4g fF; %d parasitic resistors" \
        [dict get $result capacitors] [dict get $result nonzero] [expr {[dict get $result total_c] * 1e15}] \
        [dict get $result resistors]]
    puts "pex:   [dict get $result nets] nets (nodes joined through the parasitic resistors), schematic [llength [kosta::topology::nets]]"
    dict for {model count} [dict get $result devices] {
        puts [format "pex:   %-14s %d device line(s)" $model $count]
    }
    dict for {section params} [dict get $result cap_sections] {
        puts [format "pex:   %-8s cap_carea %.4g F/um^2, cap_cpara %.3g, cmim CJSW %.3g F/um (kit)" \
            $section [dict get $params carea] [dict get $params cpara] [dict get $params cjsw]]
    }
    foreach item [dict get $result cmim] {
        lassign $item name across drawn
        dict for {section value} $drawn {
            puts [format "pex:   %s at %-8s drawn %.4g fF, parasitic across its plates %.4g fF (%.2g %%)" \
                $name $section [expr {$value * 1e15}] [expr {$across * 1e15}] [expr {$value > 0 ? 100.0 * $across / $value : 0}]]
        }
    }
    foreach reason [dict get $result reasons] { puts "pex:   FAIL: $reason" }
}

# ---------------------------------------------------------------------------
# Capacitance audit: the simulated netlist's total against the
# capacitance-only extraction's. Returns a dict verdict, reasons, total_c,
# conly_c (F), difference (relative to conly_c, "" when not computed).

proc kosta::pex::capacitance_audit {netlist_path conly_path} {
    variable c_total_tolerance
    set result [dict create verdict FAIL reasons {} total_c "" conly_c "" difference "" tolerance $c_total_tolerance]
    set reasons {}
    if {[catch {summary [parse_netlist $netlist_path]} simulated]} {
        lappend reasons "capacitance audit: the simulated netlist cannot be read: $simulated"
    } else {
        dict set result total_c [dict get $simulated total_c]
    }
    if {[catch {parse_netlist $conly_path} conly]} {
        lappend reasons "capacitance audit: no usable capacitance-only netlist: $conly"
    } elseif {![dict get $conly ends]} {
        lappend reasons "capacitance audit: the capacitance-only netlist $conly_path has no .ends: cut short"
    } else {
        set conly_c [dict get [summary $conly] total_c]
        dict set result conly_c $conly_c
        if {$conly_c <= 0} {
            lappend reasons "capacitance audit: the capacitance-only netlist $conly_path holds no capacitance"
        }
    }
    if {![llength $reasons]} {
        set difference [expr {([dict get $result total_c] - $conly_c) / $conly_c}]
        dict set result difference $difference
        if {abs($difference) > $c_total_tolerance} {
            lappend reasons [format "capacitance audit: the simulated netlist holds %.4g fF, the capacitance-only extraction %.4g fF: %+.2f %%, beyond %.3g %% (a capacitance counted twice or lost)" \
                [expr {[dict get $result total_c] * 1e15}] [expr {$conly_c * 1e15}] [expr {100.0 * $difference}] \
                [expr {100.0 * $c_total_tolerance}]]
        }
    }
    dict set result reasons $reasons
    dict set result verdict [expr {[llength $reasons] ? "FAIL" : "PASS"}]
    return $result
}

proc kosta::pex::print_capacitance_audit {result} {
    if {[dict get $result difference] ne ""} {
        puts [format "pex:   total capacitance: simulated netlist %.4g fF, capacitance-only extraction %.4g fF (%+.3f %%, tolerance %.3g %%)" \
            [expr {[dict get $result total_c] * 1e15}] [expr {[dict get $result conly_c] * 1e15}] \
            [expr {100.0 * [dict get $result difference]}] [expr {100.0 * [dict get $result tolerance]}]]
    }
    foreach reason [dict get $result reasons] { puts "pex:   FAIL: $reason" }
}

# ---------------------------------------------------------------------------
# Connectivity audit: the simulated netlist with its parasitic resistors
# shorted (their nodes merged) and its capacitors dropped, against the
# schematic netlist, by netgen under the kit's setup (kosta::lvs::compare:
# fingers merge into one device as in the LVS stage; pin order checked too).

# The netlist text with each group of nodes joined through parasitic resistors
# named once: a pin on it gives the name (the first pin in pin order when two
# share a group: the other pin is then left on nothing and netgen reports
# it), else n_<net>, made unique so that two pieces of an open net stay apart.
proc kosta::pex::shorted_text {netlist} {
    set parent [resistor_parents $netlist]
    set pins [dict get $netlist pins]
    set group_name [dict create]
    foreach pin $pins {
        set root [find_root parent $pin]
        if {![dict exists $group_name $root]} { dict set group_name $root $pin }
    }
    set used [concat $pins [dict values $group_name]]
    set lines [list "* [dict get $netlist name]: connectivity copy written by kosta::pex (parasitic resistors shorted, capacitors dropped)." \
        ".subckt [dict get $netlist name] [join $pins]"]
    foreach element [dict get $netlist elements] {
        lassign $element kind name nodes value model text
        if {$kind ne "X"} continue
        set mapped {}
        foreach node $nodes {
            set root [find_root parent $node]
            if {![dict exists $group_name $root]} {
                set base n_[net_of $root]
                set unique $base
                for {set i 2} {$unique in $used} {incr i} { set unique ${base}_$i }
                dict set group_name $root $unique
                lappend used $unique
            }
            lappend mapped [dict get $group_name $root]
        }
        set params [lsearch -all -inline -glob [lrange [split $text] 1 end] *=*]
        lappend lines [join [concat [list $name] $mapped [list $model] $params]]
    }
    lappend lines ".ends [dict get $netlist name]" ""
    return [join $lines \n]
}

# Writes the shorted copy of netlist_path into rundir and has netgen compare
# it with schematic_path. Returns a dict verdict, reasons, final (netgen's
# final result, "" when it did not run), shorted (path).
proc kosta::pex::connectivity_audit {variant_name netlist_path schematic_path rundir} {
    set result [dict create verdict FAIL reasons {} final "" shorted ""]
    if {[catch {parse_netlist $netlist_path} netlist]} {
        dict set result reasons [list "connectivity audit: the simulated netlist cannot be read: $netlist"]
        return $result
    }
    if {![file readable $schematic_path]} {
        dict set result reasons [list "connectivity audit: schematic netlist $schematic_path is missing: run kosta netlist first"]
        return $result
    }
    set shorted [file join $rundir $variant_name.shorted.spice]
    kosta::write_file $shorted [shorted_text $netlist]
    dict set result shorted $shorted
    set schematic [file join $rundir sch.spice]
    file copy -force $schematic_path $schematic
    # The unit counts are the LVS gate's (of Magic's layout netlist); this
    # audit asks netgen's match and the pin order alone.
    if {[catch {kosta::lvs::compare $shorted $schematic $variant_name $rundir 0} verdict]} {
        dict set result reasons [list "connectivity audit: netgen could not judge it: $verdict"]
        return $result
    }
    dict set result final [dict get $verdict final]
    set reasons {}
    # netgen's final line can name only the pins; its netlist line says whether the nets matched.
    set detail [expr {[dict get $verdict netlists] ne [dict get $verdict final] ? "[dict get $verdict netlists]; " : ""}]
    foreach reason [dict get $verdict reasons] {
        lappend reasons "connectivity audit against the schematic: $reason (${detail}see [file join $rundir report.txt])"
    }
    dict set result reasons $reasons
    dict set result verdict [expr {[llength $reasons] ? "FAIL" : "PASS"}]
    return $result
}

proc kosta::pex::connectivity_dir {variant_name} {
    return [kosta::build_dir $variant_name pex connectivity]
}

proc kosta::pex::print_connectivity_audit {result} {
    if {[dict get $result final] ne ""} {
        puts "pex:   connectivity (resistors shorted, capacitors dropped) against the schematic: netgen: [dict get $result final]"
    }
    foreach reason [dict get $result reasons] { puts "pex:   FAIL: $reason" }
}

# ---------------------------------------------------------------------------
# Simulating the extracted netlist.

proc kosta::pex::print_figures {variant_name corner_name pex_figures} {
    set sch_figures [dict create]
    catch {set sch_figures [lindex [kosta::sim::read_figures $variant_name sch $corner_name] 0]}
    dict for {name value} $pex_figures {
        if {[dict exists $sch_figures $name]} {
            set sch [dict get $sch_figures $name]
            set change [expr {$sch != 0 ? [format "%+.1f %%" [expr {100.0 * ($value - $sch) / abs($sch)}]] : "-"}]
            puts [format "pex:   %-4s %-16s pex %-12.5g sch %-12.5g %s" $corner_name $name $value $sch $change]
        } else {
            puts [format "pex:   %-4s %-16s pex %-12.5g sch (not run)" $corner_name $name $value]
        }
    }
}

# Runs the benches on the extracted netlist in every corner of the run
# (kosta::sim::run_views, corners side by side); returns reasons.
proc kosta::pex::simulate {variant_name netlist_path} {
    set reasons {}
    dict for {corner_name why} [kosta::sim::run_views $variant_name pex $netlist_path] {
        if {$why ne ""} {
            lappend reasons "benches on the extracted netlist, corner $corner_name: $why"
            continue
        }
        print_figures $variant_name $corner_name [lindex [kosta::sim::read_figures $variant_name pex $corner_name] 0]
    }
    return $reasons
}

# ---------------------------------------------------------------------------

# The gate: 0 when it passed, 1 when it failed; an error when it cannot run.
proc kosta::pex::gate {variant_name} {
    kosta::set_tool_env
    set mag [mag_path $variant_name]
    if {![file readable $mag]} { error "layout $mag is missing: run kosta layout first" }
    set dir [kosta::fresh_dir [kosta::build_dir $variant_name pex]]
    puts "pex: $variant_name: Magic RC extraction of $mag"
    set started [clock milliseconds]
    lassign [extract $variant_name $dir] exit_code raw_path
    puts [format "pex:   magic exit %d after %.1f s, run folder %s" $exit_code \
        [expr {([clock milliseconds] - $started) / 1000.0}] $dir]
    set reasons [prepare_netlist $variant_name $exit_code $raw_path]
    if {![llength $reasons]} {
        set reasons [audit $variant_name]
    }
    if {![llength $reasons]} {
        set reasons [simulate $variant_name [netlist_path $variant_name]]
        foreach reason $reasons { puts "pex:   FAIL: $reason" }
    } else {
        puts "pex:   benches not run on the extracted netlist: it failed the checks above"
    }
    set verdict [expr {[llength $reasons] ? "FAIL" : "PASS"}]
    puts "pex: $variant_name: $verdict (figures against the specification: kosta check)"
    return [expr {$verdict eq "PASS" ? 0 : 1}]
}

# Both audits of build/<v>/pex/<v>.pex.spice (the capacitance-only extraction
# is run here); prints what they found and returns the reasons they failed.
proc kosta::pex::audit {variant_name} {
    set netlist [netlist_path $variant_name]
    puts "pex: $variant_name: capacitance-only extraction (extract all; ext2spice cthresh 0)"
    lassign [extract_conly $variant_name] exit_code conly
    set reasons {}
    if {$exit_code != 0} { lappend reasons "capacitance audit: magic exited $exit_code (see [file join [file dirname $conly] extract.log])" }
    set stopped [magic_stopped $conly]
    if {$stopped ne ""} { lappend reasons "capacitance audit: the Magic script stopped: $stopped" }
    foreach reason $reasons { puts "pex:   FAIL: $reason" }
    set capacitance [capacitance_audit $netlist $conly]
    print_capacitance_audit $capacitance
    set rundir [kosta::fresh_dir [connectivity_dir $variant_name]]
    set connectivity [connectivity_audit $variant_name $netlist \
        [kosta::build_dir $variant_name netlist $variant_name.spice] $rundir]
    print_connectivity_audit $connectivity
    return [concat $reasons [dict get $capacitance reasons] [dict get $connectivity reasons]]
}

# Magic's netlist -> build/<v>/pex/<v>.pex.spice (rppd bodies merged), checked;
# prints what it found and returns the reasons it failed.
proc kosta::pex::prepare_netlist {variant_name exit_code raw_path} {
    set reasons {}
    if {$exit_code != 0} { lappend reasons "magic exited $exit_code (see extract.log beside it)" }
    set stopped [magic_stopped $raw_path]
    if {$stopped ne ""} { lappend reasons "the Magic script stopped: $stopped" }
    if {[catch {parse_netlist $raw_path} raw]} {
        lappend reasons "no usable extracted netlist: $raw"
        foreach reason $reasons { puts "pex:   FAIL: $reason" }
        return $reasons
    }
    set raw_summary [summary $raw]
    puts [format "pex:   Magic's netlist: %d capacitors, total %.4g fF" \
        [dict get $raw_summary capacitors] [expr {[dict get $raw_summary total_c] * 1e15}]]
    lassign [merge_rppd_bodies $raw] merged moved
    foreach item $moved {
        lassign $item body rppd count
        puts "pex:   rppd body $body of $rppd: $count capacitor(s) moved half to each end"
    }
    write_netlist [netlist_path $variant_name] $merged $raw_path $moved
    set result [check $variant_name [netlist_path $variant_name]]
    print_check $result
    foreach reason $reasons { puts "pex:   FAIL: $reason" }
    return [concat $reasons [dict get $result reasons]]
}
