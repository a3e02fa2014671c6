# Simulation stage: each bench in benches/ runs in its own run folder per view
# (sch: the schematic netlist, pex: the extracted layout) and corner, with the
# kit's .spiceinit copied in. Each bench prints "KOSTA <figure> <value>" lines;
# every figure a bench owes must be there and be a number, and its log must
# hold no line that shows ngspice failed, or the run fails. figures.tcl
# records the netlist the figures were simulated from (path and CRC-32), so
# that the check refuses figures of another netlist.

source [file join [kosta::root] spec conditions.tcl]

namespace eval kosta::sim {
    # bench -> figures it measures
    variable benches {
        op           {supply_current}
        ac_open_loop {dc_gain ugf}
        loop_gain    {phase_margin loop_crossover gain_margin phase_margin_res loop_crossover_res gain_margin_res}
        settling     {settling_0p1 settling_rise settling_fall output_step_rise output_step_fall settle_drift_rise settle_drift_fall}
        ac_cmrr      {cmrr_dc}
        ac_psrr      {psrr_dc psrr_50k}
        zout         {zout_1k zout_1meg zout_10meg}
        noise        {noise_rms}
        swing        {swing_low swing_high}
        offset_sys   {offset_sys}
        op_devices   {}
    }
    # Lines of a bench log that show ngspice failed (it exits 0 after a failed
    # measurement, an unloadable model or a singular matrix): case-insensitive
    # regular expressions, one check for every bench and view. "stepping
    # failed": gmin or source stepping gave up and a fallback produced the
    # point, which once came out on a wrong solution (benches/swing.spice).
    variable failure_patterns {
        {^\s*error}
        {failed!\s*$}
        {singular matrix}
        {timestep too small}
        {aborted}
        {fatal}
        {no convergence}
        {stepping failed}
    }
    # Benches that address schematic device names, so run on the sch view only.
    variable sch_only {op_devices}
    # Which numerics of spec/conditions.tcl the run folders prepared by this
    # process get: chosen (every run of the flow), or the convergence study's
    # fine and default_solver (lib/study.tcl sets it around its own runs).
    variable numerics_setting chosen
}

# The numerics of spec/conditions.tcl, a dict per numeric with the keys of
# its columns (name bench chosen fine refine unit meaning).
proc kosta::sim::numerics_table {} {
    set records {}
    foreach {name bench chosen fine refine unit meaning} $kosta::conditions::numerics {
        lappend records [dict create name $name bench $bench chosen $chosen fine $fine refine $refine unit $unit meaning $meaning]
    }
    return $records
}

# The numerics of spec/conditions.tcl at a setting, as a dict name -> value:
# chosen, fine, or default_solver (chosen, with every *_klu at 0).
proc kosta::sim::numerics_values {setting} {
    set values [dict create]
    foreach record [numerics_table] {
        dict with record {}
        switch -- $setting {
            chosen         { dict set values $name $chosen }
            fine           { dict set values $name $fine }
            default_solver { dict set values $name [if {[string match *_klu $name]} { string cat 0 } else { set chosen }] }
            default        { error "numerics setting '$setting' is none of chosen, fine, default_solver" }
        }
    }
    return $values
}

proc kosta::sim::benches {} {
    variable benches
    return $benches
}

proc kosta::sim::corner {name} {
    set corners $kosta::conditions::corners
    if {![dict exists $corners $name]} { error "corner $name is not in spec/conditions.tcl" }
    return [dict get $corners $name]
}

# The corners a run covers: every corner of spec/conditions.tcl in its order,
# or the subset KOSTA_CORNERS names (a space-separated list; `make sim
# CORNERS=...`). A corner a run leaves out is not measured there, and the
# check fails every row recorded as met at it.
proc kosta::sim::corner_names {} {
    set all [dict keys $kosta::conditions::corners]
    if {![info exists ::env(KOSTA_CORNERS)] || [string trim $::env(KOSTA_CORNERS)] eq ""} { return $all }
    set chosen {}
    foreach name $::env(KOSTA_CORNERS) {
        if {$name ni $all} { error "KOSTA_CORNERS names corner $name, which spec/conditions.tcl does not hold (it holds: $all)" }
        if {$name ni $chosen} { lappend chosen $name }
    }
    return $chosen
}

# The sections each corner library of the kit defines (".LIB name" lines);
# the kit is ihp-sg13g2 unless another is named (tests name nokit).
proc kosta::sim::kit_sections {library {kit ihp-sg13g2}} {
    set path [file join [kosta::kit_dir $kit] libs.tech ngspice models $library]
    set sections {}
    foreach {- name} [regexp -all -inline -line -nocase {^\.lib\s+(\S+)\s*$} [kosta::read_file $path]] {
        lappend sections $name
    }
    return $sections
}

