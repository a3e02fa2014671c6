# Sizing stage: the two-stage sizing flow of the Two-stage Miller op-amp
# design report (section 4, "Selection of Initial Design Parameters", and
# section 5, "Modifications to Meet Specs"), on the gm/ID tables measured from
# this kit (tables/, lib/tables.tcl) and the measured rppd and cap_cmim
# constants (tables/passives.txt, lib/passives.tcl). None of the report's own
# figures (its 270 nm length, current densities and gm/W) enters the flow.
#
# `kosta size VARIANT` prints every step with its inputs and outputs, runs the
# refinement (simulate, compare, adjust, by a count of rounds) and writes
# sizes/VARIANT.tcl (the sizes the netlist and layout stages read) and
# sizes/VARIANT.txt (the printed steps). A specification the flow cannot reach
# is an error naming the row and the figure reached, and nothing is written.

source [file join [kosta::root] spec sizing.tcl]

namespace eval kosta::size {
    variable log {}
    # role -> device model of the table it is read from
    variable role_model {
        pair sg13_hv_pmos mirror sg13_hv_nmos second sg13_hv_nmos source sg13_hv_pmos
    }
    # The refinement's rules: of the missed rows, the first in this order is adjusted.
    variable rule_order {supply_current phase_margin dc_gain cmrr_dc ugf settle_drift settling_0p1}
}

# ---------------------------------------------------------------- data

proc kosta::size::choice {name} {
    variable choices
    foreach {key value unit why} $choices {
        if {$key eq $name} { return $value }
    }
    error "spec/sizing.tcl has no choice $name"
}

proc kosta::size::say {text} {
    variable log
    append log $text \n
    puts $text
}

# The limit of a binding row of the variant's specification, in SI units.
proc kosta::size::row_limit {rows name} {
    set row [kosta::spec::row_of $rows $name]
    if {$row eq ""} { error "the specification has no row $name" }
    return [expr {[dict get $row limit] * [kosta::spec::scale_of [dict get $row unit]]}]
}

# The refinement aim of a row: the row with its limit tightened (spec/sizing.tcl, aims).
proc kosta::size::aim_row {row} {
    variable aims
    set name [dict get $row row]
    if {![dict exists $aims $name]} { error "spec/sizing.tcl has no refinement aim for row $name" }
    lassign [dict get $aims $name] how amount
    set limit [dict get $row limit]
    switch -- $how {
        scale { set limit [expr {$limit * $amount}] }
        add   { set limit [expr {$limit + $amount}] }
        default { error "aim of row $name: '$how' is neither scale nor add" }
    }
    # Rounded to 12 significant digits, as kosta::spec::in_row_unit rounds
    # the figures (750 x 0.97 is 727.4999999999999 in binary).
    dict set row limit [expr {double([format %.12g $limit])}]
    return $row
}

# Everything the flow starts from: the variant's parameters, the bench
# conditions and the binding rows.
# mode: "own" when the variant has a specification table of its own (its
# aims must all be met, or the flow fails and writes nothing), "reference"
# when it is sized against the reference table (spec/parameters.tcl): the
# flow then does what it can within the current budget and writes the sizes
# with the aims it did not reach printed.
proc kosta::size::inputs {variant_name} {
    set params [kosta::load_params $variant_name]
    lassign [kosta::spec::judging_table $variant_name] table_path mode
    set rows [kosta::spec::read_table $table_path]
    set cnet [bench_condition cnet]
    set vcm $kosta::conditions::common_mode
    set load_r [dict get $params load_r]
    return [dict create \
        variant $variant_name rows $rows mode $mode table_path $table_path params $params \
        load_c [dict get $params load_c] load_r $load_r \
        i_load [load_current $load_r $vcm [bench_condition load_return]] l_min [dict get $params l_min] pins [dict get $params pins] \
        budget [dict get $params current_budget] cc [dict get $params cc] \
        vsup $kosta::conditions::supply vcm $kosta::conditions::common_mode \
        iref $kosta::conditions::ibias cnet $cnet \
        a0_row [row_limit $rows dc_gain] ugf_row [row_limit $rows ugf] \
        pm_row [row_limit $rows phase_margin] supply_row [row_limit $rows supply_current]]
}

proc kosta::size::bench_condition {name} {
    foreach {key value unit meaning} $kosta::conditions::bench {
        if {$key eq $name} { return $value }
    }
    error "spec/conditions.tcl has no bench condition $name"
}

# A column of the gm/ID table of a role's device at the table temperature.
proc kosta::size::table {role column l vds gm_id} {
    variable role_model
    return [kosta::tables::value [dict get $role_model $role] $column [choice table_temp] $l $vds $gm_id]
}

# The DC current from out into the load resistor (to the level load_return,
# as every loaded bench places it) at the rest level of out, the common mode:
# the loop of every loaded bench holds out there. Positive: M8 sources it on
# top of M5's current; negative (a return above the rest level): it flows
# into out, and M5 sinks it beside M8's current.
proc kosta::size::load_current {load_r vcm vret} {
    if {$load_r eq "none"} { return 0.0 }
    return [expr {($vcm - $vret) / double($load_r)}]
}

# The lengths of a role's table at or above the variant's L parameter (l_min).
proc kosta::size::allowed_lengths {role l_min} {
    set allowed {}
    foreach l [kosta::tables::lengths [model_of $role]] {
        if {$l >= $l_min - 1e-9} { lappend allowed $l }
    }
    if {![llength $allowed]} { error "no length of the [model_of $role] table is at or above l_min $l_min um" }
    return $allowed
}

# The next longer allowed length of a role after l, or "" at the longest.
proc kosta::size::next_length {role l l_min} {
    set lengths [allowed_lengths $role $l_min]
    return [lindex $lengths [lsearch -exact -real $lengths $l]+1]
}

# ---------------------------------------------------------------- formulas
# Each is one line of the report's section 4 (or of this flow where the
# report has none), tested against a computation written out in tests/size.test.

# Equation (1): A0 = (gm*ro/2)^2, so each device needs gm*ro = 2*sqrt(A0).
proc kosta::size::intrinsic_gain_needed {a0} {
    return [expr {2.0 * sqrt($a0)}]
}

# Gain of one stage: input device (gm/ID, gm*ro) into a load device carrying
# the same current: gm_in/(gds_in + gds_load). With equal devices it is the
# report's gm*ro/2.
proc kosta::size::stage_gain {gm_ro_in gm_id_in gm_ro_load gm_id_load} {
    return [expr {1.0 / (1.0 / $gm_ro_in + ($gm_id_load / double($gm_id_in)) / $gm_ro_load)}]
}

# Gain of the second stage with a load resistor: gm5/(gds5 + gds8 + 1/RL),
# M8 carrying id8 = id5 + the load's DC current. In table terms:
# 1/(1/gm_ro5 + (gm/ID8 / gm/ID5)(id8/id5)/gm_ro8 + 1/(gm5 RL)).
proc kosta::size::loaded_stage_gain {gm_ro_in gm_id_in gm_ro_load gm_id_load id_in id_load gm_in load_r} {
    return [expr {1.0 / (1.0 / $gm_ro_in + ($gm_id_load / double($gm_id_in)) * ($id_load / double($id_in)) / $gm_ro_load \
        + 1.0 / ($gm_in * $load_r))}]
}

# Early voltage of a device from its table row: gm*ro / (gm/ID).
proc kosta::size::early_voltage {gm_ro gm_id} {
    return [expr {$gm_ro / double($gm_id)}]
}

# Equation (13): wu = gm1/Cc.
proc kosta::size::gm_for_crossover {wu cc} {
    return [expr {$wu * $cc}]
}

# Equation (9): wp2 = gm5/CL.
proc kosta::size::gm_for_pole {wp2 cl} {
    return [expr {$wp2 * $cl}]
}

# Equations (10), (14): W = gm/(gm/W); gm_w in uS/um gives um.
proc kosta::size::width_for_gm {gm gm_w_us_um} {
    return [expr {$gm / ($gm_w_us_um * 1e-6)}]
}

# Equations (12), (17), (18): W = ID/(ID/W); id_w in uA/um gives um.
proc kosta::size::width_for_current {id id_w_ua_um} {
    return [expr {$id / ($id_w_ua_um * 1e-6)}]
}

# Equation (11) in gm/ID form: ID = gm/(gm/ID).
proc kosta::size::current_for_gm {gm gm_id} {
    return [expr {$gm / double($gm_id)}]
}

# Equation (19): Rz = 1/gm1.
proc kosta::size::rz_for_gm {gm1} {
    return [expr {1.0 / $gm1}]
}

# The feedback factor and the capacitance the gain of -1 adds at out: input
# and feedback capacitor cnet each, the input side held by the source.
proc kosta::size::network_beta {cnet} {
    return [expr {$cnet / ($cnet + $cnet)}]
}
proc kosta::size::network_load {cnet} {
    return [expr {$cnet * $cnet / ($cnet + $cnet)}]
}

