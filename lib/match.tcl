# Matching check (issue 14): layout/check_matching.py (KLayout Python, run
# with $PYTHON_EXE) on the GDS, for every common-centroid group of
# lib/topology.tcl (kosta::topology::matched_groups: pair M1/M2 with dummies
# on vdd, load M3/M4 with dummies on vss).
#
# The script finds every channel (GatPoly over Activ) whose gate and
# diffusion nets, named by the top cell's labels, are those of a device of
# the group or all on the group's dummy net, and judges per group:
#   fingers      each device has fingers, all of one channel W and L, as many
#                as the sizes state (nf)
#   centroid_x   the devices' mean channel centres differ by less than one
#   centroid_y   grid step (0.005 um), in x and in y
#   orientation  every device finger has its source on the same side
#   dummies      every row starts and ends with a dummy finger
#
# The check passes only when every line of the script's output is understood,
# every group asked for has every term and a verdict, every term passes, the
# verdicts agree with the terms and the script exited 0. Anything else fails,
# naming why. kosta::match::check runs it on any GDS and top cell;
# kosta::match::gate on build/<v>/layout/<v>.gds, its log in build/<v>/match/.

namespace eval kosta::match {
    variable terms {fingers centroid_x centroid_y orientation dummies}
}

proc kosta::match::terms {} {
    variable terms
    return $terms
}

proc kosta::match::script {} {
    return [file join [kosta::root] layout check_matching.py]
}

# {name {devices {DEV {drain gate source} ...} dummy NET} ...} for every
# matched group of the topology, in its order.
proc kosta::match::groups {} {
    set all [kosta::topology::groups]
    set result {}
    foreach name [kosta::topology::matched_groups] {
        set group [dict get $all $name]
        set devices {}
        foreach device [dict get $group devices] {
            lassign [kosta::topology::terminals_of $device] drain gate source
            lappend devices $device [list $drain $gate $source]
        }
        lappend result $name [dict create devices $devices dummy [dict get $group dummy]]
    }
    return $result
}

# The stated finger counts {DEV nf ...} of the group devices from a sizes
# dict (kosta::load_sizes: DEV {w .. l .. nf ..}).
proc kosta::match::stated_fingers {sizes groups} {
    set nf [dict create]
    foreach {name group} $groups {
        foreach device [dict keys [dict get $group devices]] {
            if {[dict exists $sizes $device nf]} { dict set nf $device [dict get $sizes $device nf] }
        }
    }
    return $nf
}

# The script's arguments: --gds, --top, one --group NAME:DEV=d,g,s;DEV=d,g,s:DUMMY
# per group and, for the devices that nf names, --nf NAME:DEV=N,DEV=N.
proc kosta::match::arguments {gds top groups {nf {}}} {
    set arguments [list --gds $gds --top $top]
    foreach {name group} $groups {
        set devices {}
        set counts {}
        dict for {device nets} [dict get $group devices] {
            lappend devices "$device=[join $nets ,]"
            if {[dict exists $nf $device]} { lappend counts "$device=[dict get $nf $device]" }
        }
        lappend arguments --group "$name:[join $devices {;}]:[dict get $group dummy]"
        if {[llength $counts]} { lappend arguments --nf "$name:[join $counts ,]" }
    }
    return $arguments
}

