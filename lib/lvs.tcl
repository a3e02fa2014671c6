# LVS stage: Magic extracts build/<v>/layout/<v>.mag into build/<v>/lvs/lay.spice,
# netgen compares it with the schematic netlist build/<v>/netlist/<v>.spice
# under the kit's netgen setup, and this file reads netgen's report.
#
# Pass only when netgen's report says "Circuits match uniquely." for the top
# cell, reports no property error, and the ordered pin lists of the two
# .subckt lines are equal (netgen matches pins by name, so a swap of two port
# names in the subcircuit line alone would pass netgen). netgen's exit code
# does not show the result; a missing or unreadable netlist or report, or a
# report without the top cell's result, is an error, never a pass.

namespace eval kosta::lvs {}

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

# Runs netgen on two SPICE files in RUNDIR and judges the result; returns a
# dict with pass (0/1), the report's verdict, both pin lists and the reasons
# for a failure. Raises an error when it cannot run or read the result.
proc kosta::lvs::compare {layout_spice schematic_spice top rundir} {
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