# Gate fingers: nf = ceil(W / finger_max) (even where asked), each finger
# rounded up to the width grid; returns {w nf} with w the total.
proc kosta::size::fingers {w finger_max grid even} {
    set nf [expr {max(1, int(ceil(double($w) / $finger_max - 1e-9)))}]
    if {$even && $nf % 2} { incr nf }
    set steps [expr {int(ceil(double($w) / $nf / $grid - 1e-9))}]
    set finger [expr {$steps * $grid}]
    return [list [expr {double([format %.4f [expr {$finger * $nf}]])}] $nf]
}

# ---------------------------------------------------------------- steps
# Each step takes the design dict, prints its inputs and outputs, and returns
# the dict with its outputs added.

# Lengths: the report's rule (gm*ro = 2*sqrt(A0) for every device) for the
# pair, the mirror and the current sources; the sources also as long as the
# mirror accuracy asks. The second stage M5 gets its length later (step 4),
# from its gate capacitance, and the pair is lengthened then if the product
# of the two stage gains falls short (step 5).
proc kosta::size::step_lengths {design} {
    set a0_aim [expr {[dict get $design a0_row] * [choice gain_margin]}]
    dict set design a0_aim $a0_aim
    set need [intrinsic_gain_needed $a0_aim]
    say "step 1, lengths: A0 aimed at = DC gain row [dict get $design a0_row] x gain margin [choice gain_margin] = [fmt $a0_aim]"
    say "  equation (1), A0 = (gm*ro/2)^2: each device needs gm*ro >= 2*sqrt(A0) = [fmt $need]"
    set temp [choice table_temp]
    set l_min [dict get $design l_min]
    foreach {role vds} [list pair [choice vds_pair] mirror [choice vds_mirror]] {
        set l [length_for_gain $role $temp $vds [choice gm_id_$role] $need $l_min]
        dict set design l_$role $l
        say "  $role ([model_of $role], VDS $vds V, gm/ID [choice gm_id_$role]): shortest L with gm*ro >= [fmt $need]: L = $l um (gm*ro [fmt [table $role gm_ro $l $vds [choice gm_id_$role]]])"
    }
    # Sources: gain rule at M8's VDS, and the mirror accuracy at M6's VDS.
    set vds8 [expr {[dict get $design vsup] - [dict get $design vcm]}]
    set l_gain [length_for_gain source $temp $vds8 [choice gm_id_source] $need $l_min]
    set va_need [expr {($vds8 - [choice vds_diode]) / [choice mirror_accuracy]}]
    set l_match [length_for_early_voltage source [choice vds_diode] [choice gm_id_source] $va_need $l_min]
    set l_source [expr {max($l_gain, $l_match)}]
    dict set design l_source $l_source
    say "  source (M6/M7/M8): gain rule at VDS [fmt $vds8] V gives L = $l_gain um; mirror accuracy [choice mirror_accuracy] over VDS8 - VDS6 = [fmt [expr {$vds8 - [choice vds_diode]}]] V needs an Early voltage of [fmt $va_need] V: L = $l_match um; L = $l_source um"
    return $design
}

# Step 4: M5's length. Equation (9), wp2 = gm5/CL, holds while the
# capacitance at the first stage's output (M5's gate) stays small against Cc
# and CL; the flow takes the longest length of the tables whose M5, sized for
# gm5, has a gate capacitance of at most c1_fraction x Cc.
proc kosta::size::step_second_length {design} {
    set gm5 [dict get $design gm5]
    set vcm [dict get $design vcm]
    set gm_id [choice gm_id_second]
    set c1_max [expr {[choice c1_fraction] * [dict get $design cc]}]
    set chosen ""
    foreach l [allowed_lengths second [dict get $design l_min]] {
        set c1 [gate_capacitance_second $gm5 $l $vcm $gm_id]
        if {$c1 > $c1_max} break
        set chosen $l
        set chosen_c1 $c1
    }
    if {$chosen eq ""} {
        set why "phase_margin row: M5 sized for gm5 [fmt [expr {$gm5 * 1e3}]] mS has a gate capacitance of [fmt [expr {$c1 * 1e15}]] fF at the shortest allowed length, over [choice c1_fraction] x Cc = [fmt [expr {$c1_max * 1e15}]] fF"
        if {[dict get $design mode] eq "own"} { error $why }
        set chosen [lindex [allowed_lengths second [dict get $design l_min]] 0]
        set chosen_c1 $c1
        say "  $why; reference variant: M5 takes the shortest allowed length"
    }
    dict set design l_second $chosen
    say "step 4, second-stage length: M5's gate capacitance at most [choice c1_fraction] x Cc = [fmt [expr {$c1_max * 1e15}]] fF: longest L = $chosen um ([fmt [expr {$chosen_c1 * 1e15}]] fF)"
    size_second_stage_from_gm5 design $gm5
    print_second_stage $design
    check_budget $design
    return $design
}

# Gate capacitance (F) of M5 sized for gm5 at length l: W5 = gm5/(gm/W), times Cgg/W.
proc kosta::size::gate_capacitance_second {gm5 l vcm gm_id} {
    set w [width_for_gm $gm5 [table second gm_w_us_um $l $vcm $gm_id]]
    return [expr {$w * [table second cgg_w_ff_um $l $vcm $gm_id] * 1e-15}]
}

# Step 5: the DC gain. A1 = gm2/(gds2+gds4), A2 = gm5/(gds5+gds8) from the
# tables; while A1*A2 is under the aim the pair (a small-current device, the
# first stage carries the gain) is lengthened one step of the tables.
proc kosta::size::step_gain {design} {
    set a2 [second_stage_gain $design]
    set a0_aim [dict get $design a0_aim]
    if {[dict get $design load_r] eq "none"} {
        say "step 5, DC gain: second stage gm5/(gds5+gds8) = [fmt $a2]; the first stage must give [fmt [expr {$a0_aim / $a2}]]"
    } else {
        say "step 5, DC gain: second stage gm5/(gds5+gds8+1/RL) = [fmt $a2] (RL [fmt [dict get $design load_r]] ohm); the first stage must give [fmt [expr {$a0_aim / $a2}]]"
    }
    while 1 {
        set a1 [first_stage_gain $design]
        if {$a1 * $a2 >= $a0_aim} break
        if {[dict get $design mode] eq "reference"} {
            # A reference variant lengthens the pair or the mirror while a
            # step buys enough gain for its gate capacitance.
            lassign [longer_first_stage $design] longer text
            if {$longer eq ""} {
                say "  first stage gm2/(gds2+gds4) = [fmt $a1]: A0 [fmt [expr {$a1 * $a2}]] short of the aim [fmt $a0_aim]; $text: reference variant, the lengths stay"
                break
            }
            say "  first stage gm2/(gds2+gds4) = [fmt $a1]: A0 [fmt [expr {$a1 * $a2}]] short; $text"
            set design $longer
            continue
        }
        set next [next_length pair [dict get $design l_pair] [dict get $design l_min]]
        if {$next eq ""} {
            error "dc_gain row: the aim [fmt $a0_aim] is not reached: at the longest length of the tables the pair gives a first-stage gain of [fmt $a1], A0 [fmt [expr {$a1 * $a2}]]"
        }
        say "  first stage gm2/(gds2+gds4) = [fmt $a1] with the pair at L [dict get $design l_pair] um: A0 [fmt [expr {$a1 * $a2}]] short; the pair one step longer, L $next um"
        dict set design l_pair $next
    }
    size_first_stage_from_gm1 design [dict get $design gm1]
    dict set design a0 [expr {$a1 * $a2}]
    say "  first stage gm2/(gds2+gds4) = [fmt $a1] (pair L [dict get $design l_pair] um); A0 predicted = [fmt $a1] x [fmt $a2] = [fmt [dict get $design a0]]"
    if {[dict get $design mode] eq "reference"} {
        say "  the pair at L [dict get $design l_pair] um, the mirror at L [dict get $design l_mirror] um: W1 = W2 = [fmt [dict get $design w1]] um, W7 = [fmt [dict get $design w7]] um, W3 = W4 = [fmt [dict get $design w3]] um"
    } else {
        say "  the pair at L [dict get $design l_pair] um: W1 = W2 = [fmt [dict get $design w1]] um, W7 = [fmt [dict get $design w7]] um, W3 = W4 = [fmt [dict get $design w3]] um"
    }
    return $design
}

# A reference variant's step for DC gain: the pair or the mirror one length
# step longer, whichever raises the first-stage gain more, when that step
# raises it by at least gain_step_min (each step adds gate capacitance: at
# the inputs for the pair, at the mirror node for the mirror). Returns
# {design text}, or {"" why} when no step is worth it.
proc kosta::size::longer_first_stage {design} {
    set a1 [first_stage_gain $design]
    set best ""
    set held {}
    foreach {role key name} {pair l_pair "the pair M1/M2" mirror l_mirror "the mirror M3/M4"} {
        set next [next_length $role [dict get $design $key] [dict get $design l_min]]
        if {$next eq ""} { lappend held "$name is at the longest length of the tables"; continue }
        set longer [dict replace $design $key $next]
        size_first_stage_from_gm1 longer [dict get $design gm1]
        set why [length_guard $role $longer]
        if {$why ne ""} { lappend held "$name at L $next um: $why"; continue }
        set a1_next [first_stage_gain $longer]
        if {$best eq "" || $a1_next > [lindex $best 0]} { set best [list $a1_next $longer $next $name] }
    }
    if {$best eq ""} { return [list "" "no longer pair or mirror is allowed ([join $held {; }]; first-stage gain [fmt $a1])"] }
    lassign $best a1_next longer next name
    if {$a1_next < $a1 * [choice gain_step_min]} {
        return [list "" "one length step of the pair or the mirror would raise the first-stage gain at most from [fmt $a1] to [fmt $a1_next] ($name at L $next um), under [choice gain_step_min] x"]
    }
    return [list $longer "$name one length step longer, L $next um (first-stage gain [fmt $a1] -> [fmt $a1_next])"]
}

