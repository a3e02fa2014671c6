# Layout figures (issue 14): printed by the specification check (kosta
# check) in a section of their own, gating nothing; and the PNG of the layout
# (layout/render_layout.py), written at the end of the layout stage into the
# variant's report folder.
#
# What each figure reads:
# - block area: the outer substrate ring, the line "KOSTA layout <variant> ring
#   W x H um" of the layout stage's build/<v>/layout/magic.log;
# - its change: against the ring of the layout before issue 14, recorded in
#   spec/layout_before.tcl (measured at commit bf3c5a9 with make all);
# - capacitance per net: the capacitance-only extraction of the extraction
#   stage's capacitance audit, build/<v>/pex/conly/<v>.conly.spice (kosta::pex::
#   conly_path): every capacitance once, each net one node under its own name
#   (the simulated netlist build/<v>/pex/<v>.pex.spice holds the same
#   capacitors, but with the rppd body's moved half to each end of Rz);
# - the pair's routes: the lines "KOSTA layout route ROW NET LAYER LENGTH um"
#   of magic.log (the route lengths drawn inside the rows).
# A missing input, or a line of a kind read here that does not parse, fails
# the check (as any missing input of the check does); the figures themselves
# gate nothing.

namespace eval kosta::layout_figures {
    # The nets whose extracted capacitance is printed, in this order.
    variable nets {stage1 mirror inp inn tail}
    # The input pair, compared as first against second (difference first -
    # second, ratio first / second).
    variable pair {inp inn}
    # The extraction's substrate node: Magic names it after the net the
    # substrate ring ties it to (the .ext's `substrate "vss"` line); "0" is
    # SPICE ground. Capacitance to either is "to vss".
    variable ground_nodes {vss 0}
    variable supply_net vdd
    # The PNG: pixels, width x height.
    variable image_size {1600 700}
}

proc kosta::layout_figures::log_path {variant_name} {
    return [kosta::build_dir $variant_name layout magic.log]
}

proc kosta::layout_figures::before_path {} {
    return [file join [kosta::root] spec layout_before.tcl]
}

# A positive finite number, or an error naming where it was read.
proc kosta::layout_figures::positive {text where} {
    if {![string is double -strict $text] || !($text > 0) || $text > 1e9} {
        error "$where: '$text' is not a positive number"
    }
    return [expr {double($text)}]
}

# ---------------------------------------------------------------------------
# magic.log

# The layout stage's log read for the figures: a dict
#   ring   {width height} (um) of the outer substrate ring,
#   rows   row -> {pattern P pitch X},
#   routes row -> net -> layer -> length (um).
# An error (naming the line and why) on: a ring, row or route line that does
# not parse; a ring line of another variant; two ring lines, a row or a route
# given twice; no ring line; no "KOSTA layout written" line (the layout did not
# finish). Other lines (Magic's own, the finger lines) are not read.
proc kosta::layout_figures::parse_log {text variant_name {where magic.log}} {
    set ring ""
    set rows [dict create]
    set routes [dict create]
    set written 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {![string match "KOSTA layout *" $line]} continue
        set words [regexp -all -inline {\S+} $line]
        set at "$where line $number"
        switch -- [lindex $words 2] {
            row {
                if {[llength $words] != 9 || [lindex $words 4] ne "pattern" || [lindex $words 6] ne "pitch" || [lindex $words 8] ne "um"} {
                    error "$at: unparsed row line '$line' (want 'KOSTA layout row NAME pattern P pitch X um')"
                }
                set name [lindex $words 3]
                if {[dict exists $rows $name]} { error "$at: row $name is given twice" }
                dict set rows $name [dict create pattern [lindex $words 5] pitch [positive [lindex $words 7] "$at: pitch"]]
            }
            route {
                if {[llength $words] != 8 || [lindex $words 7] ne "um"} {
                    error "$at: unparsed route line '$line' (want 'KOSTA layout route ROW NET LAYER LENGTH um')"
                }
                lassign [lrange $words 3 6] row net layer length
                if {![string is double -strict $length] || !($length >= 0) || $length > 1e9} {
                    error "$at: route length '$length' is not a number of um at least 0"
                }
                if {[dict exists $routes $row $net $layer]} { error "$at: route $row $net $layer is given twice" }
                dict set routes $row $net $layer [expr {double($length)}]
            }
            written { set written 1 }
            finger {}
            default {
                if {[lindex $words 3] ne "ring"} continue
                if {[llength $words] != 8 || [lindex $words 5] ne "x" || [lindex $words 7] ne "um"} {
                    error "$at: unparsed ring line '$line' (want 'KOSTA layout $variant_name ring W x H um')"
                }
                if {[lindex $words 2] ne $variant_name} {
                    error "$at: the ring line is of variant [lindex $words 2], not $variant_name"
                }
                if {$ring ne ""} { error "$at: a second ring line" }
                set ring [list [positive [lindex $words 4] "$at: ring width"] [positive [lindex $words 6] "$at: ring height"]]
            }
        }
    }
    if {$ring eq ""} { error "$where has no line 'KOSTA layout $variant_name ring W x H um'" }
    if {!$written} { error "$where has no line 'KOSTA layout written': the layout stage did not finish" }
    return [dict create ring $ring rows $rows routes $routes]
}

