# Extraction (PEX) stage: Magic RC extraction of build/<v>/layout/<v>.mag into
# build/<v>/pex/<v>.pex.spice, then the same benches as the schematic on it
# (kosta::sim::run_view, view "pex", every corner of spec/conditions.tcl).
#
# What Magic runs (in build/<v>/pex/, on copies of the layout's .mag files):
#   flatten the top cell; extract do resistance; extract all; ext2sim;
#   extresist all; ext2spice extresist on; ext2spice cthresh 0;
#   ext2spice subcircuit top on
# giving <v>.ext.spice: kit device subcircuits (one per finger), the wire
# resistances and every coupling and ground capacitance. `ext2spice lvs` is not
# used: it resets cthresh (measured: 0 capacitors written after it).
#
# The gate fails on: Magic stopping on a script error or exiting non-zero, no
# extracted netlist, a line it cannot read, a subcircuit not named <v> or with
# pins other than the schematic's in the schematic's order, no parasitic
# capacitance, a kit device kind missing, a count of nets (nodes joined through
# the parasitic resistors) other than the schematic's, a pin on no device, a
# node left with only capacitors on it, a MIM cap with a parasitic across its
# plates near its own value (a duplicated top plate), a bench that fails on the
# extracted netlist (kosta::sim::parse_figures reads each bench log for
# singular matrices and other failures, as on the schematic). The figures are judged
# against the specification by the spec checker (kosta check), not here. LVS,
# not this gate, judges whether the layout matches the schematic.

namespace eval kosta::pex {
    # cap_cmim at cap_typ (cornerCAP.lib cap_carea, capacitors_mod.lib cmim_core
    # CJSW): F per um^2 of plate and F per um of perimeter.
    variable cmim_area_cap 1.5e-15
    variable cmim_perimeter_cap 40e-18
    # A parasitic across the MIM plates this large a fraction of the drawn value
    # means the plate capacitance was extracted twice (it would be ~1.0).
    variable cmim_duplicate_fraction 0.5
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
proc kosta::pex::magic_script {variant_name raw_name} {
    set flat ${variant_name}_flat
    return [join [list \
        "# Written by kosta::pex::extract: RC extraction of $variant_name." \
        "load $variant_name" \
        "flatten $flat" \
        "load $flat" \
        "cellname delete $variant_name" \
        "cellname rename $flat $variant_name" \
        "select top cell" \
        "extract do resistance" \
        "extract all" \
        "ext2sim labels on" \
        "ext2sim" \
        "extresist all" \
        "ext2spice extresist on" \
        "ext2spice cthresh 0" \
        "ext2spice subcircuit top on" \
        "ext2spice format ngspice" \
        "ext2spice -o $raw_name" \
        "quit -noprompt" ""] \n]
}

# Runs Magic in the run folder on copies of the layout's .mag files; returns
# {exit_code raw_netlist_path}.
proc kosta::pex::extract {variant_name dir} {
    kosta::require_tool magic
    set mag [mag_path $variant_name]
    foreach cell [glob -nocomplain -directory [file dirname $mag] *.mag] {
        file copy -force $cell $dir
    }
    set raw_name $variant_name.ext.spice
    kosta::write_file [file join $dir extract.tcl] [magic_script $variant_name $raw_name]
    set code [kosta::run_status $dir extract.log env PDK=ihp-sg13g2 \
        magic -dnull -noconsole -rcfile [kosta::layout::magicrc] extract.tcl]
    return [list $code [file join $dir $raw_name]]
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

# The nets of the extracted netlist: nodes joined through parasitic resistors,
# counting only groups with a device terminal or a pin. Returns a dict
# representative node -> members.
proc kosta::pex::nets {netlist} {
    set parent [dict create]
    foreach element [dict get $netlist elements] {
        lassign $element kind name nodes
        if {$kind ne "R"} continue
        set a [find_root parent [lindex $nodes 0]]
        set b [find_root parent [lindex $nodes 1]]
        if {$a ne $b} { dict set parent $a $b }
    }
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
#   resistors, devices {model count}, cmim {{name drawn parasitic}...}.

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

# Each cap_cmim: its drawn value at cap_typ and the parasitic capacitance
# Magic reports between the nets of its two plates.
proc kosta::pex::cmim_parasitics {netlist} {
    variable cmim_area_cap
    variable cmim_perimeter_cap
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
        set drawn [expr {$cmim_area_cap * $w_um * $l_um + $cmim_perimeter_cap * 2 * ($w_um + $l_um)}]
        set plates [lsort [list [net_of $plus] [net_of $minus]]]
        set across 0.0
        foreach element [dict get $netlist elements] {
            lassign $element kind - nodes value
            if {$kind eq "C" && [lsort [list [net_of [lindex $nodes 0]] [net_of [lindex $nodes 1]]]] eq $plates} {
                set across [expr {$across + $value}]
            }
        }
        lappend result [list $name $drawn $across]
    }
    return $result
}

proc kosta::pex::check {variant_name path} {
    variable cmim_duplicate_fraction
    set reasons {}
    if {[catch {parse_netlist $path} netlist]} {
        return [dict create verdict FAIL reasons [list $netlist] capacitors 0 nonzero 0 total_c 0.0 \
            resistors 0 devices {} cmim {} nets 0]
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
    if {[catch {cmim_parasitics $netlist} cmim]} {
        lappend reasons $cmim
        set cmim {}
    }
    dict set result cmim $cmim
    foreach item $cmim {
        lassign $item name drawn across
        if {$across > $cmim_duplicate_fraction * $drawn} {
            lappend reasons [format "%s: %.4g fF of parasitic across its plates against %.4g fF drawn: plate capacitance extracted twice" \
                $name [expr {$across * 1e15}] [expr {$drawn * 1e15}]]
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
    foreach item [dict get $result cmim] {
        lassign $item name drawn across
        puts [format "pex:   %s: drawn %.4g fF, parasitic across its plates %.4g fF (%.2g %%)" \
            $name [expr {$drawn * 1e15}] [expr {$across * 1e15}] [expr {$drawn > 0 ? 100.0 * $across / $drawn : 0}]]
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

# Runs the benches on the extracted netlist in every corner; returns reasons.
proc kosta::pex::simulate {variant_name netlist_path} {
    set reasons {}
    foreach corner_name [dict keys $kosta::conditions::corners] {
        if {[catch {kosta::sim::run_view $variant_name pex $netlist_path $corner_name} figures]} {
            lappend reasons "benches on the extracted netlist, corner $corner_name: $figures"
            continue
        }
        print_figures $variant_name $corner_name $figures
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
        set reasons [simulate $variant_name [netlist_path $variant_name]]
        foreach reason $reasons { puts "pex:   FAIL: $reason" }
    } else {
        puts "pex:   benches not run on the extracted netlist: it failed the checks above"
    }
    set verdict [expr {[llength $reasons] ? "FAIL" : "PASS"}]
    puts "pex: $variant_name: $verdict (figures against the specification: kosta check)"
    return [expr {$verdict eq "PASS" ? 0 : 1}]
}

# Magic's netlist -> build/<v>/pex/<v>.pex.spice (rppd bodies merged), checked;
# prints what it found and returns the reasons it failed.
proc kosta::pex::prepare_netlist {variant_name exit_code raw_path} {
    set reasons {}
    if {$exit_code != 0} { lappend reasons "magic exited $exit_code (see extract.log beside it)" }
    set log [file join [file dirname $raw_path] extract.log]
    if {[file readable $log] && [regexp -line {^Error parsing.*$} [kosta::read_file $log] stopped]} {
        lappend reasons "the Magic script stopped: $stopped"
    }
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
