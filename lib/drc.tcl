# DRC stage: the kit's KLayout deck (run_drc.py of ihp-sg13g2) on build/<v>/layout/<v>.gds.
#
# One run, --mp=1, runs three parts one after the other: the main deck (every
# table of ihp-sg13g2.drc), the antenna deck (--antenna) and the extra rules
# (sg13g2_maximal.drc, on unless --disable_extra_rules). Density is not run
# (--no_density): density and fill are checked on a finished tile, not on one
# block. run_drc.py merges the parts into <v>_<v>_full.lyrdb.
#
# The gate passes only when the merged report parses completely, shows every
# part that was to run, and holds 0 violations; and when run_drc.py exited 0
# and its logs say each part finished. Anything else fails.

namespace eval kosta::drc {
    # Each part that must run: the categories its report section must hold (the
    # first and last rule it writes, and one in between), and the log line that
    # says it finished (file: run = run_drc.py's own output, or the deck's log).
    variable parts {
        main {
            title   "main deck (ihp-sg13g2.drc, all tables)"
            markers {NW.b M1.b forbidden.colwind}
            log     {main {KLayout DRC run for tables 'main' completed}}
        }
        antenna {
            title   "antenna rules (antenna.drc)"
            markers {Ant.a Ant.g Ant.i}
            log     {run {Completed running Antenna checks.}}
        }
        extra {
            title   "extra rules (sg13g2_maximal.drc, with the latch-up rules LU.a and LU.b)"
            markers {NW.a M1.c LBE.f LU.a LU.b}
            log     {sg13g2_maximal {KLayout DRC run for maximum ruleSet completed}}
        }
    }
}

proc kosta::drc::parts {} {
    variable parts
    return $parts
}

proc kosta::drc::deck_script {} {
    return [file join [kosta::kit_dir] libs.tech klayout tech drc run_drc.py]
}

proc kosta::drc::python_exe {} {
    if {![info exists ::env(PYTHON_EXE)] || $::env(PYTHON_EXE) eq ""} {
        error "PYTHON_EXE is not set: the kit's run_drc.py needs the Python that has the klayout module"
    }
    return $::env(PYTHON_EXE)
}

# ---------------------------------------------------------------------------
# Report parsing. A .lyrdb file is XML; no XML package is loaded here, so the
# parser reads the fixed shape KLayout writes and refuses anything else: every
# byte of the categories and items sections must belong to a category or an
# item it understood.

# Returns {categories LIST counts DICT}; counts holds rule -> violations (the
# sum of the items' multiplicities). Raises an error naming what is wrong.
proc kosta::drc::parse_report {path} {
    if {![file exists $path]} { error "report $path is missing" }
    if {[file size $path] == 0} { error "report $path is empty" }
    set text [string trim [kosta::read_file $path]]
    if {![string match {<?xml*} $text]} { error "report $path does not start with an XML declaration" }
    if {![string match {*</report-database>} $text]} {
        error "report $path does not end with </report-database>: truncated or not a KLayout report"
    }
    if {[regexp -all {<report-database>} $text] != 1} { error "report $path does not hold exactly one <report-database>" }
    set categories [parse_categories $path [section $path $text categories cells]]
    set counts [parse_items $path [section $path $text items /report-database] $categories]
    return [dict create categories $categories counts $counts]
}

# The text between the top-level <NAME> and the closing </NAME> that comes
# right before <NEXT> (or </report-database>).
proc kosta::drc::section {path text name next} {
    set open_tag "<$name>"
    set start [string first $open_tag $text]
    if {$start < 0} {
        if {[string first "<$name />" $text] >= 0 || [string first "<$name/>" $text] >= 0} { return "" }
        error "report $path has no <$name> section"
    }
    set next_at [string first "<$next>" $text $start]
    if {$next_at < 0} { error "report $path: no <$next> after the <$name> section" }
    set close_at [string last "</$name>" $text $next_at]
    if {$close_at < $start} { error "report $path: the <$name> section is not closed" }
    set between [string range $text [expr {$close_at + [string length "</$name>"]}] [expr {$next_at - 1}]]
    if {[string trim $between] ne ""} { error "report $path: unexpected text after </$name>" }
    return [string range $text [expr {$start + [string length $open_tag]}] [expr {$close_at - 1}]]
}