proc kosta::layout_figures::read_log {variant_name} {
    set path [log_path $variant_name]
    return [parse_log [kosta::read_file $path] $variant_name $path]
}

# ---------------------------------------------------------------------------
# The layout before issue 14 (spec/layout_before.tcl)

# Returns a dict commit C how H rings {variant {width height} ...}. The file
# is evaluated in a safe interpreter that knows only its two commands,
# `measured COMMIT HOW` (once) and `ring VARIANT WIDTH HEIGHT`; anything else
# in it, a variant given twice or a number that is not positive is an error
# naming the file.
proc kosta::layout_figures::read_before {{path {}}} {
    if {$path eq ""} { set path [before_path] }
    set text [kosta::read_file $path]
    set child [interp create -safe]
    try {
        $child eval {
            set ::measured {}
            set ::rings {}
            proc measured {commit how} {
                if {[llength $::measured]} { error "measured is given twice" }
                set ::measured [list $commit $how]
            }
            proc ring {variant width height} {
                foreach {name size} $::rings {
                    if {$name eq $variant} { error "variant $variant is given twice" }
                }
                lappend ::rings $variant [list $width $height]
            }
        }
        if {[catch {$child eval $text} message]} { error "$path cannot be read: $message" }
        set measured [$child eval {set ::measured}]
        set rings [$child eval {set ::rings}]
    } finally {
        interp delete $child
    }
    if {![llength $measured]} { error "$path does not say where it was measured (no 'measured COMMIT HOW' line)" }
    if {![llength $rings]} { error "$path holds no ring" }
    set checked [dict create]
    dict for {variant size} $rings {
        lassign $size width height
        dict set checked $variant [list [positive $width "$path ring $variant width"] [positive $height "$path ring $variant height"]]
    }
    return [dict create commit [lindex $measured 0] how [lindex $measured 1] rings $checked]
}

# The block now against before (each {width height} in um): a dict width
# height area (now), before_width before_height before_area, d_width d_height
# d_area (now - before) and percent (d_area relative to before_area).
proc kosta::layout_figures::area_change {before now} {
    lassign $before bw bh
    lassign $now w h
    set area [expr {$w * $h}]
    set before_area [expr {$bw * $bh}]
    return [dict create width $w height $h area $area \
        before_width $bw before_height $bh before_area $before_area \
        d_width [expr {$w - $bw}] d_height [expr {$h - $bh}] d_area [expr {$area - $before_area}] \
        percent [expr {100.0 * ($area - $before_area) / $before_area}]]
}

# ---------------------------------------------------------------------------
# Capacitance per net

