# The generator's parameters: defaults, check (the shape of the kit's Magic
# device generators: <dev>_defaults, <dev>_check). The table is data in
# spec/parameters.tcl. check runs before any stage writes anything: a value of
# the wrong kind, out of its range, missing where there is no default, or a
# key the generator does not know is an error that names the variant file,
# the parameter, the value and the allowed range.
#
# Device sizes (the pins of a variant file and the sizes/ files the sizing
# flow writes) are checked here too, against the kit: a negative width, nf 0
# or a length outside the models' valid range never reaches ngspice or Magic.

source [file join [kosta::root] spec parameters.tcl]

namespace eval kosta::params {}

# One dict {name kind default unit range meaning} per parameter, in table order.
proc kosta::params::table {} {
    set rows {}
    foreach {name kind default unit range meaning} $kosta::parameters::table {
        lappend rows [dict create name $name kind $kind default $default unit $unit range $range meaning $meaning]
    }
    return $rows
}

proc kosta::params::names {} {
    return [lmap row [table] { dict get $row name }]
}

proc kosta::params::row {name} {
    foreach row [table] {
        if {[dict get $row name] eq $name} { return $row }
    }
    error "spec/parameters.tcl has no parameter $name"
}

# The allowed range {low high} of a number parameter, in its unit; the
# named ranges are read from the kit's files.
proc kosta::params::range {name} {
    set range [dict get [row $name] range]
    switch -- $range {
        cmim_range {
            set limits [kosta::passives::limits cap_cmim]
            set wmin [expr {max([dict get $limits wmin], [dict get $limits lmin])}]
            if {![dict exists $limits wmax] || ![dict exists $limits lmax]} {
                error "the kit's cap_cmim generator states no largest size: parameter $name has no range"
            }
            set wmax [expr {min([dict get $limits wmax], [dict get $limits lmax])}]
            return [list [kosta::passives::cmim_capacitance $wmin $wmin] [kosta::passives::cmim_capacitance $wmax $wmax]]
        }
        model_length {
            set low 0
            set high Inf
            foreach device [kosta::tables::devices] {
                lassign [kosta::tables::valid_lengths $device] l h
                set low [expr {max($low, $l)}]
                set high [expr {min($high, $h)}]
            }
            return [list $low $high]
        }
    }
    if {[llength $range] != 2} { error "spec/parameters.tcl: parameter $name has range '$range', neither {low high} nor a named range" }
    return $range
}

# The default of a parameter, or "required" when it has none.
proc kosta::params::default {name} {
    set default [dict get [row $name] default]
    if {$default eq "kit"} { return [lindex [range $name] 0] }
    return $default
}

proc kosta::params::range_text {name} {
    set row [row $name]
    switch -- [dict get $row kind] {
        text { return "one non-empty line" }
        pins { return "{DEVICE {w W l L nf NF} ...} for devices of the topology" }
    }
    lassign [range $name] low high
    set text "[format %g $low] to [format %g $high] [dict get $row unit]"
    if {[dict get $row kind] eq "number_or_none"} { append text ", or none" }
    return $text
}

# The parameters of a variant with every default filled in, or an error
# naming source (the variant file), the parameter, its value and the
# allowed range.
proc kosta::params::check {source params} {
    if {[catch {dict size $params}]} { error "$source: the parameters are not a list of names and values" }
    set known [names]
    dict for {name value} $params {
        if {$name ni $known} {
            error "$source: unknown parameter '$name' = '$value' (the generator knows: [join $known {, }])"
        }
    }
    set checked [dict create]
    foreach row [table] {
        set name [dict get $row name]
        if {[dict exists $params $name]} {
            set value [dict get $params $name]
        } else {
            set value [default $name]
            if {$value eq "required"} {
                error "$source: parameter $name is missing and has no default (allowed: [range_text $name])"
            }
        }
        dict set checked $name [check_value $source $row $value]
    }
    return $checked
}

proc kosta::params::check_value {source row value} {
    set name [dict get $row name]
    set allowed "allowed: [range_text $name]"
    switch -- [dict get $row kind] {
        text {
            if {[string trim $value] eq "" || [string first \n $value] >= 0} {
                error "$source: parameter $name = '$value' is not one non-empty line ($allowed)"
            }
            return $value
        }
        pins {
            return [check_pins $source $value]
        }
        number_or_none {
            if {$value eq "none"} { return none }
        }
    }
    if {![is_decimal $value]} {
        error "$source: parameter $name = '$value' is not a number ($allowed)"
    }
    lassign [range $name] low high
    # Both ends allowed, compared at 12 significant digits.
    set v [expr {double([format %.12g $value])}]
    if {$v < double([format %.12g $low]) || $v > double([format %.12g $high])} {
        error "$source: parameter $name = $value [dict get $row unit] is outside the allowed range ($allowed)"
    }
    return $value
}