# A corner whose section the kit lacks, or whose temperature is no number,
# is an error naming it: ngspice would stop on the .lib line of every bench.
proc kosta::sim::check_corner {name sections} {
    foreach {key library} {mos cornerMOShv.lib res cornerRES.lib cap cornerCAP.lib} {
        if {![dict exists $sections $key]} { error "corner $name names no $key section" }
        set section [dict get $sections $key]
        if {$section ni [kit_sections $library]} {
            error "corner $name: section $section is not in the kit's $library (it holds: [kit_sections $library])"
        }
    }
    if {![dict exists $sections temp]} { error "corner $name has no temperature (temp, in degrees C)" }
    if {![string is double -strict [dict get $sections temp]]} {
        error "corner $name: temperature '[dict get $sections temp]' is not a number of degrees C"
    }
}

# setup.spice of a run: the corner's sections (a dict mos res cap temp) under
# the name label, supply, reference, options, bench conditions and the load.
proc kosta::sim::setup_text {variant_name variant label corner} {
    variable numerics_setting
    set numerics [numerics_values $numerics_setting]
    set lines [list \
        "* Conditions of this run, written by bin/kosta for $variant_name: corner $label." \
        ".lib cornerMOShv.lib [dict get $corner mos]" \
        ".lib cornerRES.lib [dict get $corner res]" \
        ".lib cornerCAP.lib [dict get $corner cap]" \
        ".temp [dict get $corner temp]" \
        ".param vsup=$kosta::conditions::supply vcm=$kosta::conditions::common_mode" \
        ".param ibias=$kosta::conditions::ibias" \
        ".csparam vsup=$kosta::conditions::supply vcm=$kosta::conditions::common_mode" \
        "* Numerics (spec/conditions.tcl), setting $numerics_setting." \
        ".options reltol=[dict get $numerics reltol]" \
        "* The operating point starts with gmin stepping: for some sizes the direct" \
        "* Newton attempt from zero meets a singular matrix at the Rz-Cc node before" \
        "* gmin stepping recovers. Any singular matrix reported now fails the bench." \
        ".options noopiter" \
        "* Bench conditions (spec/conditions.tcl)."]
    foreach {name value unit meaning} $kosta::conditions::bench {
        lappend lines ".param $name=$value" ".csparam $name=$value"
    }
    lappend lines "* Bench numerics (spec/conditions.tcl), setting $numerics_setting."
    dict for {name value} $numerics {
        if {$name ne "reltol"} { lappend lines ".param $name=$value" ".csparam $name=$value" }
    }
    lappend lines \
        "* The variant's load, placed by every loaded bench as XLOAD out vss load:" \
        "* CL to vss, and a load resistor (where the variant has one) to the level" \
        "* load_return (mid-supply), held by an ideal source of the bench." \
        ".subckt load out vss" \
        "CL out vss [dict get $variant load_c]"
    set load_r [dict get $variant load_r]
    if {$load_r ne "none"} {
        lappend lines "RL out ret $load_r" "VRET ret vss {load_return}"
    }
    lappend lines ".ends load"
    return "[join $lines \n]\n"
}

# dut.spice wraps the block (schematic or extracted) as subcircuit dut, with the
# pin order of lib/topology.tcl.
proc kosta::sim::dut_text {variant_name netlist} {
    set pins [join [kosta::topology::pins]]
    return [join [list \
        "* Device under test of this run: $variant_name from $netlist." \
        ".include $netlist" \
        ".subckt dut $pins" \
        "X1 $pins $variant_name" \
        ".ends dut" ""] \n]
}

# One run folder per view and corner: the kit's .spiceinit, setup.spice and
# dut.spice, written once before any bench starts there. sections: the
# corner's {mos res cap temp}, by default those of the named corner of the
# set (the mismatch runs give their own).
proc kosta::sim::prepare_run {dir variant_name variant corner_name netlist {sections {}}} {
    if {$sections eq ""} { set sections [corner $corner_name] }
    file copy -force [file join [kosta::kit_dir] libs.tech ngspice .spiceinit] [file join $dir .spiceinit]
    kosta::write_file [file join $dir setup.spice] [setup_text $variant_name $variant $corner_name $sections]
    kosta::write_file [file join $dir dut.spice] [dut_text $variant_name $netlist]
}

# The first line of a bench log that shows ngspice failed, or "".
proc kosta::sim::failure_line {text} {
    variable failure_patterns
    foreach line [split $text \n] {
        foreach pattern $failure_patterns {
            if {[regexp -nocase -- $pattern $line]} { return [string trim $line] }
        }
    }
    return ""
}

