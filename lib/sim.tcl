# Simulation stage: each bench in benches/ runs in its own run folder per view
# (sch: the schematic netlist, pex: the extracted layout) and corner, with the
# kit's .spiceinit copied in. Each bench prints "KOSTA <figure> <value>" lines;
# every figure a bench owes must be there and be a number, or the run fails.

source [file join [kosta::root] spec conditions.tcl]

namespace eval kosta::sim {
    # bench -> figures it measures
    variable benches {
        op           {supply_current}
        ac_open_loop {dc_gain ugf}
        op_devices   {}
    }
    # Benches that address schematic device names, so run on the sch view only.
    variable sch_only {op_devices}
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

proc kosta::sim::setup_text {variant_name variant corner_name} {
    set corner [corner $corner_name]
    set load_r [dict get $variant load_r]
    set lines [list \
        "* Conditions of this run, written by bin/kosta sim $variant_name: corner $corner_name." \
        ".lib cornerMOShv.lib [dict get $corner mos]" \
        ".lib cornerRES.lib [dict get $corner res]" \
        ".lib cornerCAP.lib [dict get $corner cap]" \
        ".temp [dict get $corner temp]" \
        ".param vsup=$kosta::conditions::supply vcm=$kosta::conditions::common_mode" \
        ".param ibias=$kosta::conditions::ibias cload=[dict get $variant load_c]" \
        ".options reltol=1e-5"]
    if {$load_r ne "none"} {
        lappend lines "RL out vss $load_r"
    }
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
# dut.spice, written once before any bench starts there.
proc kosta::sim::prepare_run {dir variant_name variant corner_name netlist} {
    file copy -force [file join [kosta::kit_dir] libs.tech ngspice .spiceinit] [file join $dir .spiceinit]
    kosta::write_file [file join $dir setup.spice] [setup_text $variant_name $variant $corner_name]
    kosta::write_file [file join $dir dut.spice] [dut_text $variant_name $netlist]
}

# Reads "KOSTA name value" lines from a bench log; every wanted figure must be
# a number, and a log with an ngspice error line fails.
proc kosta::sim::parse_figures {log wanted} {
    set figures [dict create]
    foreach line [split [kosta::read_file $log] \n] {
        # ngspice exits 0 after a failed measurement or an unloadable model: read its text.
        if {[regexp {^\s*Error|failed!\s*$} $line]} {
            error "bench log $log reports: [string trim $line]"
        }
        if {[regexp {^KOSTA\s+(\S+)\s+(.*)$} $line -> name value]} {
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

# Runs every bench for one view and corner; writes figures.tcl (name value lines).
proc kosta::sim::run_view {variant_name view netlist corner_name} {
    set variant [kosta::load_variant $variant_name]
    set dir [kosta::fresh_dir [kosta::build_dir $variant_name sim $view $corner_name]]
    prepare_run $dir $variant_name $variant $corner_name $netlist
    set figures [dict create]
    variable sch_only
    foreach {bench wanted} [benches] {
        if {$view ne "sch" && $bench in $sch_only} continue
        set figures [dict merge $figures [run_bench $dir $bench $wanted]]
    }
    set text ""
    dict for {name value} $figures { append text "$name $value\n" }
    kosta::write_file [figures_path $variant_name $view $corner_name] $text
    return $figures
}

proc kosta::sim::read_figures {variant_name view corner_name} {
    set path [figures_path $variant_name $view $corner_name]
    set figures [dict create]
    foreach line [split [kosta::read_file $path] \n] {
        if {[string trim $line] eq ""} continue
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 1]]} {
            error "$path: unparsed line '$line'"
        }
        dict set figures {*}$line
    }
    return $figures
}

proc kosta::sim::run {variant_name} {
    set netlist [kosta::build_dir $variant_name netlist $variant_name.spice]
    if {![file readable $netlist]} { error "schematic netlist $netlist is missing: run kosta netlist first" }
    foreach corner_name [dict keys $kosta::conditions::corners] {
        run_view $variant_name sch $netlist $corner_name
    }
}
