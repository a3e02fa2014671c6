# LVS stage: Magic extracts build/<v>/layout/<v>.mag into build/<v>/lvs/lay.spice,
# netgen compares it with the schematic netlist build/<v>/netlist/<v>.spice
# under the kit's netgen setup, and this file reads netgen's report.
#
# Pass only when netgen's report says "Circuits match uniquely." for the top
# cell, reports no property error, the ordered pin lists of the two .subckt
# lines are equal (netgen matches pins by name, so a swap of two port names
# in the subcircuit line alone would pass netgen), and every MOS device has
# as many drawn units as its ng (netgen sums W and does not compare ng). netgen's exit code
# does not show the result; a missing or unreadable netlist or report, or a
# report without the top cell's result, is an error, never a pass.

namespace eval kosta::lvs {
    # The kit's netgen setup compares MOS w and l within 1 % (2|a-b|/(a+b));
    # the unit-count check holds each drawn finger to its unit size within the
    # same (tests/lvs.test reads the setup for it).
    variable size_tolerance 0.01
}

proc kosta::lvs::netgen_setup {} {
    return [file join [kosta::kit_dir] libs.tech netgen ihp-sg13g2_setup.tcl]
}

# Magic extraction of MAG_DIR/<top>.mag (and the device cells beside it) in
# RUNDIR: "extract all; ext2spice lvs; ext2spice" into RUNDIR/lay.spice.
proc kosta::lvs::extract {mag_dir top rundir} {
    kosta::require_tool magic
    set mag [file join $mag_dir $top.mag]
    if {![file readable $mag]} { error "layout $mag is missing: run bin/kosta layout first" }
    # The cells are copied so that the .ext files land in the run folder.
    foreach cell [glob -directory $mag_dir *.mag] { file copy -force $cell $rundir }
    kosta::write_file [file join $rundir extract.tcl] [join [list \
        "# Written by kosta::lvs::extract: Magic extraction of $top for LVS." \
        "load $top" \
        "extract all" \
        "ext2spice lvs" \
        "ext2spice -o lay.spice" \
        "exit 0" ""] \n]
    kosta::run_logged $rundir extract.log magic -dnull -noconsole \
        -rcfile [kosta::layout::magicrc] extract.tcl
    set netlist [file join $rundir lay.spice]
    if {![file exists $netlist] || [file size $netlist] == 0} {
        error "Magic wrote no layout netlist $netlist (see [file join $rundir extract.log])"
    }
    return $netlist
}

# Ordered pin list of ".subckt TOP ..." in a SPICE file ("+" lines continue).
proc kosta::lvs::subckt_pins {path top} {
    set text [kosta::read_file $path]
    regsub -all {\n\+} $text " " text
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp -nocase {^\.subckt\s+(\S+)(.*)$} $line -> name rest] && $name eq $top} {
            set pins {}
            foreach word $rest {
                # Parameters (name=value) end the pin list.
                if {[string first = $word] >= 0} break
                lappend pins $word
            }
            return $pins
        }
    }
    error "$path has no .subckt $top line"
}

# Reads netgen's report; returns a dict:
#   match           1 when the top cell's final result is "Circuits match uniquely."
#   property_errors 1 when netgen reports property errors
#   final           the text of the final result line
#   pins_equivalent 1 when netgen found the pin lists equivalent (by name)
# An empty, missing or unreadable report, or one without the top cell's
# comparison and final result, is an error.
proc kosta::lvs::read_report {report top} {
    if {![file exists $report]} { error "netgen report $report is missing" }
    set text [kosta::read_file $report]
    if {[string trim $text] eq ""} { error "netgen report $report is empty" }
    set lines [split $text \n]
    # The top cell's comparison starts at its subcircuit summary.
    set start -1
    for {set i 0} {$i < [llength $lines] - 1} {incr i} {
        if {[string trim [lindex $lines $i]] eq "Subcircuit summary:" &&
            [regexp "^Circuit 1: $top\\s+\\|Circuit 2: $top\\s*$" [lindex $lines [expr {$i + 1}]]]} {
            set start $i
        }
    }
    if {$start < 0} { error "netgen report $report: no comparison of top cell $top" }
    set final ""
    set netlists ""
    set pins_equivalent 0
    set property_errors 0
    foreach line [lrange $lines $start end] {
        set line [string trim $line]
        if {[regexp {^Final result: (.*)$} $line -> result]} { set final $result }
        if {[regexp {^Netlists (match|do not match).*$} $line]} { set netlists $line }
        if {$line eq "Cell pin lists are equivalent."} { set pins_equivalent 1 }
        if {[string match "*property error*" [string tolower $line]]} { set property_errors 1 }
    }
    if {$final eq ""} { error "netgen report $report: no final result for $top (truncated?)" }
    if {$netlists eq ""} { error "netgen report $report: no netlist verdict for $top (truncated?)" }
    return [dict create match [expr {$final eq "Circuits match uniquely."}] \
        property_errors $property_errors final $final netlists $netlists \
        pins_equivalent $pins_equivalent]
}