# Each net of nets: a dict net -> {total F ground F supply F other F count N}.
# Every capacitor with one plate on the net counts in full in that net's
# total: a capacitor between two listed nets counts in both (so the coupling
# between inp and inn is in each one's total), and the totals of several nets
# do not add up to the netlist's. It is split by the other plate: ground (a
# node of ground_nodes, the substrate), supply (supply_net) or other (any
# other net: the coupling). Nodes are read as nets by kosta::pex::net_of (a
# netlist with extresist's sub-nodes gives the same figures); a capacitor
# between two nodes of one net is inside that net and not counted. A net on
# no capacitor is an error (no such net: its label is missing, or the
# netlist is not this layout's).
proc kosta::layout_figures::net_capacitance {netlist nets {where netlist}} {
    variable ground_nodes
    variable supply_net
    set result [dict create]
    foreach net $nets { dict set result $net [dict create total 0.0 ground 0.0 supply 0.0 other 0.0 count 0] }
    foreach element [dict get $netlist elements] {
        lassign $element kind name nodes value
        if {$kind ne "C"} continue
        if {!($value == $value) || abs($value) > 1.0} { error "$where: capacitor $name: '$value' is not a finite capacitance" }
        set a [kosta::pex::net_of [lindex $nodes 0]]
        set b [kosta::pex::net_of [lindex $nodes 1]]
        if {$a eq $b} continue
        foreach self [list $a $b] other [list $b $a] {
            if {$self ni $nets} continue
            if {$other in $ground_nodes} {
                set part ground
            } elseif {$other eq $supply_net} {
                set part supply
            } else {
                set part other
            }
            dict with result $self {
                set total [expr {$total + $value}]
                set $part [expr {[set $part] + $value}]
                incr count
            }
        }
    }
    foreach net $nets {
        if {[dict get $result $net count] == 0} {
            error "$where: net $net is on no capacitor (no such net: its label is missing, or the netlist is not this layout's)"
        }
    }
    return $result
}

# The capacitance-only netlist of the variant read: the parsed netlist, or
# an error (missing, empty, an unparsed line, cut short, another subcircuit).
proc kosta::layout_figures::read_conly {variant_name {path {}}} {
    if {$path eq ""} { set path [kosta::pex::conly_path $variant_name] }
    if {![file exists $path]} { error "the capacitance-only extraction $path is missing (kosta pex $variant_name makes it)" }
    set netlist [kosta::pex::parse_netlist $path]
    if {![dict get $netlist ends]} { error "$path has no .ends: cut short" }
    if {[dict get $netlist name] ne $variant_name} {
        error "$path holds subcircuit '[dict get $netlist name]', not $variant_name"
    }
    return $netlist
}

# a against b: {difference ratio}; ratio "" when b is 0.
proc kosta::layout_figures::compare {a b} {
    return [list [expr {$a - $b}] [expr {$b != 0 ? double($a) / $b : ""}]]
}

proc kosta::layout_figures::ratio_text {ratio} {
    if {$ratio eq ""} { return "-" }
    return [format %.3f $ratio]
}

# One comparison line: "LABEL inp X U, inn Y U, inp - inn D U, inp/inn R".
proc kosta::layout_figures::pair_text {label first a second b unit format} {
    lassign [compare $a $b] difference ratio
    return "$label $first [format $format $a] $unit, $second [format $format $b] $unit,\
$first - $second [format %+[string range $format 1 end] $difference] $unit, $first/$second [ratio_text $ratio]"
}

# ---------------------------------------------------------------------------
# The pair's routes

# The rows holding a route of either net of the pair: a list of
# {row {first {layer length ...} second {layer length ...}}}. An error when
# no row holds a route of one of them.
proc kosta::layout_figures::pair_routes {parsed} {
    variable pair
    lassign $pair first second
    set result {}
    set seen {}
    dict for {row nets} [dict get $parsed routes] {
        set here [dict create]
        foreach net $pair {
            if {[dict exists $nets $net]} { dict set here $net [dict get $nets $net]; lappend seen $net }
        }
        if {[dict size $here]} { lappend result [list $row $here] }
    }
    foreach net $pair {
        if {$net ni $seen} { error "magic.log has no route of $net inside any row ('KOSTA layout route ROW $net LAYER LENGTH um')" }
    }
    return $result
}

proc kosta::layout_figures::route_total {layers} {
    set total 0.0
    dict for {layer length} $layers { set total [expr {$total + $length}] }
    return $total
}

# ---------------------------------------------------------------------------
# The section the check prints

# Returns {lines reasons}: the section's lines and why an input could not be
# read (each reason fails the check).
proc kosta::layout_figures::section {variant_name} {
    set lines [list "Layout figures of $variant_name (gate nothing; printed for the record). Block: the outer substrate ring,\
from the layout stage's [log_path $variant_name]; before: spec/layout_before.tcl; capacitance: the capacitance-only extraction\
of kosta pex's capacitance audit, [kosta::pex::conly_path $variant_name]; routes: the lengths magic.log gives inside the rows:"]
    set reasons {}
    if {[catch {read_log $variant_name} parsed]} {
        lappend reasons "layout figures: $parsed"
        lappend lines "  block: not read ($parsed)"
        set parsed ""
    }
    foreach part [list [block_lines $variant_name $parsed] [capacitance_lines $variant_name] [route_lines $parsed]] {
        lassign $part more why
        lappend lines {*}$more
        lappend reasons {*}$why
    }
    return [list $lines $reasons]
}