# Why a reference variant may not take a longer pair or mirror, or "":
#   pair: its gate capacitance divides the feedback factor of the gain of -1
#         (beta = Cnet/(2 Cnet + Cgg)): at most pair_cgg_fraction x Cnet;
#   mirror: its pole gm3/(Cgg3 + Cgg4) and the zero at twice it form a
#         doublet whose slow tail the settling bench sees: the pole at least
#         mirror_pole_factor x the crossover gm1/Cc.
proc kosta::size::length_guard {role design} {
    switch -- $role {
        pair {
            set cgg [expr {[dict get $design w1] * [table pair cgg_w_ff_um [dict get $design l_pair] [choice vds_pair] [choice gm_id_pair]] * 1e-15}]
            set most [expr {[choice pair_cgg_fraction] * [dict get $design cnet]}]
            if {$cgg > $most} { return "gate capacitance [fmt [expr {$cgg * 1e15}]] fF over [choice pair_cgg_fraction] x Cnet = [fmt [expr {$most * 1e15}]] fF" }
        }
        mirror {
            set cgg [expr {[dict get $design w3] * [table mirror cgg_w_ff_um [dict get $design l_mirror] [choice vds_mirror] [choice gm_id_mirror]] * 1e-15}]
            set gm3 [expr {[dict get $design id1] * [choice gm_id_mirror]}]
            set pole [expr {$gm3 / (2.0 * $cgg)}]
            set least [expr {[choice mirror_pole_factor] * [dict get $design gm1] / [dict get $design cc]}]
            if {$pole < $least} { return "mirror pole [fmt [expr {$pole / 2 / acos(-1) / 1e6}]] MHz under [choice mirror_pole_factor] x the crossover gm1/Cc ([fmt [expr {$least / 2 / acos(-1) / 1e6}]] MHz)" }
        }
    }
    return ""
}

# A2 from the tables: gm5/(gds5+gds8), and with a load resistor
# gm5/(gds5+gds8+1/RL) with M8 carrying the resistor's current too.
proc kosta::size::second_stage_gain {design} {
    set vds8 [expr {[dict get $design vsup] - [dict get $design vcm]}]
    set gm_ro5 [table second gm_ro [dict get $design l_second] [dict get $design vcm] [choice gm_id_second]]
    set gm_ro8 [table source gm_ro [dict get $design l_source] $vds8 [choice gm_id_source]]
    if {[dict get $design load_r] eq "none"} {
        return [stage_gain $gm_ro5 [choice gm_id_second] $gm_ro8 [choice gm_id_source]]
    }
    return [loaded_stage_gain $gm_ro5 [choice gm_id_second] $gm_ro8 [choice gm_id_source] \
        [dict get $design id5] [dict get $design id8] [dict get $design gm5] [dict get $design load_r]]
}

proc kosta::size::first_stage_gain {design} {
    return [stage_gain [table pair gm_ro [dict get $design l_pair] [choice vds_pair] [choice gm_id_pair]] [choice gm_id_pair] \
                       [table mirror gm_ro [dict get $design l_mirror] [choice vds_mirror] [choice gm_id_mirror]] [choice gm_id_mirror]]
}

# The shortest table length of a role, at or above l_min, whose gm*ro
# reaches need; when none does, an error naming the DC gain row and the
# gm*ro reached.
proc kosta::size::length_for_gain {role temp vds gm_id need l_min} {
    if {[catch {kosta::tables::row_for_gm_ro [model_of $role] $temp $vds $gm_id $need} row]} {
        error "dc_gain row: the A0 aimed at needs gm*ro [fmt $need] of every device; $row"
    }
    set l [dict get $row l_um]
    if {$l < $l_min - 1e-9} {
        set l [lindex [allowed_lengths $role $l_min] 0]
        say "  $role: the gain rule gives L [dict get $row l_um] um, under l_min $l_min um: L $l um"
    }
    return $l
}

# The shortest table length of a role, at or above l_min, whose Early
# voltage reaches va_need.
proc kosta::size::length_for_early_voltage {role vds gm_id va_need l_min} {
    set best 0
    foreach l [allowed_lengths $role $l_min] {
        set va [early_voltage [table $role gm_ro $l $vds $gm_id] $gm_id]
        if {$va >= $va_need} { return $l }
        set best $va
    }
    error "mirror accuracy: an Early voltage of [fmt $va_need] V is needed; the longest length of the tables gives [fmt $best] V"
}

proc kosta::size::model_of {role} {
    variable role_model
    return [dict get $role_model $role]
}

# First stage: wu = gm1/Cc for the crossover aimed at; the pair, the tail and
# the mirror from gm1 and the current densities.
proc kosta::size::step_first_stage {design} {
    set fu [expr {[dict get $design ugf_row] * [choice ugf_aim_factor]}]
    set wu [expr {2 * acos(-1) * $fu}]
    set cc [dict get $design cc]
    set gm1 [gm_for_crossover $wu $cc]
    dict set design wu $wu
    size_first_stage_from_gm1 design $gm1
    say "step 2, first stage: crossover aimed at = unity-gain frequency row x [choice ugf_aim_factor] = [fmt [expr {$fu / 1e6}]] MHz"
    say "  equation (13), wu = gm1/Cc with Cc = [fmt [expr {$cc * 1e15}]] fF: gm1 = [fmt [expr {$gm1 * 1e6}]] uS"
    print_first_stage $design
    return $design
}

# gm1 -> ID1, W1 = W2, I7, W7, W3 = W4 (used again by the refinement).
proc kosta::size::size_first_stage_from_gm1 {design_var gm1} {
    upvar 1 $design_var design
    set l1 [dict get $design l_pair]
    set l3 [dict get $design l_mirror]
    set l7 [dict get $design l_source]
    set id1 [current_for_gm $gm1 [choice gm_id_pair]]
    dict set design gm1 $gm1
    dict set design id1 $id1
    dict set design i7 [expr {2 * $id1}]
    dict set design w1 [width_for_gm $gm1 [table pair gm_w_us_um $l1 [choice vds_pair] [choice gm_id_pair]]]
    dict set design w3 [width_for_current $id1 [table mirror id_w_ua_um $l3 [choice vds_mirror] [choice gm_id_mirror]]]
    dict set design w7 [width_for_current [expr {2 * $id1}] [table source id_w_ua_um $l7 [choice vds_tail] [choice gm_id_source]]]
}

proc kosta::size::print_first_stage {design} {
    say "  ID1 = gm1/(gm/ID) = [fmt [expr {[dict get $design id1] * 1e6}]] uA; equation (14), W1 = W2 = gm1/(gm/W) = [fmt [dict get $design w1]] um (L [dict get $design l_pair])"
    say "  equation (15) in current form, I7 = 2 ID1 = [fmt [expr {[dict get $design i7] * 1e6}]] uA: W7 = I7/(ID/W) = [fmt [dict get $design w7]] um (L [dict get $design l_source], VDS [choice vds_tail] V)"
    say "  equation (17), W3 = W4 = ID1/(ID/W) = [fmt [dict get $design w3]] um (L [dict get $design l_mirror])"
}

# Step 3, the pole pair: the model A0/((s+wp1)(s+wp2)) with the A0 aimed at
# and the crossover aimed at; wp2 chosen for the phase margin aimed at in the
# loop of the gain of -1; then wp2 = gm5/CL (CL: the load and the network)
# gives gm5.
proc kosta::size::step_pole_pair {design} {
    set beta [network_beta [dict get $design cnet]]
    set cl [expr {[dict get $design load_c] + [network_load [dict get $design cnet]]}]
    lassign [kosta::model::pole_pair [dict get $design a0_aim] [dict get $design wu] $beta [choice pm_aim]] wp1 wp2
    say "step 3, pole pair: A0 [fmt [dict get $design a0_aim]], gain-bandwidth [fmt [expr {[dict get $design wu] / 2 / acos(-1) / 1e6}]] MHz, loop of the gain of -1 (beta [fmt $beta]), phase margin aimed at [choice pm_aim] degrees"
    say "  wp1 = 2 pi [fmt [expr {$wp1 / 2 / acos(-1) / 1e3}]] kHz, wp2 = 2 pi [fmt [expr {$wp2 / 2 / acos(-1) / 1e6}]] MHz"
    set gm5 [gm_for_pole $wp2 $cl]
    dict set design wp1 $wp1
    dict set design wp2 $wp2
    dict set design cl_loop $cl
    dict set design gm5 $gm5
    say "  equation (9), wp2 = gm5/CL with CL = load [fmt [expr {[dict get $design load_c] * 1e12}]] pF + network [fmt [expr {[network_load [dict get $design cnet]] * 1e12}]] pF: gm5 = [fmt [expr {$gm5 * 1e3}]] mS"
    return $design
}