proc kosta::params::check_pins {source pins} {
    if {[catch {dict size $pins}]} { error "$source: parameter pins = '$pins' is not a list of devices and sizes (allowed: [range_text pins])" }
    dict for {device size} $pins {
        check_size "$source: parameter pins, device $device" $device $size
    }
    return $pins
}

# ---------------------------------------------------------------- device sizes

# The keys a device's size has: w l nf for MOS, w l for rppd and cap_cmim.
proc kosta::params::size_keys {model} {
    switch -- $model {
        sg13_hv_nmos - sg13_hv_pmos { return {w l nf} }
        rppd - cap_cmim { return {w l} }
    }
    error "no size rule for model $model"
}

# A finite number as SPICE and Magic read it: decimal digits, an optional
# point and exponent. Tcl's `string is double` also takes hex, octal and
# binary forms, surrounding blanks, Inf and NaN, which a netlist would carry
# as they are; 1e999 reads as Inf.
proc kosta::params::is_decimal {value} {
    return [expr {[regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
        && abs(double($value)) < Inf}]
}

# The allowed values of one key of a device's size, as the error states them;
# the numbers are read from the kit.
proc kosta::params::size_allowed {model key} {
    switch -- $model/$key {
        sg13_hv_nmos/nf - sg13_hv_pmos/nf { return "a whole number of at least 1" }
        sg13_hv_nmos/l - sg13_hv_pmos/l {
            lassign [kosta::tables::valid_lengths $model] low high
            return "$low to $high um, the $model model's valid L range in the kit's sg13g2_moshv_parm.lib"
        }
        sg13_hv_nmos/w - sg13_hv_pmos/w {
            lassign [kosta::tables::valid_widths] low
            return "a finger width w/nf of at least $low um, the smallest W in the kit's sg13g2_moshv_parm.lib"
        }
    }
    set limits [kosta::passives::limits $model]
    set text "[dict get $limits ${key}min]"
    if {[dict exists $limits ${key}max]} {
        append text " to [dict get $limits ${key}max] um"
    } else {
        append text " um or more"
    }
    return "$text, the limits of the kit's $model generator"
}

# An error naming what (the file and device), the key, its value and the
# allowed values unless size is a complete size of device within the kit's
# limits:
#   MOS: nf a whole number of at least 1, l within the model's valid L range
#        (kit model file), w/nf at least the header's smallest W;
#   rppd, cap_cmim: w and l within the kit generator's limits.
proc kosta::params::check_size {what device size} {
    if {[catch {kosta::topology::model_of $device} model]} {
        error "$what: $device is not a device of the topology ([join [lmap {n m t} [kosta::topology::devices] {set n}] {, }])"
    }
    set keys [size_keys $model]
    if {[catch {dict size $size}]} { error "$what: size '$size' is not a list of [join $keys {, }]" }
    foreach key [dict keys $size] {
        if {$key ni $keys} { error "$what: unknown size key '$key' ($model takes [join $keys {, }])" }
    }
    foreach key $keys {
        if {![dict exists $size $key]} { error "$what: no $key ($model takes [join $keys {, }])" }
    }
    foreach key $keys {
        set value [dict get $size $key]
        set allowed "allowed: [size_allowed $model $key]"
        if {$key eq "nf"} {
            # Decimal digits only: Tcl reads 010 as octal 8, SPICE as 10.
            if {![regexp {^[1-9][0-9]*$} $value]} {
                error "$what: nf = '$value' is not a whole number of at least 1"
            }
        } elseif {![is_decimal $value] || $value <= 0} {
            error "$what: $key = '$value' is not a positive number ($allowed)"
        }
    }
    switch -- $model {
        sg13_hv_nmos - sg13_hv_pmos {
            lassign [kosta::tables::valid_lengths $model] low high
            set l [dict get $size l]
            if {$l < $low - 1e-9 || $l > $high + 1e-9} {
                error "$what: l = $l um is outside the allowed range (allowed: [size_allowed $model l])"
            }
            lassign [kosta::tables::valid_widths] wlow
            set nf [dict get $size nf]
            set finger [expr {[dict get $size w] / double($nf)}]
            if {$finger < $wlow - 1e-9} {
                error "$what: w = [dict get $size w] um over nf = $nf is a finger of [format %.4g $finger] um (allowed: [size_allowed $model w])"
            }
        }
        rppd - cap_cmim {
            foreach key {w l} {
                set value [dict get $size $key]
                if {[catch {kosta::passives::check_size $model $key $value}]} {
                    error "$what: $key = $value um is outside the allowed range (allowed: [size_allowed $model $key])"
                }
            }
        }
    }
    return $size
}

# Every device of the topology has a valid size in sizes (a sizes/ file's
# dict); source names the file.
proc kosta::params::check_sizes {source sizes} {
    if {[catch {dict size $sizes}]} { error "$source: the sizes are not a list of devices and sizes" }
    foreach {device model terminals} [kosta::topology::devices] {
        if {![dict exists $sizes $device]} { error "$source: no size for device $device" }
    }
    dict for {device size} $sizes {
        check_size "$source: device $device" $device $size
    }
    return $sizes
}