# The block now, before and the change: {lines reasons}; parsed is the read
# log, or "" when it could not be read (then only "before" is printed).
proc kosta::layout_figures::block_lines {variant_name parsed} {
    set lines {}
    set reasons {}
    if {$parsed ne ""} {
        lassign [dict get $parsed ring] width height
        lappend lines [format "  block (outer substrate ring): %.2f x %.2f um = %.1f um^2" $width $height [expr {$width * $height}]]
    }
    if {[catch {read_before} before]} {
        lappend reasons "layout figures: $before"
        lappend lines "  before: not read ($before)"
    } elseif {![dict exists $before rings $variant_name]} {
        lappend lines "  before: spec/layout_before.tcl records no ring of $variant_name (a variant made after that layout): no change to print"
    } else {
        lassign [dict get $before rings $variant_name] bw bh
        lappend lines [format "  before (the layout before issue 14, spec/layout_before.tcl: commit %s, %s): %.2f x %.2f um = %.1f um^2" \
            [dict get $before commit] [dict get $before how] $bw $bh [expr {$bw * $bh}]]
        if {$parsed ne ""} {
            set change [area_change [list $bw $bh] [dict get $parsed ring]]
            lappend lines [format "  change against before: width %+.2f um, height %+.2f um, area %+.1f um^2 (%+.2f %%)" \
                [dict get $change d_width] [dict get $change d_height] [dict get $change d_area] [dict get $change percent]]
        }
    }
    return [list $lines $reasons]
}

# Each listed net's capacitance and inp against inn: {lines reasons}.
proc kosta::layout_figures::capacitance_lines {variant_name} {
    variable nets
    variable pair
    variable ground_nodes
    variable supply_net
    lassign $pair first second
    set conly [kosta::pex::conly_path $variant_name]
    if {[catch {net_capacitance [read_conly $variant_name] $nets $conly} caps]} {
        return [list [list "  capacitance: not read ($caps)"] [list "layout figures: $caps"]]
    }
    set ground [lindex $ground_nodes 0]
    set lines [list "  capacitance per net, fF: every capacitor with a plate on the net in full (one between two of these nets\
counts in both); to $ground: the substrate node, which the extraction names $ground;\
to $supply_net; to other nets: the coupling to every other net; total = the three"]
    lappend lines [format "    %-8s %10s %10s %10s %14s" net total "to $ground" "to $supply_net" "to other nets"]
    foreach net $nets {
        set c [dict get $caps $net]
        lappend lines [format "    %-8s %10.3f %10.3f %10.3f %14.3f" $net [expr {[dict get $c total] * 1e15}] \
            [expr {[dict get $c ground] * 1e15}] [expr {[dict get $c supply] * 1e15}] [expr {[dict get $c other] * 1e15}]]
    }
    foreach {label key} [list total total "to $ground" ground] {
        lappend lines "  [pair_text "$first against $second, $label:" $first [expr {[dict get $caps $first $key] * 1e15}] \
            $second [expr {[dict get $caps $second $key] * 1e15}] fF %.3f]"
    }
    return [list $lines {}]
}

# The pair's routes inside the rows from the read log: {lines reasons};
# nothing when the log could not be read (its reason is already given).
proc kosta::layout_figures::route_lines {parsed} {
    variable pair
    lassign $pair first second
    if {$parsed eq ""} { return {{} {}} }
    if {[catch {pair_routes $parsed} routes]} {
        return [list [list "  pair routes: not read ($routes)"] [list "layout figures: $routes"]]
    }
    set lines {}
    foreach item $routes {
        lassign $item row here
        set parts {}
        set totals [dict create $first 0.0 $second 0.0]
        foreach net $pair {
            if {![dict exists $here $net]} { lappend parts "$net none"; continue }
            set layers [dict get $here $net]
            dict set totals $net [route_total $layers]
            set text [lmap {layer length} $layers {format "%s %.2f" $layer $length}]
            lappend parts "$net [join $text {, }] (all [format %.2f [dict get $totals $net]])"
        }
        lappend lines "  routes inside row $row, um: [join $parts {; }]"
        lappend lines "  [pair_text "routes inside row $row:" $first [dict get $totals $first] $second [dict get $totals $second] um %.2f]"
    }
    return [list $lines {}]
}