proc kosta::size::size_second_stage_from_gm5 {design_var gm5} {
    upvar 1 $design_var design
    set l5 [dict get $design l_second]
    set l8 [dict get $design l_source]
    set vds8 [expr {[dict get $design vsup] - [dict get $design vcm]}]
    set id5 [current_for_gm $gm5 [choice gm_id_second]]
    # M8 also carries the load resistor's current at the rest level of out
    # (less M8 where the resistor feeds out: M5 sinks that beside M8's).
    set id8 [expr {$id5 + [dict get $design i_load]}]
    if {$id8 <= 0} {
        error "second stage: the load resistor's current into out at the rest level, [fmt [expr {-[dict get $design i_load] * 1e6}]] uA, is at least M5's [fmt [expr {$id5 * 1e6}]] uA: M8 would carry no current"
    }
    dict set design gm5 $gm5
    dict set design id5 $id5
    dict set design id8 $id8
    dict set design w5 [width_for_gm $gm5 [table second gm_w_us_um $l5 [dict get $design vcm] [choice gm_id_second]]]
    dict set design w8 [width_for_current $id8 [table source id_w_ua_um $l8 $vds8 [choice gm_id_source]]]
    dict set design w6 [width_for_current [dict get $design iref] [table source id_w_ua_um $l8 [choice vds_diode] [choice gm_id_source]]]
    dict set design supply [supply_of $design]
}

# The supply current the sizes ask for: the reference, the tail and M8
# (which carries M5's current and the load resistor's).
proc kosta::size::supply_of {design} {
    return [expr {[dict get $design iref] + [dict get $design i7] + [dict get $design id8]}]
}

proc kosta::size::print_second_stage {design} {
    say "  ID5 = gm5/(gm/ID) = [fmt [expr {[dict get $design id5] * 1e6}]] uA; equation (10), W5 = gm5/(gm/W) = [fmt [dict get $design w5]] um (L [dict get $design l_second])"
    if {[dict get $design i_load] != 0} {
        say "  equation (12) with the load resistor: ID8 = ID5 + (vcm - vret)/RL = [fmt [expr {[dict get $design id5] * 1e6}]] + ([fmt [expr {[dict get $design i_load] * 1e6}]]) uA: W8 = ID8/(ID/W) = [fmt [dict get $design w8]] um (L [dict get $design l_source])"
    } else {
        say "  equation (12), ID8 = ID5: W8 = ID8/(ID/W) = [fmt [dict get $design w8]] um (L [dict get $design l_source])"
    }
    say "  equation (18), the [fmt [expr {[dict get $design iref] * 1e6}]] uA reference: W6 = Iref/(ID/W) = [fmt [dict get $design w6]] um"
    if {[dict get $design i_load] != 0} {
        say "  supply current = Iref + I7 + I8 = [fmt [expr {[dict get $design supply] * 1e6}]] uA"
    } else {
        say "  supply current = Iref + I7 + I5 = [fmt [expr {[dict get $design supply] * 1e6}]] uA"
    }
}

# The variant's current budget must lie within the supply-current row and
# hold the reference branch; checked before any step.
proc kosta::size::check_inputs {design} {
    set budget [dict get $design budget]
    set iref [dict get $design iref]
    # A reference variant's budget is its own: the reference row gates nothing.
    if {[dict get $design mode] eq "own" && $budget > [dict get $design supply_row]} {
        error "supply_current row: the variant's current budget [fmt [expr {$budget * 1e6}]] uA exceeds the row's [fmt [expr {[dict get $design supply_row] * 1e6}]] uA"
    }
    if {$budget <= $iref} {
        error "supply_current row: the variant's current budget [fmt [expr {$budget * 1e6}]] uA does not hold the [fmt [expr {$iref * 1e6}]] uA reference branch"
    }
    set i_load [dict get $design i_load]
    if {$budget <= $iref + $i_load} {
        error "supply_current row: the variant's current budget [fmt [expr {$budget * 1e6}]] uA does not hold the [fmt [expr {$iref * 1e6}]] uA reference branch and the load resistor's [fmt [expr {$i_load * 1e6}]] uA at the [fmt [dict get $design vcm]] V rest level"
    }
}

# The supply current the first stage and the pole pair ask for at a
# crossover wu (rad/s): the reference, the load resistor's current, the tail
# 2 ID1 (gm1 = wu Cc) and ID5 (gm5 = wp2 CL, wp2 from the pole pair).
proc kosta::size::supply_at {design wu} {
    set beta [network_beta [dict get $design cnet]]
    set id1 [current_for_gm [gm_for_crossover $wu [dict get $design cc]] [choice gm_id_pair]]
    lassign [kosta::model::pole_pair [dict get $design a0_aim] $wu $beta [choice pm_aim]] wp1 wp2
    set id5 [current_for_gm [gm_for_pole $wp2 [dict get $design cl_loop]] [choice gm_id_second]]
    return [expr {[dict get $design iref] + [dict get $design i_load] + 2 * $id1 + $id5}]
}

# Step 3b, a reference variant's budget: where the crossover aimed at asks
# for more current than the budget holds, the crossover is scaled down
# (both stages' currents scale with it) until the sizes fit, by a count of
# rounds. A variant with a table of its own is not scaled: its crossover is
# set by its unity-gain frequency row, and check_budget fails it instead.
proc kosta::size::step_budget {design} {
    if {[dict get $design mode] eq "own"} { return $design }
    set budget [dict get $design budget]
    set fixed [expr {[dict get $design iref] + [dict get $design i_load]}]
    set wu [dict get $design wu]
    set supply [supply_at $design $wu]
    if {$supply <= $budget} { return $design }
    set asked $supply
    for {set round 1} {$round <= [choice budget_rounds] && $supply > $budget} {incr round} {
        set wu [expr {$wu * ($budget - $fixed) / ($supply - $fixed) * [choice budget_fill]}]
        set supply [supply_at $design $wu]
    }
    if {$supply > $budget} {
        error "supply_current: after [choice budget_rounds] rounds the sizes still ask [fmt [expr {$supply * 1e6}]] uA, over the budget [fmt [expr {$budget * 1e6}]] uA"
    }
    say "step 3b, current budget: the crossover aimed at asks [fmt [expr {$asked * 1e6}]] uA, over the variant's budget [fmt [expr {$budget * 1e6}]] uA; reference variant: crossover scaled to [fmt [expr {$wu / 2 / acos(-1) / 1e6}]] MHz ([fmt [expr {$supply * 1e6}]] uA)"
    dict set design wu $wu
    size_first_stage_from_gm1 design [gm_for_crossover $wu [dict get $design cc]]
    print_first_stage $design
    return [step_pole_pair $design]
}

# The sized currents must lie within the variant's current budget.
proc kosta::size::check_budget {design} {
    set budget [dict get $design budget]
    if {[dict get $design supply] > $budget} {
        error "supply_current row: the sizing needs [fmt [expr {[dict get $design supply] * 1e6}]] uA, over the variant's current budget [fmt [expr {$budget * 1e6}]] uA"
    }
}

# Rz = 1/gm1 drawn as rppd, Cc drawn as cap_cmim, from the constants measured
# in this kit (tables/passives.txt).
proc kosta::size::step_passives {design} {
    if {![dict exists $design rz]} { dict set design rz [rz_for_gm [dict get $design gm1]] }
    set w [choice rz_width]
    set l [kosta::passives::rppd_length [dict get $design rz] $w]
    dict set design rz_l $l
    set side [kosta::passives::cmim_side [dict get $design cc]]
    dict set design cc_side $side
    say "step 6, Rz and Cc: Rz = [fmt [dict get $design rz]] ohm (equation (19), 1/gm1, or as refined): rppd w $w um, l $l um ([fmt [kosta::passives::rppd_resistance $w $l]] ohm drawn)"
    say "  Cc = [fmt [expr {[dict get $design cc] * 1e15}]] fF: cap_cmim [format %g $side] x [format %g $side] um ([fmt [expr {[kosta::passives::cmim_capacitance $side $side] * 1e15}]] fF drawn)"
    return $design
}

# The bias-node bypass M9 (README, "The bias-node bypass"): gate capacitance
# bypass_ratio times that of M6+M7+M8, at the bypass length.
proc kosta::size::step_bypass {design} {
    if {![dict exists $design bypass_ratio]} { dict set design bypass_ratio [choice bypass_ratio] }
    set l8 [dict get $design l_source]
    set vds8 [expr {[dict get $design vsup] - [dict get $design vcm]}]
    set gm_id [choice gm_id_source]
    set cgg [expr {([dict get $design w6] * [table source cgg_w_ff_um $l8 [choice vds_diode] $gm_id] \
                  + [dict get $design w7] * [table source cgg_w_ff_um $l8 [choice vds_tail] $gm_id] \
                  + [dict get $design w8] * [table source cgg_w_ff_um $l8 $vds8 $gm_id]) * 1e-15}]
    set c9 [expr {[dict get $design bypass_ratio] * $cgg}]
    # M9 sits at VDS 0 in strong inversion: the table's strongest level at its lowest VDS.
    set l9 [choice bypass_length]
    set vds_low [lindex [kosta::tables::vds_grid [model_of source]] 0]
    set gm_id_low [lindex [kosta::tables::gm_id_grid [model_of source]] 0]
    set cgg_w9 [table source cgg_w_ff_um $l9 $vds_low $gm_id_low]
    dict set design w9 [expr {$c9 / ($cgg_w9 * 1e-15)}]
    dict set design l9 $l9
    say "step 7, bias bypass M9: gate capacitance of M6+M7+M8 [fmt [expr {$cgg * 1e12}]] pF x [fmt [dict get $design bypass_ratio]] = [fmt [expr {$c9 * 1e12}]] pF; at L $l9 um, [fmt $cgg_w9] fF/um: W9 = [fmt [dict get $design w9]] um"
    return $design
}