# ---------------------------------------------------------------------------
# Reading the output. Returns a dict:
#   verdict PASS|FAIL, reasons {why it failed},
#   groups {NAME {rows {LINE ...} terms {TERM {status detail}} verdict pass|FAIL|"" errors {...}
#                 seen 0|1 (the output has a line of the group)}}
# group_names: the groups the check was asked for (each must be in the text).
proc kosta::match::judge {text exit_code group_names} {
    set reasons {}
    set groups [dict create]
    foreach name $group_names {
        dict set groups $name [dict create rows {} terms [dict create] verdict "" errors {} seen 0]
    }
    set fatal 0
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} continue
        if {[regexp {^MATCH error (.+)$} $line -> message]} {
            lappend reasons "the check could not run: $message"
            set fatal 1
            continue
        }
        if {![regexp {^MATCH (\S+) (\S+) ?(.*)$} $line -> name kind rest]} {
            lappend reasons "unparsed line $number of the check's output: '[string range $line 0 120]'"
            continue
        }
        if {![dict exists $groups $name]} {
            lappend reasons "line $number names group $name, which the check was not asked for: '[string range $line 0 120]'"
            continue
        }
        set status ""
        if {$kind eq "row" && [regexp {^\d+ [xy]=-?[0-9.]+ um: [^ ]+( [^ ]+)*$} $rest]} {
            dict with groups $name { lappend rows $rest }
        } elseif {$kind eq "error" && $rest ne ""} {
            dict with groups $name { lappend errors $rest }
        } elseif {$kind eq "verdict" && $rest in {pass FAIL}} {
            if {[dict get $groups $name verdict] ne ""} {
                lappend reasons "group $name: a second verdict line (line $number)"
            }
            dict set groups $name verdict $rest
        } elseif {$kind in [terms] && [regexp {^(pass|FAIL) (.+)$} $rest -> status detail]} {
            if {[dict exists $groups $name terms $kind]} {
                lappend reasons "group $name: term $kind given twice (line $number)"
            }
            dict set groups $name terms $kind [list $status $detail]
        } else {
            lappend reasons "unparsed line $number of the check's output: '[string range $line 0 120]'"
            continue
        }
        dict set groups $name seen 1
    }
    dict for {name group} $groups {
        if {![dict get $group seen]} {
            # After a fatal error line no group follows; otherwise its absence is a reason of its own.
            if {!$fatal} { lappend reasons "group $name: no result in the check's output" }
            continue
        }
        set failed_terms {}
        foreach message [dict get $group errors] { lappend reasons "group $name: $message" }
        if {![llength [dict get $group errors]]} {
            foreach term [terms] {
                if {![dict exists $group terms $term]} {
                    lappend reasons "group $name: term $term is missing from the check's output"
                    continue
                }
                lassign [dict get $group terms $term] status detail
                if {$status ne "pass"} {
                    lappend failed_terms $term
                    lappend reasons "group $name: $term FAIL: $detail"
                }
            }
        }
        set verdict [dict get $group verdict]
        set group_ok [expr {![llength $failed_terms] && ![llength [dict get $group errors]]}]
        if {$verdict eq ""} {
            lappend reasons "group $name: no verdict line in the check's output"
        } elseif {$verdict eq "pass" && !$group_ok} {
            lappend reasons "group $name: the verdict pass contradicts its failed terms or errors"
        } elseif {$verdict eq "FAIL" && $group_ok && [dict size [dict get $group terms]] == [llength [terms]]} {
            lappend reasons "group $name: verdict FAIL with every term passing"
        }
    }
    if {$exit_code != 0} {
        lappend reasons "check_matching.py exited $exit_code"
    } elseif {[llength $reasons]} {
        lappend reasons "check_matching.py exited 0 although its output shows a failure"
    }
    return [dict create verdict [expr {[llength $reasons] ? "FAIL" : "PASS"}] reasons $reasons groups $groups]
}

# Prints the judgement: per group its rows, one line per term, its verdict;
# then every reason for a failure.
proc kosta::match::print_judgement {result} {
    dict for {name group} [dict get $result groups] {
        if {![dict get $group seen]} {
            puts "match:   $name no result"
            continue
        }
        foreach row [dict get $group rows] { puts "match:   $name row $row" }
        foreach message [dict get $group errors] { puts "match:   $name error $message" }
        foreach term [expr {[llength [dict get $group errors]] ? {} : [terms]}] {
            if {[dict exists $group terms $term]} {
                lassign [dict get $group terms $term] status detail
                puts [format "match:   %s %-11s %s %s" $name $term $status $detail]
            } else {
                puts [format "match:   %s %-11s MISSING" $name $term]
            }
        }
        set verdict [dict get $group verdict]
        puts "match:   $name verdict [expr {$verdict eq "" ? "MISSING" : $verdict}]"
    }
    foreach reason [dict get $result reasons] { puts "match:   FAIL: $reason" }
}

# Runs the script in dir (its output in dir/match.log); returns its exit code.
proc kosta::match::run_script {dir gds top groups nf} {
    return [kosta::run_status $dir match.log env HOME=$dir KLAYOUT_HOME=$dir \
        [kosta::drc::python_exe] [script] {*}[arguments $gds $top $groups $nf]]
}

# The check on any GDS and top cell, the log in dir; nf: {DEV fingers ...}
# (may be empty). Prints the verdict per group and term; returns pass or fail.
proc kosta::match::check {gds top dir {nf {}}} {
    set groups [groups]
    file mkdir $dir
    puts "match: $top: matching check of [join [dict keys $groups] {, }] on $gds"
    set exit_code [run_script $dir $gds $top $groups $nf]
    set result [judge [kosta::read_file [file join $dir match.log]] $exit_code [dict keys $groups]]
    print_judgement $result
    puts "match: $top: [dict get $result verdict] (log [file join $dir match.log])"
    return [expr {[dict get $result verdict] eq "PASS" ? "pass" : "fail"}]
}

# The gate: build/<v>/layout/<v>.gds, top cell <v>, finger counts from
# sizes/<v>.tcl, log in build/<v>/match/. 0 when it passed, 1 when it failed.
proc kosta::match::gate {variant_name} {
    set nf [stated_fingers [kosta::load_sizes $variant_name] [groups]]
    set dir [kosta::fresh_dir [kosta::build_dir $variant_name match]]
    set verdict [check [kosta::drc::gds_path $variant_name] $variant_name $dir $nf]
    return [expr {$verdict eq "pass" ? 0 : 1}]
}
