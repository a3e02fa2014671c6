# Netlist stage: the block as a hand-readable ngspice subcircuit.

namespace eval kosta::netlist {}

proc kosta::netlist::um {value} {
    return [format %gu $value]
}

proc kosta::netlist::device_line {name model terminals size} {
    switch -- $model {
        sg13_hv_nmos - sg13_hv_pmos {
            set params "w=[um [dict get $size w]] l=[um [dict get $size l]] ng=[dict get $size nf]"
        }
        rppd - cap_cmim {
            set params "w=[um [dict get $size w]] l=[um [dict get $size l]]"
        }
        default { error "device $name: no netlist rule for model $model" }
    }
    return "X$name [join $terminals] $model $params"
}

# Where a netlist's sizes and parameters come from: a variant's files, or,
# for a point of the family sweep (kosta::generated_variant), spec/family.tcl
# and its own sizing run.
proc kosta::netlist::written_by {variant_name} {
    if {[dict exists $kosta::generated $variant_name]} {
        return "* Written by: bin/kosta family (a point of spec/family.tcl: parameters from there, sizes from its own sizing run in build/family/; no variants/ or sizes/ file)."
    }
    return "* Written by: bin/kosta netlist $variant_name (from sizes/$variant_name.tcl, variants/$variant_name.tcl and lib/topology.tcl)."
}

proc kosta::netlist::subckt_text {variant_name variant} {
    set sizes [dict get $variant devices]
    set pins [kosta::topology::pins]
    set lines [list \
        "* $variant_name: two-stage Miller op-amp on IHP SG13G2, 3.3 V hv devices." \
        [written_by $variant_name] \
        "* Pins: inp, inn inputs; out output; vdd, vss supply; ibias sinks the 10 uA reference" \
        "* (the PMOS diode M6 sources it; the bias block of a later release supplies it)." \
        ".subckt $variant_name [join $pins]"]
    foreach {name model terminals} [kosta::topology::devices] {
        if {![dict exists $sizes $name]} { error "variant $variant_name has no size for device $name" }
        lappend lines [device_line $name $model $terminals [dict get $sizes $name]]
    }
    # The layout's dummy fingers: every terminal on the well's supply, no current.
    foreach {name model terminals size} [kosta::topology::dummies $sizes] {
        lappend lines [device_line $name $model $terminals $size]
    }
    lappend lines ".ends $variant_name"
    return "[join $lines \n]\n"
}

# Writes build/<variant>/netlist/<variant>.spice and returns its path.
proc kosta::netlist::run {variant_name} {
    set variant [kosta::load_variant $variant_name]
    set dir [kosta::fresh_dir [kosta::build_dir $variant_name netlist]]
    return [kosta::write_file [file join $dir $variant_name.spice] [subckt_text $variant_name $variant]]
}