# A ratio of the bias mirror as a whole count of unit devices: the nearest
# whole number (halves away from zero), at least 1.
proc kosta::size::unit_count {ratio} {
    return [expr {max(1, int(round(double($ratio))))}]
}

# The bias mirror M6/M7/M8 built from one unit device, M6's finger: M6 as
# kosta::size::fingers draws it from W6 (or as pinned in the variant file),
# unit = its finger (w/nf, and its l). M7 and M8 each get a whole count of
# that finger, n = unit_count(W/W6 x nf6) with W and W6 the flow's widths
# (before the grid): the width ratio the flow sized, counted in M6's
# fingers, so that the mirror's current ratio n/nf6 is the one sized for
# although the drawn unit is M6's finger rounded up to the grid (and also
# when M6 is pinned). A pinned M7 or M8 keeps its size when its fingers are
# the unit (w/nf and l equal to the unit's); else it is an error naming the
# device, its width in units and the nearest sizes it could be pinned at.
# Returns a dict: unit {w l} (the finger), nf6, w6 (the flow's W6), and for
# M6, M7, M8 a dict {size {w l nf} ratio R pinned 0/1}, ratio the unrounded
# W/(W6/nf6) (M6: nf6).
proc kosta::size::bias_mirror {design} {
    set grid [choice width_grid]
    set pins [dict get $design pins]
    set w6 [dict get $design w6]
    if {[dict exists $pins M6]} {
        set m6 [dict get $pins M6]
    } else {
        lassign [fingers $w6 [choice finger_max] $grid 0] wt nf
        set m6 [dict create w $wt l [dict get $design l_source] nf $nf]
    }
    set nf6 [dict get $m6 nf]
    set unit_w [expr {double([format %.4f [expr {[dict get $m6 w] / double($nf6)}]])}]
    set unit_l [dict get $m6 l]
    set result [dict create unit [dict create w $unit_w l $unit_l] nf6 $nf6 w6 $w6 \
        M6 [dict create size $m6 ratio $nf6 pinned [dict exists $pins M6]]]
    foreach name {M7 M8} key {w7 w8} {
        set ratio [expr {[dict get $design $key] / double($w6) * $nf6}]
        if {[dict exists $pins $name]} {
            set size [dict get $pins $name]
            set finger [expr {[dict get $size w] / double([dict get $size nf])}]
            if {abs($finger - $unit_w) > 1e-6 || abs([dict get $size l] - $unit_l) > 1e-9} {
                error [pinned_off_unit $name $size [dict get $design variant] $unit_w $unit_l]
            }
            dict set result $name [dict create size $size ratio [expr {[dict get $size nf] * 1.0}] pinned 1]
            continue
        }
        set n [unit_count $ratio]
        set size [dict create w [expr {double([format %.4f [expr {$n * $unit_w}]])}] l $unit_l nf $n]
        dict set result $name [dict create size $size ratio $ratio pinned 0]
    }
    return $result
}

# Why a pinned M7 or M8 (size {w l nf}) cannot stay: its fingers are not the
# unit device (unit_w x unit_l); names the nearest sizes of whole units.
proc kosta::size::pinned_off_unit {name size variant_name unit_w unit_l} {
    set finger [expr {[dict get $size w] / double([dict get $size nf])}]
    set in_units [expr {[dict get $size w] / $unit_w}]
    set whole [expr {int(round($in_units))}]
    if {abs($in_units - $whole) < 1e-6} {
        set counts [list [expr {max(1, $whole)}]]
    } else {
        set lower [expr {int(floor($in_units))}]
        set counts [lsort -unique -integer [list [expr {max(1, $lower)}] [expr {$lower + 1}]]]
    }
    set nearest [lmap n $counts {
        format "{w %g l %g nf %d}" [expr {double([format %.4f [expr {$n * $unit_w}]])}] $unit_l $n
    }]
    set index [string index $name 1]
    return "bias mirror: $name pinned in variants/$variant_name.tcl as {$size} is not built from the mirror's unit device (M6's finger, w [format %g $unit_w] um l [format %g $unit_l] um): its fingers are w [format %.4g $finger] um l [format %g [dict get $size l]] um (W$index/unit = [format %.4g $in_units]); pin $name as a whole count of units, e.g. [join $nearest { or }]"
}

# The text of the bias mirror step (one line): the unit device, each
# device's count of units with the unrounded ratio, the ratios to M6.
proc kosta::size::bias_mirror_text {mirror} {
    set unit [dict get $mirror unit]
    set nf6 [dict get $mirror nf6]
    set m6 [dict get $mirror M6]
    set text "bias mirror from one unit device (M6's finger, w [format %g [dict get $unit w]] um l [format %g [dict get $unit l]] um"
    if {[dict get $m6 pinned]} {
        append text "; M6 pinned: $nf6 [expr {$nf6 == 1 ? "unit" : "units"}])"
    } else {
        append text "; M6 = $nf6 [expr {$nf6 == 1 ? "unit" : "units"}], W6 [fmt [dict get $mirror w6]] um before the grid)"
    }
    set counts {}
    set ratios {}
    foreach name {M7 M8} {
        set device [dict get $mirror $name]
        set n [dict get $device size nf]
        if {[dict get $device pinned]} {
            lappend counts "$name = $n units (pinned)"
        } else {
            set index [string index $name 1]
            set per [expr {$nf6 == 1 ? "W$index/W6" : "W$index/W6 x $nf6"}]
            lappend counts "$name = $n units ($per = [format %.2f [dict get $device ratio]])"
        }
        lappend ratios "$name/M6 = [format %g [expr {$n / double($nf6)}]]"
    }
    return "$text: [join $counts {, }]; ratios [join $ratios {, }]"
}

# Step 8, the bias mirror: M7 and M8 as whole counts of M6's finger
# (kosta::size::bias_mirror), printed; the sizes written and simulated are
# these (kosta::size::devices). A pinned M7 or M8 not built from the unit is
# an error here, before any simulation.
proc kosta::size::step_bias_mirror {design} {
    say "step 8, [bias_mirror_text [bias_mirror $design]]"
    return $design
}

# Device sizes with fingers, in the variant's device form: M1 to M5 by
# kosta::size::fingers (the pair and the mirror M3/M4 with an even count,
# drawn in ABBA rows), M6 to M8 from one unit device (bias_mirror).
proc kosta::size::devices {design} {
    set max [choice finger_max]
    set grid [choice width_grid]
    set sizes [dict create]
    foreach {name w l even} [list \
        M1 [dict get $design w1] [dict get $design l_pair] 1 \
        M2 [dict get $design w1] [dict get $design l_pair] 1 \
        M3 [dict get $design w3] [dict get $design l_mirror] 1 \
        M4 [dict get $design w3] [dict get $design l_mirror] 1 \
        M5 [dict get $design w5] [dict get $design l_second] 0] {
        lassign [fingers $w $max $grid $even] wt nf
        dict set sizes $name [dict create w $wt l $l nf $nf]
    }
    # M6, M7, M8: whole counts of one unit device (M6's finger).
    set mirror [bias_mirror $design]
    foreach name {M6 M7 M8} { dict set sizes $name [dict get $mirror $name size] }
    lassign [fingers [dict get $design w9] [choice bypass_finger] $grid 0] wt nf
    dict set sizes M9 [dict create w $wt l [dict get $design l9] nf $nf]
    dict set sizes Rz [dict create w [choice rz_width] l [dict get $design rz_l]]
    dict set sizes Cc [dict create w [dict get $design cc_side] l [dict get $design cc_side]]
    # A pinned device keeps the variant file's size.
    dict for {name size} [dict get $design pins] { dict set sizes $name $size }
    return $sizes
}

# The model's figures for the rows: A0, the open-loop crossover (AC bench:
# the load alone), the phase margin and 0.1 % settling in the gain of -1 (the
# load and the network), the supply current.
# A0 from the tables at the design's lengths and currents; the dominant
# pole from the gain-bandwidth gm1/Cc (equation (13)) and that A0, so that
# an A0 short of the one aimed at (a load resistor) lowers the crossover
# the model predicts no more than it lowers the circuit's.
proc kosta::size::predict {design} {
    set a0 [expr {[first_stage_gain $design] * [second_stage_gain $design]}]
    set wp1 [expr {[dict get $design gm1] / [dict get $design cc] / $a0}]
    set gm5 [dict get $design gm5]
    set wp2_open [expr {$gm5 / [dict get $design load_c]}]
    set wp2_loop [expr {$gm5 / [dict get $design cl_loop]}]
    set beta [network_beta [dict get $design cnet]]
    return [dict create \
        dc_gain $a0 \
        ugf [expr {[kosta::model::crossover $a0 $wp1 $wp2_open] / 2 / acos(-1)}] \
        phase_margin [kosta::model::phase_margin $a0 $wp1 $wp2_loop $beta] \
        settling_0p1 [kosta::model::settling $a0 $wp1 $wp2_loop] \
        supply_current [dict get $design supply]]
}