# Reads "KOSTA name value" lines from a bench log; every wanted figure must be
# a number, and a log that shows a failure fails.
proc kosta::sim::parse_figures {log wanted} {
    set text [kosta::read_file $log]
    set failure [failure_line $text]
    if {$failure ne ""} { error "bench log $log reports: $failure" }
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^KOSTA\s+(\S+)\s*(.*)$} $line -> name value]} {
            set value [string trim $value]
            if {![string is double -strict $value]} {
                error "bench log $log: figure $name is not a number: '$value'"
            }
            dict set figures $name $value
        }
    }
    foreach name $wanted {
        if {![dict exists $figures $name]} { error "bench log $log: figure $name is missing" }
    }
    return $figures
}

proc kosta::sim::run_bench {dir bench wanted} {
    kosta::require_tool ngspice
    file copy -force [file join [kosta::root] benches $bench.spice] [file join $dir $bench.spice]
    kosta::run_logged $dir $bench.log ngspice -b $bench.spice
    return [parse_figures [file join $dir $bench.log] $wanted]
}

proc kosta::sim::figures_path {variant_name view corner_name} {
    return [kosta::build_dir $variant_name sim $view $corner_name figures.tcl]
}

# The CRC-32 of a file, as the provenance of the figures made from it.
proc kosta::sim::file_crc {path} {
    return [format %08x [zlib crc32 [kosta::read_file $path]]]
}

# The benches a view runs (sch_only benches on the schematic only).
proc kosta::sim::view_benches {view} {
    variable sch_only
    set names {}
    foreach bench [dict keys [benches]] {
        if {$view ne "sch" && $bench in $sch_only} continue
        lappend names $bench
    }
    return $names
}

proc kosta::sim::deck_path {bench} {
    return [file join [kosta::root] benches $bench.spice]
}

proc kosta::sim::conditions_path {} {
    return [file join [kosta::root] spec conditions.tcl]
}

# The provenance lines of a figures file: the netlist, spec/conditions.tcl
# and each bench deck, each with its CRC-32 (kosta::sim::read_figures
# refuses figures when any of them has changed since).
proc kosta::sim::provenance_text {netlist benches} {
    set text "# netlist [file normalize $netlist] crc [file_crc $netlist]\n"
    append text "# conditions spec/conditions.tcl crc [file_crc [conditions_path]]\n"
    foreach bench $benches { append text "# deck $bench crc [file_crc [deck_path $bench]]\n" }
    return $text
}

proc kosta::sim::run_dir {variant_name view corner_name} {
    return [kosta::build_dir $variant_name sim $view $corner_name]
}

# A fresh run folder for one view and corner, prepared; returns its path.
proc kosta::sim::prepare_view {variant_name view netlist corner_name} {
    set variant [kosta::load_params $variant_name]
    check_corner $corner_name [corner $corner_name]
    set dir [kosta::fresh_dir [run_dir $variant_name $view $corner_name]]
    prepare_run $dir $variant_name $variant $corner_name $netlist
    return $dir
}

# Runs every bench in a prepared run folder; writes figures.tcl: a provenance
# line "# netlist PATH crc CRC", then one "name value" line per figure of
# every bench that passed. A bench that fails leaves its figures out (the
# check then finds them not measured), the others still run, and the view
# fails with every bench's reason.
proc kosta::sim::run_prepared {variant_name view netlist corner_name} {
    set dir [run_dir $variant_name $view $corner_name]
    set figures [dict create]
    set failures {}
    foreach bench [view_benches $view] {
        if {[catch {run_bench $dir $bench [dict get [benches] $bench]} result]} {
            lappend failures $result
        } else {
            set figures [dict merge $figures $result]
        }
    }
    set text [provenance_text $netlist [view_benches $view]]
    dict for {name value} $figures { append text "$name $value\n" }
    kosta::write_file [figures_path $variant_name $view $corner_name] $text
    if {[llength $failures]} { error [join $failures "\n"] }
    return $figures
}

# Every bench for one view and corner, in this process.
proc kosta::sim::run_view {variant_name view netlist corner_name} {
    prepare_view $variant_name $view $netlist $corner_name
    return [run_prepared $variant_name $view $netlist $corner_name]
}

