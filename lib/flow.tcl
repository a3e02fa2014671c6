# The flow: each stage by name, and all of them in order for the main job.
# A stage returns 1 when its gate failed (after printing why) and 0 when it passed;
# a stage that cannot run raises an error, which is a failure too.

namespace eval kosta::flow {}

proc kosta::flow::stage {name variant_name} {
    switch -- $name {
        netlist { puts "netlist: [kosta::netlist::run $variant_name]"; return 0 }
        sim     { kosta::sim::run $variant_name; return 0 }
        layout  { kosta::layout::run $variant_name; return 0 }
        drc     { return [kosta::drc::gate $variant_name] }
        lvs     { return [kosta::lvs::gate $variant_name] }
        pex     { return [kosta::pex::gate $variant_name] }
        check   { return [kosta::spec::gate $variant_name] }
        unmet   { kosta::unmet::print $variant_name; return 0 }
    }
    error "unknown stage $name"
}

# Runs every stage; a failed gate does not stop the later ones, so the table shows all.
proc kosta::flow::all {variant_name} {
    set failed 0
    foreach name {netlist sim layout drc lvs pex check} {
        if {[catch {stage $name $variant_name} result]} {
            puts "$name: FAIL: $result"
            set failed 1
        } elseif {$result} {
            set failed 1
        }
    }
    return $failed
}