# Prints the section; returns the reasons it could not read an input (the
# check fails on each).
proc kosta::layout_figures::print_section {variant_name} {
    lassign [section $variant_name] lines reasons
    foreach line $lines { puts $line }
    return $reasons
}

# ---------------------------------------------------------------------------
# The PNG

# The variant's report folder: docs/<variant>/ of the repository for the
# main job; with KOSTA_BUILD set (the tests' runs into scratch folders),
# <KOSTA_BUILD>/<variant>/docs/, so that a test's layout never replaces the
# committed image.
proc kosta::layout_figures::report_dir {variant_name} {
    if {[info exists ::env(KOSTA_BUILD)]} { return [kosta::build_dir $variant_name docs] }
    return [file join [kosta::root] docs $variant_name]
}

proc kosta::layout_figures::png_path {variant_name} {
    return [file join [report_dir $variant_name] layout.png]
}

proc kosta::layout_figures::script {} {
    return [file join [kosta::root] layout render_layout.py]
}

proc kosta::layout_figures::lyp_path {} {
    return [file join [kosta::kit_dir] libs.tech klayout tech sg13g2.lyp]
}

# What names the run: the command (bin/kosta's arguments, else the script
# that called) and the commit (kosta::family::commit_text: the commit, with
# "+ uncommitted changes" when git status shows any). No date, so that the
# same layout at the same commit gives the same PNG.
proc kosta::layout_figures::run_text {} {
    if {[info exists ::argv0] && [file tail $::argv0] eq "kosta" && [info exists ::argv]} {
        set command "tclsh bin/kosta [join $::argv]"
    } elseif {[info exists ::argv0]} {
        set command "tclsh [file tail $::argv0]"
    } else {
        set command "kosta::layout_figures::render"
    }
    return "$command, [kosta::family::commit_text]"
}

# 1 when the file starts with the PNG signature.
proc kosta::layout_figures::is_png {path} {
    if {![file isfile $path] || [file size $path] < 8} { return 0 }
    set fh [open $path rb]
    set head [read $fh 8]
    close $fh
    return [expr {$head eq "\x89PNG\r\n\x1a\n"}]
}

# Draws cell top of gds into the PNG out with the caption, in the run folder
# dir (HOME and KLAYOUT_HOME set there: KLayout writes its settings into
# them); returns out. An error when the script exits non-zero (with its own
# reason), or leaves no PNG.
proc kosta::layout_figures::render_gds {gds top out caption dir} {
    variable image_size
    lassign $image_size width height
    file mkdir $dir
    set code [kosta::run_status $dir render.log env HOME=$dir KLAYOUT_HOME=$dir PDK=ihp-sg13g2 \
        [kosta::drc::python_exe] [script] --gds $gds --top $top --lyp [lyp_path] --out $out \
        --caption $caption --width $width --height $height]
    set log [file join $dir render.log]
    set text [expr {[file readable $log] ? [kosta::read_file $log] : ""}]
    if {$code != 0} {
        set reason "exit $code"
        regexp -line {^KOSTA render error (.*)$} $text -> reason
        error "layout/render_layout.py could not draw $gds: $reason (see $log)"
    }
    if {![string match "*KOSTA render written*" $text] || ![is_png $out]} {
        error "layout/render_layout.py wrote no PNG $out (see $log)"
    }
    return $out
}

# The variant's layout (build/<v>/layout/<v>.gds) as docs/<v>/layout.png (see
# report_dir), the caption naming the variant and the run; run folder
# build/<v>/layout/render/. Returns the PNG's path.
proc kosta::layout_figures::render {variant_name} {
    set gds [kosta::drc::gds_path $variant_name]
    if {![file exists $gds] || [file size $gds] == 0} { error "layout $gds is missing or empty: run kosta layout first" }
    set dir [kosta::fresh_dir [kosta::build_dir $variant_name layout render]]
    set caption "$variant_name layout: [run_text]"
    return [render_gds $gds $variant_name [png_path $variant_name] $caption $dir]
}