proc kosta::drc::parse_categories {path block} {
    set category_re {<category>\s*<name>([^<]+)</name>\s*(?:<description>[^<]*</description>|<description\s*/>)?\s*(?:<categories>\s*</categories>|<categories\s*/>)\s*</category>}
    set names {}
    foreach {- name} [regexp -all -inline $category_re $block] {
        lappend names [string trim $name]
    }
    regsub -all $category_re $block "" rest
    if {[string trim $rest] ne ""} {
        error "report $path: unparsed text in the categories section: '[string range [string trim $rest] 0 80]'"
    }
    return $names
}

proc kosta::drc::parse_items {path block categories} {
    set known [dict create]
    foreach name $categories { dict set known $name 0 }
    set counts [dict create]
    set pos 0
    while {[set start [string first <item> $block $pos]] >= 0} {
        set gap [string range $block $pos [expr {$start - 1}]]
        if {[string trim $gap] ne ""} { error "report $path: unparsed text between items: '[string range [string trim $gap] 0 80]'" }
        set end [string first </item> $block $start]
        if {$end < 0} { error "report $path: an item is not closed" }
        set body [string range $block [expr {$start + 6}] [expr {$end - 1}]]
        lassign [parse_item $path $body] rule multiplicity
        if {![dict exists $known $rule]} { error "report $path: an item names rule '$rule', which is not among the report's categories" }
        dict incr counts $rule $multiplicity
        set pos [expr {$end + 7}]
    }
    set tail [string range $block $pos end]
    if {[string trim $tail] ne ""} { error "report $path: unparsed text in the items section: '[string range [string trim $tail] 0 80]'" }
    return $counts
}

# One item: {rule multiplicity}. An item without a category is unparsed; no
# multiplicity element means one occurrence (KLayout's default).
proc kosta::drc::parse_item {path body} {
    if {[regexp -all {<category>} $body] != 1 || ![regexp {<category>'?([^'<]+)'?</category>} $body -> rule]} {
        error "report $path: an item without exactly one rule name"
    }
    set multiplicity 1
    if {[regexp {<multiplicity>([^<]*)</multiplicity>} $body -> value]} {
        if {![string is integer -strict $value] || $value < 1} {
            error "report $path: item of rule $rule has multiplicity '$value'"
        }
        set multiplicity $value
    }
    return [list [string trim $rule] $multiplicity]
}

# ---------------------------------------------------------------------------
# Judging. Returns a dict:
#   verdict PASS|FAIL, reasons {why it failed}, counts {rule violations},
#   total, categories (how many rules the reports list), parts {part found?}.
proc kosta::drc::judge {args} {
    set reasons {}
    set categories {}
    set counts [dict create]
    if {![llength $args]} { lappend reasons "no report was given" }
    foreach path $args {
        if {[catch {parse_report $path} parsed]} {
            lappend reasons $parsed
            continue
        }
        lappend categories {*}[dict get $parsed categories]
        dict for {rule n} [dict get $parsed counts] { dict incr counts $rule $n }
    }
    set found [dict create]
    dict for {part info} [parts] {
        set missing {}
        foreach marker [dict get $info markers] {
            if {$marker ni $categories} { lappend missing $marker }
        }
        dict set found $part [expr {[llength $missing] == 0}]
        if {[llength $missing]} {
            lappend reasons "the report does not show the [dict get $info title]: rules [join $missing {, }] are not listed"
        }
    }
    set total 0
    dict for {rule n} $counts { incr total $n }
    if {$total > 0} { lappend reasons "$total violation(s) in [dict size $counts] rule(s); the limit is 0" }
    return [dict create verdict [expr {[llength $reasons] ? "FAIL" : "PASS"}] reasons $reasons \
        counts $counts total $total categories [llength [lsort -unique $categories]] parts $found]
}

