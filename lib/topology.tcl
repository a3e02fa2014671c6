# The two-stage Miller op-amp as data: one line per device, its kit model and
# its terminals in the model's pin order. The netlist writer, the layout script
# and LVS all read this one table.
#
#   PMOS input pair M1/M2 (an hv NMOS pair cannot take the 0.6 V input),
#   NMOS mirror M3/M4, NMOS second stage M5, PMOS diode M6 fed by the 10 uA
#   reference at pin ibias, PMOS tail M7 and second-stage load M8 mirrored from M6,
#   Miller network Rz (rppd) in series with Cc (cap_cmim) from stage1 to out,
#   and M9, a PMOS used as a capacitor (source, drain and body on vdd) that
#   holds the bias node: an output step couples charge into the bias node
#   through M8's gate-drain capacitance, and the 10 uA diode M6 alone drains
#   it slowly, which left a tail of tens of ns in the 0.1 % settling (README,
#   "The bias-node bypass").

namespace eval kosta::topology {
    variable pins {inp inn out vdd vss ibias}
    variable quiet_nets {ibias}
    variable devices {
        M1 sg13_hv_pmos {mirror inn   tail vdd}
        M2 sg13_hv_pmos {stage1 inp   tail vdd}
        M3 sg13_hv_nmos {mirror mirror vss vss}
        M4 sg13_hv_nmos {stage1 mirror vss vss}
        M5 sg13_hv_nmos {out    stage1 vss vss}
        M6 sg13_hv_pmos {ibias  ibias  vdd vdd}
        M7 sg13_hv_pmos {tail   ibias  vdd vdd}
        M8 sg13_hv_pmos {out    ibias  vdd vdd}
        M9 sg13_hv_pmos {vdd    ibias  vdd vdd}
        Rz rppd         {stage1 rzcc   vss}
        Cc cap_cmim     {rzcc   out}
    }
    # Matching groups: how the layout places the devices (data, not
    # coordinates). style common_centroid: unit fingers of the two devices in
    # rows of the pattern ABBA repeated, one dummy finger (gate, source and
    # drain on the well's supply, net dummy) at each end of every row, all
    # fingers with the source on the same side, one guard ring around the
    # group (ring nwell: n+ tap in the n-well on vdd; ring psub: p+ tap on
    # vss). style unit: every finger of every device is the same unit device
    # (the first device's finger), so each ratio is a count of units; bypass
    # names a device placed with the group that is not one of its ratios.
    # style single: one device with its own ring. style strip: Rz and Cc side
    # by side, joined by the short rzcc track.
    variable groups {
        pair   {style common_centroid devices {M1 M2} dummy vdd ring nwell}
        load   {style common_centroid devices {M3 M4} dummy vss ring psub}
        bias   {style unit devices {M6 M7 M8} bypass M9 ring nwell}
        second {style single devices {M5} ring psub}
        miller {style strip devices {Rz Cc}}
    }
}

# Returns {name group ...} for every matching group, in placement order.
proc kosta::topology::groups {} {
    variable groups
    return $groups
}

# The groups whose fingers the matching check holds (common centroid).
proc kosta::topology::matched_groups {} {
    variable groups
    set names {}
    foreach {name group} $groups {
        if {[dict get $group style] eq "common_centroid"} { lappend names $name }
    }
    return $names
}

# The dummy fingers of the common-centroid rows as devices, so that the
# schematic holds what the layout draws (netgen compares them like any
# other device): one per group, named D<group>, every terminal on the
# group's dummy net, the group's finger w and l, two fingers (one at each
# end of the row). Returns {name model terminals size ...} for the sizes
# given (device -> {w l nf}).
proc kosta::topology::dummies {sizes} {
    variable groups
    set result {}
    foreach {name group} $groups {
        if {[dict get $group style] ne "common_centroid"} continue
        set first [lindex [dict get $group devices] 0]
        set size [dict get $sizes $first]
        set finger [expr {[dict get $size w] / double([dict get $size nf])}]
        set net [dict get $group dummy]
        lappend result D$name [model_of $first] [list $net $net $net $net] \
            [dict create w [expr {double([format %.4f [expr {2 * $finger}]])}] l [dict get $size l] nf 2]
    }
    return $result
}

# {drain gate source body} nets of a MOS device of the topology.
proc kosta::topology::terminals_of {device} {
    return [lindex [entry_of $device] 1]
}

# Nets that must not run beside a moving net in the layout: the PMOS bias
# node, whose coupling to out is what the bypass M9 is there to absorb.
proc kosta::topology::quiet_nets {} {
    variable quiet_nets
    return $quiet_nets
}

proc kosta::topology::pins {} {
    variable pins
    return $pins
}

# Returns {name model terminals ...} for every device.
proc kosta::topology::devices {} {
    variable devices
    return $devices
}

proc kosta::topology::model_of {device} {
    return [lindex [entry_of $device] 0]
}

# {model terminals} of a device of the topology.
proc kosta::topology::entry_of {device} {
    variable devices
    foreach {name model terminals} $devices {
        if {$name eq $device} { return [list $model $terminals] }
    }
    error "device $device is not in the two-stage topology"
}

proc kosta::topology::nets {} {
    variable devices
    set nets {}
    foreach {name model terminals} $devices {
        foreach net $terminals {
            if {$net ni $nets} { lappend nets $net }
        }
    }
    return $nets
}