# --- unit counts ---------------------------------------------------------------
# The kit's netgen setup merges parallel fingers and sums their W (ng is not
# compared), so a netlist device of 46 units passes against 47 drawn units of
# the same total width. This check counts the drawn fingers of every MOS
# device in Magic's layout netlist (flattened) and holds each schematic
# device's ng to them: every finger with the device's model, gate, bulk and
# drain/source nets is one of its units, and must be of its unit size (W/ng,
# L); a finger that belongs to no device is a problem too.

# The logical lines of a SPICE file ("+" lines joined), comments dropped.
proc kosta::lvs::spice_lines {text} {
    regsub -all {\n\+} $text " " text
    return [lmap line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set line
    }]
}

# The MOS fingers of the top cell of a Magic layout netlist, flattened: a
# list of dicts {model d g s b w l} in the top cell's net names (nodes inside
# a cell get the instance path). Terminal order in Magic's lines: d g s b.
proc kosta::lvs::drawn_fingers {path top} {
    set cells [dict create]
    set current ""
    foreach line [spice_lines [kosta::read_file $path]] {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $line -> name pins]} {
            set current $name
            dict set cells $name [dict create pins $pins lines {}]
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} { set current ""; continue }
        if {$current ne "" && [string match -nocase x* $line]} {
            set entry [dict get $cells $current]
            dict lappend entry lines $line
            dict set cells $current $entry
        }
    }
    if {![dict exists $cells $top]} { error "$path has no .subckt $top" }
    return [flatten_fingers $cells $top {} ""]
}

proc kosta::lvs::flatten_fingers {cells cell nets prefix} {
    set map [dict create]
    foreach pin [dict get $cells $cell pins] net $nets {
        if {$net ne ""} { dict set map $pin $net }
    }
    set fingers {}
    foreach line [dict get $cells $cell lines] {
        set words [lmap word $line { if {[string first = $word] >= 0} continue; set word }]
        set params [dict create]
        foreach word $line { if {[regexp {^(\w+)=(\S+)$} $word -> key value]} { dict set params $key $value } }
        set model [lindex $words end]
        set terminals [lmap node [lrange $words 1 end-1] {
            expr {[dict exists $map $node] ? [dict get $map $node] : "$prefix$node"}
        }]
        if {$model in {sg13_hv_nmos sg13_hv_pmos}} {
            if {[llength $terminals] != 4 || ![dict exists $params w] || ![dict exists $params l]} {
                error "layout netlist: MOS line '$line' is not 'X d g s b model w=.. l=..'"
            }
            lassign $terminals d g s b
            lappend fingers [dict create model $model d $d g $g s $s b $b \
                w [kosta::pex::spice_value [dict get $params w]] l [kosta::pex::spice_value [dict get $params l]]]
        } elseif {[dict exists $cells $model]} {
            lappend fingers {*}[flatten_fingers $cells $model $terminals "$prefix[lindex $words 0]/"]
        }
    }
    return $fingers
}

# The MOS devices of the schematic netlist's top cell: a list of dicts {name
# model d g s b w l ng} (w the total width).
proc kosta::lvs::schematic_devices {path top} {
    set devices {}
    set inside 0
    foreach line [spice_lines [kosta::read_file $path]] {
        if {[regexp -nocase "^\\.subckt\\s+$top\\s" $line]} { set inside 1; continue }
        if {$inside && [regexp -nocase {^\.ends} $line]} break
        if {!$inside || ![regexp {^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_hv_[np]mos)\s+(.*)$} $line -> name d g s b model rest]} continue
        set params [dict create ng 1]
        foreach word $rest { if {[regexp {^(\w+)=(\S+)$} $word -> key value]} { dict set params $key $value } }
        if {![string is integer -strict [dict get $params ng]] || [dict get $params ng] < 1} {
            error "schematic netlist: $name has ng=[dict get $params ng], not a whole number of units"
        }
        lappend devices [dict create name [string range $name 1 end] model $model d $d g $g s $s b $b \
            w [kosta::pex::spice_value [dict get $params w]] l [kosta::pex::spice_value [dict get $params l]] ng [dict get $params ng]]
    }
    if {![llength $devices]} { error "schematic netlist $path: no MOS device in .subckt $top" }
    return $devices
}

proc kosta::lvs::finger_of {finger device} {
    foreach key {model g b} {
        if {[dict get $finger $key] ne [dict get $device $key]} { return 0 }
    }
    return [expr {[lsort [list [dict get $finger d] [dict get $finger s]]] eq [lsort [list [dict get $device d] [dict get $device s]]]}]
}

# 1 when two sizes differ by more than the setup's tolerance.
proc kosta::lvs::differs {a b} {
    variable size_tolerance
    return [expr {2.0 * abs($a - $b) / ($a + $b) > $size_tolerance}]
}