proc kosta::drc::print_judgement {result} {
    dict for {part ok} [dict get $result parts] {
        puts [format "drc:   part %-8s %s" $part [expr {$ok ? "in the report" : "NOT in the report"}]]
    }
    puts "drc:   part density  not run (--no_density: density and fill are checked on a finished tile)"
    set counts [dict get $result counts]
    foreach rule [lsort -dictionary [dict keys $counts]] {
        puts [format "drc:   %-24s %d" $rule [dict get $counts $rule]]
    }
    puts "drc:   [dict get $result categories] rules listed, [dict size $counts] with violations, [dict get $result total] violation(s) in all"
    foreach reason [dict get $result reasons] { puts "drc:   FAIL: $reason" }
}

# ---------------------------------------------------------------------------
# Running the deck.

# Checks the finish lines of each part in the run folder's logs; returns reasons.
proc kosta::drc::check_logs {dir variant_name exit_code} {
    set reasons {}
    if {$exit_code != 0} { lappend reasons "run_drc.py exited $exit_code (see [file join $dir run_drc.log])" }
    dict for {part info} [parts] {
        lassign [dict get $info log] source line
        if {$source eq "run"} {
            set log [file join $dir run_drc.log]
        } else {
            set log [file join $dir ${variant_name}_${variant_name}_$source.log]
        }
        if {![file readable $log] || [string first $line [kosta::read_file $log]] < 0} {
            lappend reasons "the [dict get $info title] did not log that it finished ('$line' not in [file tail $log])"
        }
    }
    set run_text [expr {[file readable [file join $dir run_drc.log]] ? [kosta::read_file [file join $dir run_drc.log]] : ""}]
    if {[string first "Total DRC Run time" $run_text] < 0} { lappend reasons "run_drc.py did not log its total run time: it did not finish" }
    if {[string first "density checks" $run_text] >= 0} { lappend reasons "run_drc.py ran the density deck, which this gate does not run" }
    return $reasons
}

# Runs run_drc.py in the run folder; returns its exit code. One thread
# (--density_thr sets KLayout's threads for every deck): with two, KLayout
# crashed (signal 11, in a worker thread of the extra rules' deck) in the
# layout test's DRC of the primitive cells in a CI run of this session's
# commit 9c814f9, as once before in a main job; one thread ran the same
# deck on sc_buffer_1p in 14.8 s against 17 s with two.
proc kosta::drc::run_deck {dir gds variant_name} {
    kosta::require_tool klayout
    return [kosta::run_status $dir run_drc.log env HOME=$dir KLAYOUT_HOME=$dir PDK=ihp-sg13g2 \
        [python_exe] [deck_script] \
        --path=$gds --topcell=$variant_name --run_dir=$dir \
        --mp=1 --density_thr=1 --antenna --no_density]
}

proc kosta::drc::gds_path {variant_name} {
    return [kosta::build_dir $variant_name layout $variant_name.gds]
}

proc kosta::drc::report_path {variant_name} {
    return [kosta::build_dir $variant_name drc ${variant_name}_${variant_name}_full.lyrdb]
}

# The gate: 0 when it passed, 1 when it failed; an error when it cannot run.
proc kosta::drc::gate {variant_name} {
    kosta::set_tool_env
    set gds [gds_path $variant_name]
    if {![file exists $gds] || [file size $gds] == 0} {
        error "layout $gds is missing or empty: run kosta layout first"
    }
    set dir [kosta::fresh_dir [kosta::build_dir $variant_name drc]]
    puts "drc: $variant_name: kit KLayout deck (main, antenna, extra rules; density not run) on $gds"
    set started [clock milliseconds]
    set exit_code [run_deck $dir $gds $variant_name]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    puts [format "drc:   run_drc.py exit %d after %.1f s, run folder %s" $exit_code $seconds $dir]
    set result [judge [report_path $variant_name]]
    set log_reasons [check_logs $dir $variant_name $exit_code]
    if {[llength $log_reasons]} {
        dict set result verdict FAIL
        dict lappend result reasons {*}$log_reasons
    }
    print_judgement $result
    puts "drc: $variant_name: [dict get $result verdict]"
    return [expr {[dict get $result verdict] eq "PASS" ? 0 : 1}]
}
