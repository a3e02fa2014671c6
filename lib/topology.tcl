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
    variable devices
    foreach {name model terminals} $devices {
        if {$name eq $device} { return $model }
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