# Every bench for one view at every corner of the run (corner_names, or the
# corners given: the sizing flow's refinement), one worker process per corner
# in its own run folder, as many at once as kosta::pool::width allows. Returns
# a dict corner -> "" when its benches passed, or why they failed (the
# worker's log, worker.log in the run folder).
proc kosta::sim::run_views {variant_name view netlist {corners {}}} {
    if {![llength $corners]} { set corners [corner_names] }
    set jobs {}
    set worker [file join [kosta::root] lib sim_worker.tcl]
    set started [clock milliseconds]
    foreach corner_name $corners {
        set dir [prepare_view $variant_name $view $netlist $corner_name]
        lappend jobs [list $corner_name $dir worker.log \
            [info nameofexecutable] $worker $variant_name $view $netlist $corner_name]
    }
    set codes [kosta::pool::run $jobs]
    set outcome [dict create]
    foreach corner_name $corners {
        set log [file join [run_dir $variant_name $view $corner_name] worker.log]
        if {[dict get $codes $corner_name] == 0} {
            dict set outcome $corner_name ""
        } else {
            set text [string trim [kosta::read_file $log]]
            if {$text eq ""} { set text "the worker exited [dict get $codes $corner_name] and wrote nothing" }
            dict set outcome $corner_name $text
        }
    }
    puts [format "sim: %s: %d corner(s) of %s run in %.1f s, %d worker(s) at once" $view \
        [dict size $outcome] $variant_name [expr {([clock milliseconds] - $started) / 1000.0}] [kosta::pool::width]]
    return $outcome
}

# The netlist each view is simulated from.
proc kosta::sim::view_netlist {variant_name view} {
    switch -- $view {
        sch { return [kosta::build_dir $variant_name netlist $variant_name.spice] }
        pex { return [kosta::pex::netlist_path $variant_name] }
    }
    error "unknown view $view"
}

# Returns {figures source}: the figures of a figures.tcl file and its
# provenance, a dict with netlist and crc (the netlist's), conditions (the
# CRC of spec/conditions.tcl) and decks (bench -> CRC). A line that does not
# parse, or a missing netlist or conditions line, is an error.
proc kosta::sim::read_figures_file {path} {
    set figures [dict create]
    set source [dict create decks {}]
    foreach line [split [kosta::read_file $path] \n] {
        if {[string trim $line] eq ""} continue
        if {[regexp {^# netlist (\S+) crc ([0-9a-f]{8})$} $line -> netlist crc]} {
            dict set source netlist $netlist
            dict set source crc $crc
            continue
        }
        if {[regexp {^# conditions spec/conditions\.tcl crc ([0-9a-f]{8})$} $line -> crc]} {
            dict set source conditions $crc
            continue
        }
        if {[regexp {^# deck (\w+) crc ([0-9a-f]{8})$} $line -> bench crc]} {
            dict set source decks $bench $crc
            continue
        }
        if {[catch {llength $line} count] || $count != 2 || ![string is double -strict [lindex $line 1]]} {
            error "$path: unparsed line '$line'"
        }
        dict set figures {*}$line
    }
    if {![dict exists $source netlist]} { error "$path: no provenance line (# netlist PATH crc CRC)" }
    if {![dict exists $source conditions]} { error "$path: no provenance line of the conditions (# conditions spec/conditions.tcl crc CRC)" }
    return [list $figures $source]
}

# Why figures of that provenance are stale, or "": made from another netlist
# than the view's current one (or one that is gone), under other conditions
# (spec/conditions.tcl changed), or by a bench deck that changed or that the
# file does not name.
proc kosta::sim::stale_reason {source current view} {
    set netlist [dict get $source netlist]
    if {$netlist ne $current} {
        return "made from $netlist, not from the view's netlist $current"
    }
    if {![file readable $current]} {
        return "its netlist $current is gone (an earlier stage failed or was rerun)"
    }
    if {[file_crc $current] ne [dict get $source crc]} {
        return "its netlist $current changed after the run (crc [file_crc $current], figures made from crc [dict get $source crc])"
    }
    if {[file_crc [conditions_path]] ne [dict get $source conditions]} {
        return "spec/conditions.tcl changed after the run (crc [file_crc [conditions_path]], figures made under crc [dict get $source conditions])"
    }
    foreach bench [view_benches $view] {
        if {![dict exists $source decks $bench]} { return "the figures name no deck of bench $bench" }
        if {[file_crc [deck_path $bench]] ne [dict get $source decks $bench]} {
            return "benches/$bench.spice changed after the run (crc [file_crc [deck_path $bench]], figures made by crc [dict get $source decks $bench])"
        }
    }
    return ""
}

# Returns {figures problem}: the figures of one view and corner, and "" or
# why they are refused (kosta::sim::stale_reason). A file that does not
# parse is an error.
proc kosta::sim::read_figures {variant_name view corner_name} {
    lassign [read_figures_file [figures_path $variant_name $view $corner_name]] figures source
    set current [file normalize [view_netlist $variant_name $view]]
    return [list $figures [stale_reason $source $current $view]]
}

proc kosta::sim::run {variant_name} {
    set netlist [view_netlist $variant_name sch]
    if {![file readable $netlist]} { error "schematic netlist $netlist is missing: run kosta netlist first" }
    set failures {}
    dict for {corner_name why} [run_views $variant_name sch $netlist] {
        if {$why ne ""} { lappend failures "corner $corner_name: $why" }
    }
    if {[llength $failures]} { error [join $failures "\n"] }
}