# Holds each schematic device's ng to its drawn fingers: as many fingers as
# ng, each of the unit size (W/ng by L) within the setup's tolerance. Returns {lines problems}: a line per
# device (drawn fingers, ng, unit size) and the problems found.
proc kosta::lvs::unit_counts {fingers devices} {
    set lines {}
    set problems {}
    set claimed {}
    foreach device $devices {
        set ng [dict get $device ng]
        set unit_w [expr {[dict get $device w] / $ng}]
        set unit_l [dict get $device l]
        set count 0
        set other 0
        set i 0
        foreach finger $fingers {
            if {[finger_of $finger $device]} {
                lappend claimed $i
                incr count
                if {[differs [dict get $finger w] $unit_w] || [differs [dict get $finger l] $unit_l]} {
                    incr other
                }
            }
            incr i
        }
        set name [dict get $device name]
        lappend lines [format "%s: drawn %d finger(s), netlist ng=%d, unit %.4g x %.4g um%s" $name $count $ng \
            [expr {$unit_w * 1e6}] [expr {$unit_l * 1e6}] [expr {$other ? " ($other finger(s) of another size)" : ""}]]
        if {$count != $ng} {
            lappend problems "$name: $count finger(s) drawn, netlist ng=$ng"
        } elseif {$other} {
            lappend problems "$name: $other of its $count finger(s) not of the unit size [format %.4g [expr {$unit_w * 1e6}]] x [format %.4g [expr {$unit_l * 1e6}]] um"
        }
    }
    set i 0
    foreach finger $fingers {
        if {$i ni $claimed} {
            lappend problems "a drawn [dict get $finger model] finger (d [dict get $finger d], g [dict get $finger g], s [dict get $finger s], b [dict get $finger b]) belongs to no netlist device"
        }
        incr i
    }
    return [list $lines $problems]
}

# Runs netgen on two SPICE files in RUNDIR and judges the result (and, with
# units 1, the unit counts of Magic's layout netlist); returns a
# dict with pass (0/1), the report's verdict, both pin lists and the reasons
# for a failure. Raises an error when it cannot run or read the result.
proc kosta::lvs::compare {layout_spice schematic_spice top rundir {units 1}} {
    kosta::require_tool netgen
    foreach path [list $layout_spice $schematic_spice] {
        if {![file readable $path] || [file size $path] == 0} { error "netlist $path is missing or empty" }
    }
    set layout_pins [subckt_pins $layout_spice $top]
    set schematic_pins [subckt_pins $schematic_spice $top]
    set report [file join $rundir report.txt]
    file delete -force $report
    kosta::run_logged $rundir netgen.log netgen -batch lvs \
        "[file normalize $layout_spice] $top" "[file normalize $schematic_spice] $top" \
        [netgen_setup] $report
    set verdict [read_report $report $top]
    set reasons {}
    if {![dict get $verdict match]} { lappend reasons "netgen: [dict get $verdict final]" }
    if {[dict get $verdict property_errors]} { lappend reasons "netgen: property errors" }
    if {$layout_pins ne $schematic_pins} { lappend reasons "pin order differs" }
    set unit_lines {}
    if {$units} {
        lassign [unit_counts [drawn_fingers $layout_spice $top] [schematic_devices $schematic_spice $top]] unit_lines unit_problems
        foreach problem $unit_problems { lappend reasons "unit count: $problem" }
    }
    dict set verdict unit_lines $unit_lines
    dict set verdict layout_pins $layout_pins
    dict set verdict schematic_pins $schematic_pins
    dict set verdict reasons $reasons
    dict set verdict pass [expr {[llength $reasons] == 0}]
    return $verdict
}

proc kosta::lvs::print_verdict {variant_name verdict} {
    puts "lvs: $variant_name: netgen final result: [dict get $verdict final]"
    puts "lvs: $variant_name: property errors: [expr {[dict get $verdict property_errors] ? "yes" : "none"}]"
    puts "lvs: $variant_name: layout pins:    [dict get $verdict layout_pins]"
    puts "lvs: $variant_name: schematic pins: [dict get $verdict schematic_pins]"
    foreach line [dict get $verdict unit_lines] { puts "lvs: $variant_name: units: $line" }
    if {[dict get $verdict pass]} {
        puts "lvs: $variant_name: PASS"
    } else {
        puts "lvs: $variant_name: FAIL: [join [dict get $verdict reasons] {; }]"
    }
}

# The gate: 0 on pass, 1 on failure (after printing why); an error when it cannot run.
proc kosta::lvs::gate {variant_name} {
    set schematic [kosta::build_dir $variant_name netlist $variant_name.spice]
    if {![file readable $schematic]} { error "schematic netlist $schematic is missing: run bin/kosta netlist first" }
    set mag_dir [kosta::build_dir $variant_name layout]
    set rundir [kosta::fresh_dir [kosta::build_dir $variant_name lvs]]
    file copy $schematic [file join $rundir sch.spice]
    set layout [extract $mag_dir $variant_name $rundir]
    set verdict [compare $layout [file join $rundir sch.spice] $variant_name $rundir]
    print_verdict $variant_name $verdict
    return [expr {[dict get $verdict pass] ? 0 : 1}]
}