# The initial sizes: steps 1 to 8 (the report's section 4; step 8, the bias
# mirror in unit devices, is this flow's own).
proc kosta::size::initial {variant_name} {
    set design [inputs $variant_name]
    print_inputs $variant_name $design
    check_inputs $design
    set design [step_lengths $design]
    set design [step_first_stage $design]
    set design [step_pole_pair $design]
    set design [step_budget $design]
    set design [step_second_length $design]
    set design [step_gain $design]
    set design [step_passives $design]
    set design [step_bypass $design]
    set design [step_bias_mirror $design]
    return $design
}

# ---------------------------------------------------------------- refinement
# Section 5 as code: simulate the schematic at the refinement corners, hold
# each binding row's worst figure against its aim, adjust by the rules below,
# and stop when every aim is met or after the count of rounds.

# Runs every bench on the design's netlist at the refinement corners
# (build/VARIANT/size/roundN/ holds the netlist, build/VARIANT/sim/size/roundN/
# the run folders); returns a dict corner -> {figure value ...}.
# A variant with a table of its own fails when a bench fails; for a
# reference variant the figures of the benches that passed are kept (a
# figure left out counts as an aim missed, kosta::size::worst_figures).
proc kosta::size::simulate {variant_name design round} {
    set variant [dict merge [kosta::load_params $variant_name] [dict create devices [devices $design]]]
    set dir [kosta::fresh_dir [kosta::build_dir $variant_name size round$round]]
    set netlist [kosta::write_file [file join $dir $variant_name.spice] [kosta::netlist::subckt_text $variant_name $variant]]
    set outcome [kosta::sim::run_views $variant_name size/round$round $netlist [choice refine_corners]]
    set figures [dict create]
    dict for {corner why} $outcome {
        if {$why ne ""} {
            if {[dict get $design mode] eq "own"} { error "refinement round $round: the benches failed at $corner: $why" }
            say "  round $round: a bench failed at $corner (its figures are left out): [lindex [split $why \n] 0]"
        }
        dict set figures $corner [lindex [kosta::sim::read_figures_file [kosta::sim::figures_path $variant_name size/round$round $corner]] 0]
    }
    return $figures
}

# row -> {worst corner} of the binding rows over the simulated corners.
# missing: "error" (a figure missing at a corner is an error) or "keep" (the
# row's worst is "" with the corner where it is missing: a reference
# variant's aim missed).
proc kosta::size::worst_figures {rows figures {missing error}} {
    set result [dict create]
    foreach row $rows {
        if {[dict get $row kind] ne "binding"} continue
        set values {}
        set corners {}
        set missing_at ""
        dict for {corner values_of} $figures {
            set name [dict get $row figure]
            if {![dict exists $values_of $name]} {
                if {$missing ne "keep"} { error "refinement: figure $name missing at $corner" }
                set missing_at $corner
                break
            }
            lappend values [kosta::spec::in_row_unit $row [dict get $values_of $name]]
            lappend corners $corner
        }
        if {$missing_at ne ""} {
            dict set result [dict get $row row] [list "" $missing_at]
            continue
        }
        set worst [kosta::spec::worst $row $values]
        dict set result [dict get $row row] [list $worst [lindex $corners [lsearch -exact -real $values $worst]]]
    }
    return $result
}

# The greatest move of the final value between one and two settling windows
# (both edges) over the simulated corners, in bands: {drift corner}.
proc kosta::size::worst_drift {figures {missing error}} {
    set values {}
    set corners {}
    dict for {corner values_of} $figures {
        foreach name {settle_drift_rise settle_drift_fall} {
            if {![dict exists $values_of $name]} {
                if {$missing eq "keep"} { return [list "" $corner] }
                error "refinement: figure $name missing at $corner"
            }
            lappend values [dict get $values_of $name]
            lappend corners $corner
        }
    }
    set worst [tcl::mathfunc::max {*}$values]
    return [list $worst [lindex $corners [lsearch -exact -real $values $worst]]]
}

# Adjusts the design for the first missed aim in the order of the rules
# (one change a round, since the rules act on each other: a larger Rz also
# lifts the crossover); returns {design changes}. A missed row without a rule,
# or whose rule cannot act, is an error.
proc kosta::size::adjust {design missed} {
    variable rule_order
    set first ""
    foreach name $rule_order {
        set at [lsearch -exact $missed $name]
        if {$at >= 0 && $at % 3 == 0} { set first [lrange $missed $at [expr {$at + 2}]]; break }
    }
    if {$first eq ""} { set first [lrange $missed 0 2] }
    lassign $first row figure aim
    lassign [apply_rule $design $row $figure $aim] changed change
    if {$changed eq ""} { error $change }
    return [list $changed [list $change]]
}

# One rule applied to one missed aim. Returns {design change}, or {"" why}
# when the rule cannot act (the pair at its longest length, a reference
# variant's budget spent, a figure not measured).
proc kosta::size::apply_rule {design row figure aim} {
    set reference [expr {[dict get $design mode] eq "reference"}]
    switch -- $row {
        dc_gain - cmrr_dc {
            # The first stage carries the gain (M5 stays short for the
            # second pole); a longer pair also lowers its output
            # conductance, through which a common-mode step reaches the
            # output.
            if {$reference} {
                lassign [longer_first_stage $design] longer text
                if {$longer eq ""} { return [list "" "$row row: $text"] }
                return [list $longer "$row [fmt $figure] against the aim [fmt $aim]: $text"]
            }
            set next [next_length pair [dict get $design l_pair] [dict get $design l_min]]
            if {$next eq ""} { return [list "" "$row row: the pair is at the longest length of the tables and the row reached [fmt $figure]"] }
            dict set design l_pair $next
            size_first_stage_from_gm1 design [dict get $design gm1]
            return [list $design "$row [fmt $figure] against the aim [fmt $aim]: the pair M1/M2 one length step longer, L $next um"]
        }
        phase_margin {
            if {$reference} {
                # The zero of Rz and Cc, 1/(Cc (Rz - 1/gm5)), stays at or
                # above the loop crossover (gm1/Cc times the feedback
                # factor): below it, it forms a doublet with the second pole
                # whose slow tail the settling bench sees.
                set rz [expr {[dict get $design rz] * [choice rz_step]}]
                set beta [network_beta [dict get $design cnet]]
                set loop [expr {[dict get $design gm1] / [dict get $design cc] * $beta}]
                set rz_most [expr {1.0 / ([dict get $design cc] * $loop) + 1.0 / [dict get $design gm5]}]
                if {$rz > $rz_most} {
                    return [list "" "phase_margin row: Rz x [choice rz_step] = [fmt $rz] ohm would put the zero of Rz and Cc under the loop crossover [fmt [expr {$loop / 2 / acos(-1) / 1e6}]] MHz (Rz at most [fmt $rz_most] ohm)"]
                }
            }
            dict set design rz [expr {[dict get $design rz] * [choice rz_step]}]
            return [list $design "phase_margin [fmt $figure] under the aim [fmt $aim]: Rz x [choice rz_step] = [fmt [dict get $design rz]] ohm"]
        }
        ugf {
            if {$figure eq ""} { return [list "" "ugf row: not measured at a refinement corner; gm1 has no figure to scale from"] }
            set gm1 [expr {[dict get $design gm1] * $aim / $figure}]
            set note ""
            if {$reference} {
                # The tail may take what the budget leaves.
                set i7_max [expr {[dict get $design budget] - [dict get $design iref] - [dict get $design id8]}]
                set gm1_max [expr {$i7_max / 2.0 * [choice gm_id_pair]}]
                if {$gm1_max <= [dict get $design gm1] * [choice budget_step_min]} {
                    return [trade_for_crossover $design $figure $aim]
                }
                if {$gm1 > $gm1_max} { set gm1 $gm1_max; set note " (capped by the current budget)" }
            }
            set scale [expr {$gm1 / [dict get $design gm1]}]
            size_first_stage_from_gm1 design $gm1
            dict set design supply [supply_of $design]
            return [list $design "ugf [fmt $figure] MHz under the aim [fmt $aim]: gm1 x [fmt $scale] = [fmt [expr {$gm1 * 1e6}]] uS$note"]
        }
        settle_drift {
            dict set design bypass_ratio [expr {[dict get $design bypass_ratio] * [choice bypass_step]}]
            return [list $design "settle_drift [fmt $figure] bands over the aim [fmt $aim]: bypass ratio x [choice bypass_step]"]
        }
        settling_0p1 {
            dict set design bypass_ratio [expr {[dict get $design bypass_ratio] * [choice bypass_step]}]
            return [list $design "settling_0p1 [fmt $figure] ns over the aim [fmt $aim]: bypass ratio x [choice bypass_step]"]
        }
        supply_current {
            set room [expr {$aim * 1e-6 - [dict get $design iref] - [dict get $design i7] - [dict get $design i_load]}]
            if {$room <= 0} { return [list "" "supply_current row: the aim [fmt $aim] uA leaves the second stage no current"] }
            size_second_stage_from_gm5 design [expr {[dict get $design gm5] * $room / [dict get $design id5]}]
            return [list $design "supply_current [fmt $figure] uA over the aim [fmt $aim]: gm5 and ID5 scaled to [fmt [expr {$room * 1e6}]] uA"]
        }
    }
    error "$row row: [fmt $figure] misses the aim [fmt $aim] and the flow has no rule for it"
}

