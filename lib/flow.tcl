# The flow: each stage by name, and all of them in order for the main job.
# A stage returns 1 when its gate failed (after printing why) and 0 when it passed;
# a stage that cannot run raises an error, which is a failure too.

namespace eval kosta::flow {
    # What each stage makes stale when it starts: its own run folder and the
    # outputs made from it. They are deleted before the stage runs, so that a
    # stage that fails leaves nothing of an earlier run for a later stage to
    # judge (the figures also carry their netlist's CRC: kosta::sim::read_figures).
    variable stale_outputs {
        size    {size sim/size}
        netlist {netlist sim/sch mc}
        layout  {layout drc match lvs pex sim/pex}
        pex     {pex sim/pex}
    }
}

proc kosta::flow::clear_stale {name variant_name} {
    variable stale_outputs
    if {![dict exists $stale_outputs $name]} return
    foreach path [dict get $stale_outputs $name] {
        file delete -force [kosta::build_dir $variant_name {*}[split $path /]]
    }
}

# The variant's parameters (and, for the stages that read them, its sizes)
# are checked before anything is cleared or written: a bad variant file
# leaves build/ as it was.
proc kosta::flow::check_inputs {name variant_name} {
    if {$name in {size unmet}} {
        kosta::load_params $variant_name
    } else {
        kosta::load_variant $variant_name
    }
}

proc kosta::flow::stage {name variant_name} {
    check_inputs $name $variant_name
    clear_stale $name $variant_name
    switch -- $name {
        size    { kosta::size::command $variant_name; return 0 }
        netlist { puts "netlist: [kosta::netlist::run $variant_name]"; return 0 }
        sim     { kosta::sim::run $variant_name; return 0 }
        mc      { kosta::mc::run $variant_name; return 0 }
        layout  { kosta::layout::run $variant_name; return 0 }
        drc     { return [kosta::drc::gate $variant_name] }
        match   { return [kosta::match::gate $variant_name] }
        lvs     { return [kosta::lvs::gate $variant_name] }
        pex     { return [kosta::pex::gate $variant_name] }
        check   { return [kosta::spec::gate $variant_name] }
        unmet   { kosta::unmet::print $variant_name; return 0 }
    }
    error "unknown stage $name"
}

# Runs every stage; a failed gate does not stop the later ones, so the table
# shows all. A failed size stage writes no sizes: the later stages then run on
# the sizes/ file as it was, and the job fails.
proc kosta::flow::all {variant_name} {
    # A bad variant file stops the job here, before any stage writes.
    kosta::load_params $variant_name
    set profile [start_profile $variant_name]
    set failed 0
    foreach name {size netlist sim mc layout drc match lvs pex check} {
        set cpu_before [cpu_total]
        set started [clock milliseconds]
        if {[catch {stage $name $variant_name} result]} {
            puts "$name: FAIL: $result"
            set failed 1
        } elseif {$result} {
            set failed 1
        }
        record_stage $profile $name [expr {[cpu_total] - $cpu_before}] [expr {([clock milliseconds] - $started) / 1000.0}]
    }
    kosta::write_file [file join $profile end.txt] "end [clock seconds] failed $failed\n"
    return $failed
}

# CPU seconds of this process and of every child it has waited for.
proc kosta::flow::cpu_total {} {
    return [tcl::mathop::+ {*}[kosta::cpu_seconds]]
}

# The record of one main job for kosta profile (lib/profile.tcl):
# build/VARIANT/profile/run.txt names the run (command, commit, start time,
# workers), stages.txt gets a line per stage as it ends, end.txt its end.
proc kosta::flow::start_profile {variant_name} {
    set dir [kosta::fresh_dir [kosta::build_dir $variant_name profile]]
    set commit [kosta::run_commit]
    kosta::write_file [file join $dir run.txt] [join [list \
        [list command "bin/kosta all $variant_name"] \
        [list commit $commit] \
        [list start [clock seconds]] \
        [list workers [kosta::pool::width]] \
        [list cores [exec nproc]] ""] \n]
    kosta::write_file [file join $dir stages.txt] ""
    return $dir
}

proc kosta::flow::record_stage {dir name cpu wall} {
    set fh [open [file join $dir stages.txt] a]
    puts $fh [format "stage %s cpu %.2f wall %.2f" $name $cpu $wall]
    close $fh
}