# One round's verdict: each binding row's worst figure over the simulated
# corners against its aim, and the worst settling drift against drift_aim.
# Prints a line a row; returns {worst missed}: worst as worst_figures, missed
# a flat list {row figure aim ...} of the aims missed.
# budget: "" for a variant with a table of its own; a reference variant
# passes its current budget (A), which is then the supply-current aim, and
# a figure missing at a corner counts as an aim missed.
proc kosta::size::judge_round {rows figures model {budget ""}} {
    set missing [expr {$budget eq "" ? "error" : "keep"}]
    set worst [worst_figures $rows $figures $missing]
    set missed {}
    foreach row $rows {
        set name [dict get $row row]
        if {![dict exists $worst $name]} continue
        lassign [dict get $worst $name] figure corner
        set aim [aim_row $row]
        if {$budget ne "" && $name eq "supply_current"} {
            dict set aim limit [kosta::spec::in_row_unit $row $budget]
        }
        set verdict [expr {$figure ne "" && [kosta::spec::meets $aim $figure] ? "aim met" : "aim missed"}]
        set predicted [expr {[dict exists $model [dict get $row figure]] ? [fmt [kosta::spec::in_row_unit $row [dict get $model [dict get $row figure]]]] : "-"}]
        say [format "  %-15s model %-9s simulated worst %-9s (%s)  aim %s %s %s: %s" $name $predicted [fmt $figure] $corner \
            [dict get $aim sense] [fmt [dict get $aim limit]] [dict get $row unit] $verdict]
        if {$verdict eq "aim missed"} { lappend missed $name $figure [dict get $aim limit] }
    }
    # The settling bench trusts its final value only while the output
    # moves by less than trust_band bands between one and two windows;
    # the extracted view moved about twice the schematic's on the
    # bench-chosen design, so the schematic is held to drift_aim.
    lassign [worst_drift $figures $missing] drift drift_corner
    set drift_ok [expr {$drift ne "" && $drift <= [choice drift_aim]}]
    say [format "  %-15s simulated worst %-9s (%s)  aim at most %s bands: %s" settle_drift [fmt $drift] $drift_corner \
        [choice drift_aim] [expr {$drift_ok ? "aim met" : "aim missed"}]]
    if {!$drift_ok} { lappend missed settle_drift $drift [choice drift_aim] }
    return [list $worst $missed]
}

proc kosta::size::refine {variant_name design} {
    if {[dict get $design mode] eq "reference"} { return [refine_reference $variant_name $design] }
    set rows [dict get $design rows]
    for {set round 1} {$round <= [choice iterations]} {incr round} {
        if {$round > 1} {
            # Rz, Cc and M9 again from the adjusted design.
            set design [step_passives $design]
            set design [step_bypass $design]
            set design [step_bias_mirror $design]
        }
        say "refinement round $round: schematic at [join [choice refine_corners] {, }]"
        set figures [simulate $variant_name $design $round]
        lassign [judge_round $rows $figures [predict $design]] worst missed
        dict set design simulated $worst
        if {![dict exists $figures tt]} { error "refinement: the corners of spec/sizing.tcl must include tt" }
        dict set design simulated_tt [dict get $figures tt]
        if {![llength $missed]} {
            say "refinement: every aim met after round $round"
            return $design
        }
        if {$round == [choice iterations]} break
        lassign [adjust $design $missed] design changes
        foreach change $changes { say "  adjust: $change" }
        check_budget $design
    }
    set text {}
    foreach {name figure aim} $missed { lappend text "$name reached [fmt $figure] against the aim [fmt $aim]" }
    error "refinement: [choice iterations] rounds run and aims still missed: [join $text {; }]"
}

# A reference variant whose budget is spent: while the phase margin stands
# above its aim by pm_trade_margin, current moves from the second stage to
# the first (gm1 up by the shortfall, at most trade_step a round; gm5 down
# to what the budget leaves). Returns {design text} or {"" why}.
proc kosta::size::trade_for_crossover {design figure aim} {
    set budget [dict get $design budget]
    lassign [dict get $design simulated phase_margin] pm pm_corner
    set pm_aim [dict get [aim_row [kosta::spec::row_of [dict get $design rows] phase_margin]] limit]
    if {$pm eq "" || $pm < $pm_aim + [choice pm_trade_margin]} {
        return [list "" "ugf row: [fmt $figure] MHz; the current budget [fmt [expr {$budget * 1e6}]] uA is spent and the phase margin ([fmt $pm] degrees) has less than [choice pm_trade_margin] degrees over its aim [fmt $pm_aim] to give the second stage's current to the first"]
    }
    set gm1 [expr {[dict get $design gm1] * min($aim / $figure, [choice trade_step])}]
    set i7 [expr {2.0 * [current_for_gm $gm1 [choice gm_id_pair]]}]
    set id5 [expr {$budget * [choice budget_fill] - [dict get $design iref] - $i7 - [dict get $design i_load]}]
    if {$id5 <= 0} { return [list "" "ugf row: [fmt $figure] MHz; a larger gm1 leaves the second stage no current within the budget"] }
    set gm5 [expr {[dict get $design gm5] * $id5 / [dict get $design id5]}]
    size_first_stage_from_gm1 design $gm1
    size_second_stage_from_gm5 design $gm5
    return [list $design "ugf [fmt $figure] MHz under the aim [fmt $aim], budget spent, phase margin [fmt $pm] degrees over its aim [fmt $pm_aim]: gm1 up to [fmt [expr {$gm1 * 1e6}]] uS, gm5 down to [fmt [expr {$gm5 * 1e3}]] mS (ID5 [fmt [expr {$id5 * 1e6}]] uA)"]
}

# How far a figure is inside (positive) or outside (negative) its aim:
# the row's margin, the drift aim less the drift; a figure not measured is
# as far out as can be.
proc kosta::size::aim_margin {rows name figure aim} {
    if {$figure eq ""} { return -Inf }
    if {$name eq "settle_drift"} { return [expr {$aim - $figure}] }
    return [kosta::spec::margin [dict replace [kosta::spec::row_of $rows $name] limit $aim] $figure]
}

# What the refinement's rules set, as one list: two designs with the same
# signature simulate the same (Rz, Cc and M9 follow from it).
proc kosta::size::change_signature {design} {
    set signature {}
    foreach key {gm1 gm5 l_pair l_mirror rz bypass_ratio} {
        lappend signature [format %.9g [dict get $design $key]]
    }
    return $signature
}

# Whether a reference variant's change made for row name is kept: "" when
# it is, else why it is undone: it did not move the row's figure toward its
# aim (before: the row's margin before the change), or it made an aim that
# comes earlier in the rules' order (a higher priority) missed where it was
# met. missed_before and missed_after: the flat {row figure aim ...} lists.
proc kosta::size::judge_change {rows name before missed_before missed_after} {
    variable rule_order
    set missed_now [lmap {row figure aim} $missed_after {set row}]
    set missed_then [lmap {row figure aim} $missed_before {set row}]
    foreach earlier [lrange $rule_order 0 [lsearch -exact $rule_order $name]-1] {
        if {$earlier ni $missed_now || $earlier in $missed_then} continue
        set at [lsearch -exact $missed_now $earlier]
        lassign [lrange $missed_after [expr {3 * $at}] [expr {3 * $at + 2}]] - figure aim
        # A miss within change_slack of the aim is the runs' scatter, not a cost.
        if {$figure ne "" && abs([aim_margin $rows $earlier $figure $aim]) <= [choice change_slack] * abs($aim)} continue
        return "made $earlier miss its aim ([fmt $figure] against [fmt $aim])"
    }
    set at [lsearch -exact $missed_now $name]
    if {$at < 0} { return "" }
    lassign [lrange $missed_after [expr {3 * $at}] [expr {3 * $at + 2}]] - figure aim
    set after [aim_margin $rows $name $figure $aim]
    if {!($after > $before)} { return "did not move it toward its aim (margin [fmt $before] -> [fmt $after])" }
    return ""
}

# The refinement of a reference variant (no table of its own): the same
# rounds, aims and rules, but the supply-current aim is the variant's own
# budget, and an aim the flow cannot reach is given up instead of failing:
# when its rule cannot act (the pair at its longest, the budget spent), or
# when the change made for it did not move its figure toward the aim (the
# change is then undone, and the round's figures are those of the design
# before it). The flow stops when every aim is met or given up, or after
# the count of rounds, and writes the sizes with the aims it did not reach.
proc kosta::size::refine_reference {variant_name design} {
    variable rule_order
    set rows [dict get $design rows]
    set given_up [dict create]
    set tried {}
    # What each undone change set (change_signature), so that another row
    # whose rule makes the same change (settle_drift and settling_0p1 share
    # the bypass rule) gives up instead of simulating it again.
    set undone {}
    for {set round 1} {$round <= [choice iterations]} {incr round} {
        if {$round > 1} {
            set design [step_passives $design]
            set design [step_bypass $design]
            set design [step_bias_mirror $design]
        }
        say "refinement round $round: schematic at [join [choice refine_corners] {, }] (reference variant: supply aim = the current budget)"
        set figures [simulate $variant_name $design $round]
        if {![dict exists $figures tt]} { error "refinement: the corners of spec/sizing.tcl must include tt" }
        lassign [judge_round $rows $figures [predict $design] [dict get $design budget]] worst missed
        set state [list $design $figures $worst $missed]
        if {[llength $tried]} {
            lassign $tried name before before_state
            set why [judge_change $rows $name $before [lindex $before_state 3] $missed]
            if {$why ne ""} {
                say "  the change made for $name $why: undone, $name given up"
                dict set given_up $name "the change made for it $why"
                lappend undone [change_signature $design]
                set state $before_state
            }
        }
        lassign $state design figures worst missed
        set tried {}
        dict set design simulated $worst
        dict set design simulated_tt [dict get $figures tt]
        set pending {}
        foreach {name figure aim} $missed {
            if {![dict exists $given_up $name]} { lappend pending $name $figure $aim }
        }
        if {![llength $pending]} {
            say "refinement: every aim met or given up after round $round"
            break
        }
        if {$round == [choice iterations]} break
        foreach name $rule_order {
            set at [lsearch -exact $pending $name]
            if {$at < 0 || $at % 3} continue
            lassign [lrange $pending $at $at+2] - figure aim
            lassign [apply_rule $design $name $figure $aim] changed change
            if {$changed ne "" && [change_signature $changed] in $undone} {
                set changed ""
                set change "$name row: its rule ($change) would make a change already undone"
            }
            if {$changed eq ""} {
                say "  $name given up: $change"
                dict set given_up $name $change
                continue
            }
            say "  adjust: $change"
            set tried [list $name [aim_margin $rows $name $figure $aim] $state]
            set design $changed
            break
        }
        if {![llength $tried]} {
            say "refinement: no rule can act on the aims still missed after round $round"
            break
        }
    }
    # The design kept is the one last simulated and judged (or the one
    # before an undone change).
    dict set design missed $missed
    dict set design given_up $given_up
    if {[llength $missed]} {
        say "refinement: aims not reached (reference variant, gating nothing):"
        foreach {name figure aim} $missed {
            set why [expr {[dict exists $given_up $name] ? [dict get $given_up $name] : "still missed after the last round"}]
            say "  $name: [fmt $figure] against the aim [fmt $aim] ($why)"
        }
    }
    return $design
}

# ---------------------------------------------------------------- output

# A figure as printed, "-" when it was not measured.
proc kosta::size::fmt {value} {
    if {$value eq ""} { return - }
    return [format %.4g $value]
}

proc kosta::size::sizes_path {variant_name ext} {
    return [file join [kosta::root] sizes $variant_name.$ext]
}

proc kosta::size::sizes_text {variant_name sizes {table_path {}} {pins {}}} {
    if {$table_path eq ""} { set table_path [kosta::spec::table_path $variant_name] }
    set table [file join spec [file tail $table_path]]
    if {[dict exists $kosta::generated $variant_name]} {
        # A point of the family sweep: no variants/ or sizes/ file.
        set lines [list \
            "# Sizes of $variant_name, a point of spec/family.tcl, written by `kosta family`" \
            "# (lib/family.tcl) from the sizing flow (lib/size.tcl) against $table as a reference;" \
            "# the steps are in size.txt beside this file. w: total SPICE width in um, l in um," \
            "# nf gate fingers; Rz and Cc: drawn w and l in um."]
    } else {
        set lines [list \
            "# Sizes of $variant_name, written by `kosta size $variant_name` (lib/size.tcl) from" \
            "# variants/$variant_name.tcl, $table, spec/sizing.tcl, spec/conditions.tcl," \
            "# tables/ and the refinement runs; the steps are in sizes/$variant_name.txt. Do not edit:" \
            "# rerun kosta size. w: total SPICE width in um, l in um, nf gate fingers; Rz" \
            "# and Cc: drawn w and l in um."]
    }
    if {[dict size $pins]} {
        lappend lines "# Pinned in variants/$variant_name.tcl (kept whatever the flow computes): [join [dict keys $pins] {, }]."
    }
    lappend lines "kosta::sizes $variant_name \{"
    foreach {name model terminals} [kosta::topology::devices] {
        set size [dict get $sizes $name]
        set words {}
        dict for {key value} $size { lappend words $key [format %g $value] }
        set pin [expr {[dict exists $pins $name] ? " ;# pinned" : ""}]
        lappend lines "    $name \{[join $words]\}$pin"
    }
    lappend lines "\}"
    return "[join $lines \n]\n"
}

# The model's prediction beside the simulated figure of the last refinement
# round: at the typical corner (the tables' corner) and the worst over the
# refinement corners. The gap is a score, not a gate.
proc kosta::size::comparison {design} {
    set model [predict $design]
    set lines [list "model against simulation (schematic, last refinement round; model: A0 wp1 wp2/((s+wp1)(s+wp2)), the gain of -1 closing H/(2+H)):"]
    lappend lines [format "  %-15s %-10s %-10s %-10s %s" row model "sim tt" "sim worst" "(corner) unit"]
    foreach {row unit scale} {dc_gain V/V 1 ugf MHz 1e6 phase_margin degrees 1 settling_0p1 ns 1e-9 supply_current uA 1e-6} {
        lassign [dict get $design simulated $row] figure corner
        set typical [expr {[dict exists $design simulated_tt $row] ? [dict get $design simulated_tt $row] / $scale : ""}]
        set predicted [expr {[dict get $model $row] / $scale}]
        lappend lines [format "  %-15s %-10s %-10s %-10s (%s) %s" $row [fmt $predicted] [fmt $typical] [fmt $figure] $corner $unit]
    }
    return $lines
}

# kosta size VARIANT: every step printed, sizes/VARIANT.tcl and .txt written
# only when the flow ends with every aim met.
# The parameters as the flow reads them, each with its unit, and where a
# default of spec/parameters.tcl stood in; the table the aims come from.
proc kosta::size::print_inputs {variant_name design} {
    # The keys the variant file gave (kosta::load_params keeps them as written).
    set given [dict create]
    if {[dict exists $kosta::variants $variant_name]} { set given [dict get $kosta::variants $variant_name] }
    say "parameters (spec/parameters.tcl; * marks a default):"
    foreach row [kosta::params::table] {
        set name [dict get $row name]
        set value [dict get $design params $name]
        if {$name eq "pins"} continue
        set mark [expr {[dict exists $given $name] ? " " : "*"}]
        set unit [expr {[dict get $row unit] eq "-" ? "" : " [dict get $row unit]"}]
        say [format "  %-15s %s%s%s" $name $mark $value $unit]
    }
    dict for {name size} [dict get $design pins] {
        say "  pin            $name {$size}: kept whatever the flow computes"
    }
    set table [file join spec [file tail [dict get $design table_path]]]
    if {[dict get $design mode] eq "own"} {
        say "aims: the rows of $table (the variant's own specification; every aim must be met)"
    } else {
        say "aims: the rows of $table, a reference ($variant_name has no specification of its own; the aims it does not reach are printed and gate nothing)"
    }
}

# Steps 1 to 8 and the refinement; prints every step and returns the design.
# Writes nothing outside the run folders of the refinement.
proc kosta::size::generate {variant_name} {
    variable log
    set log {}
    say "size: $variant_name (sizing flow of the Two-stage Miller op-amp design report, sections 4 and 5; choices in spec/sizing.tcl)"
    set design [initial $variant_name]
    set model [predict $design]
    say "model of the initial sizes: A0 [fmt [dict get $model dc_gain]], crossover [fmt [expr {[dict get $model ugf] / 1e6}]] MHz, phase margin (gain of -1) [fmt [dict get $model phase_margin]] degrees, 0.1 % settling [fmt [expr {[dict get $model settling_0p1] * 1e9}]] ns, supply [fmt [expr {[dict get $model supply_current] * 1e6}]] uA"
    set design [refine $variant_name $design]
    foreach line [comparison $design] { say $line }
    dict for {name size} [dict get $design pins] {
        say "pin: $name {$size} (variants/$variant_name.tcl) written in place of the flow's size"
    }
    return $design
}

proc kosta::size::command {variant_name} {
    variable log
    set design [generate $variant_name]
    set sizes [devices $design]
    file mkdir [file join [kosta::root] sizes]
    kosta::write_file [sizes_path $variant_name tcl] [sizes_text $variant_name $sizes [dict get $design table_path] [dict get $design pins]]
    kosta::write_file [sizes_path $variant_name txt] $log
    say "size: wrote [sizes_path $variant_name tcl] and [sizes_path $variant_name txt]"
    return $sizes
}
