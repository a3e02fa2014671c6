# The two-pole op-amp model of the KOSTA requirements ("Release 1") and of the
# Two-stage Miller op-amp design report, section 4.
#
# Open loop: H(s) = a0*wp1*wp2 / ((s + wp1)(s + wp2)), a0 the DC gain. The
# report writes A0/((s + wp1)(s + wp2)); its A0 there is this whole constant
# a0*wp1*wp2 (with a0 alone the DC gain would be a0/(wp1*wp2)).
# Loop gain beta*H; the inverting amplifier of gain minus one closes the loop
# with beta = 1/2, as T(s) = H/(2 + H), which settling below steps.
# Frequencies are in rad/s in and out, except where a name says Hz.

source [file join [kosta::root] spec proof.tcl]

namespace eval kosta::model {
    # Fixed iteration counts of the searches below (no time limits).
    variable bisections 200
    variable bracket_steps 400
}

proc kosta::model::require_positive {args} {
    foreach {name value} $args {
        if {![string is double -strict $value] || !($value > 0)} {
            error "model: $name must be a positive number, not '$value'"
        }
    }
}

# w where |beta*H(jw)| = 1. With x = w^2:
# x^2 + b x + c = 0, b = wp1^2 + wp2^2, c = wp1^2 wp2^2 - K^2 (< 0),
# K = beta*a0*wp1*wp2; the positive root is written as
# -2c/(b + sqrt(b^2 - 4c)), b^2 - 4c = (wp2^2 - wp1^2)^2 + 4K^2 (no cancellation).
proc kosta::model::crossover {a0 wp1 wp2 {beta 1}} {
    require_positive a0 $a0 wp1 $wp1 wp2 $wp2 beta $beta
    if {$beta * $a0 <= 1} {
        error "model: no crossover: beta*a0 = [expr {$beta * $a0}] is not above 1"
    }
    set k [expr {$beta * $a0 * $wp1 * $wp2}]
    set b [expr {$wp1 * $wp1 + $wp2 * $wp2}]
    set minus_c [expr {($k - $wp1 * $wp2) * ($k + $wp1 * $wp2)}]
    set root [expr {sqrt(($wp2 * $wp2 - $wp1 * $wp1) ** 2 + 4.0 * $k * $k)}]
    return [expr {sqrt(2.0 * $minus_c / ($b + $root))}]
}

# 180 - atan(wc/wp1) - atan(wc/wp2), degrees, at the crossover of beta*H.
proc kosta::model::phase_margin {a0 wp1 wp2 {beta 1}} {
    set wc [crossover $a0 $wp1 $wp2 $beta]
    set pi [expr {acos(-1)}]
    return [expr {180.0 - (atan($wc / $wp1) + atan($wc / $wp2)) * 180.0 / $pi}]
}

# T = H/(2 + H) = (a0*wp1*wp2/2) / (s^2 + 2 sigma s + wn^2):
# sigma = (wp1 + wp2)/2, wn^2 = wp1*wp2*(1 + a0/2), and
# delta^2 = sigma^2 - wn^2 = (wp1 - wp2)^2/4 - a0*wp1*wp2/2
# (> 0 over-damped, = 0 critically damped, < 0 under-damped).
proc kosta::model::closed_loop {a0 wp1 wp2} {
    require_positive a0 $a0 wp1 $wp1 wp2 $wp2
    return [dict create sigma [expr {($wp1 + $wp2) / 2.0}] \
        wn2 [expr {$wp1 * $wp2 * (1.0 + $a0 / 2.0)}] \
        delta2 [expr {($wp1 - $wp2) ** 2 / 4.0 - $a0 * $wp1 * $wp2 / 2.0}]]
}

# (1 - exp(-x))/x for x >= 0, 1 at x = 0; accurate for small x: with
# u = exp(-x) as computed, (1 - u)/(-log(u)) (Kahan's expm1).
proc kosta::model::decay_ratio {x} {
    if {$x == 0} { return 1.0 }
    set u [expr {exp(-$x)}]
    if {$u == 1.0} { return 1.0 }
    return [expr {(1.0 - $u) / -log($u)}]
}

# The step response's error relative to its final value, y(t)/y_final - 1,
# for the loop dict of closed_loop. Over-damped (roots -sigma +- delta):
# -e^-(sigma-delta)t * [(1 - m/2) + sigma*t*r] with m = 1 - e^-2 delta t and
# r = m/(2 delta t), sigma - delta = wn^2/(sigma + delta); critically damped:
# -(1 + sigma t) e^-sigma t; under-damped (wd^2 = -delta^2):
# -e^-sigma t * [cos(wd t) + sigma/wd sin(wd t)].
proc kosta::model::step_error {loop t} {
    dict with loop {}
    if {$delta2 > 0} {
        set delta [expr {sqrt($delta2)}]
        set r [decay_ratio [expr {2.0 * $delta * $t}]]
        set m [expr {2.0 * $delta * $t * $r}]
        return [expr {-exp(-$wn2 / ($sigma + $delta) * $t) * ((1.0 - $m / 2.0) + $sigma * $t * $r)}]
    }
    if {$delta2 == 0} {
        return [expr {-(1.0 + $sigma * $t) * exp(-$sigma * $t)}]
    }
    set wd [expr {sqrt(-$delta2)}]
    return [expr {-exp(-$sigma * $t) * (cos($wd * $t) + $sigma / $wd * sin($wd * $t))}]
}

# Bisection on [lo, hi] for the time where |error| falls to tolerance: |error|
# is above tolerance before it and at most tolerance from it to hi.
proc kosta::model::band_exit {loop tolerance lo hi} {
    variable bisections
    for {set i 0} {$i < $bisections} {incr i} {
        set mid [expr {($lo + $hi) / 2.0}]
        if {abs([step_error $loop $mid]) > $tolerance} { set lo $mid } else { set hi $mid }
    }
    return $hi
}

# Over- or critically damped: the error rises monotonically from -1 to 0, so
# one exit; hi doubles from 1/(sigma - delta) until the error is inside the band.
proc kosta::model::settle_monotonic {loop tolerance} {
    variable bracket_steps
    dict with loop {}
    set hi [expr {($sigma + sqrt($delta2)) / $wn2}]
    for {set i 0} {$i < $bracket_steps} {incr i} {
        if {abs([step_error $loop $hi]) <= $tolerance} {
            return [band_exit $loop $tolerance 0.0 $hi]
        }
        set hi [expr {2.0 * $hi}]
    }
    error "model: settling not bracketed in $bracket_steps doublings"
}

# Under-damped: the error's extrema are at t_k = k*pi/wd with |error| =
# e^-sigma t_k. The last exit lies after the last extremum above the band
# (t_0 = 0 when no overshoot leaves it) and before the next one.
proc kosta::model::settle_ringing {loop tolerance} {
    set sigma [dict get $loop sigma]
    set half_period [expr {acos(-1) / sqrt(-[dict get $loop delta2])}]
    set k [expr {int(floor(log(1.0 / $tolerance) / ($sigma * $half_period)))}]
    while {exp(-$sigma * ($k + 1) * $half_period) > $tolerance} { incr k }
    while {$k > 0 && exp(-$sigma * $k * $half_period) <= $tolerance} { incr k -1 }
    return [band_exit $loop $tolerance [expr {$k * $half_period}] [expr {($k + 1) * $half_period}]]
}

# The time after which the step response of T = H/(2 + H) stays within
# tolerance*|final| of its final value a0/(2 + a0), seconds.
proc kosta::model::settling {a0 wp1 wp2 {tolerance 1e-3}} {
    if {![string is double -strict $tolerance] || !($tolerance > 0 && $tolerance < 1)} {
        error "model: tolerance must lie between 0 and 1, not '$tolerance'"
    }
    set loop [closed_loop $a0 $wp1 $wp2]
    if {[dict get $loop delta2] >= 0} { return [settle_monotonic $loop $tolerance] }
    return [settle_ringing $loop $tolerance]
}

# {wp1 wp2} for a DC gain a0, a gain-bandwidth gbw_rad = a0*wp1 and a phase
# margin pm_deg of beta*H: wp1 = gbw_rad/a0 (the dominant pole), wp2 >= wp1 by
# bisection on log(wp2). Over wp2 >= wp1 the phase margin goes from
# 180 - 2*atan(sqrt(beta*a0 - 1)) (wp2 = wp1) towards
# 180 - atan(sqrt((beta*a0)^2 - 1)) (wp2 -> infinity), rising with wp2 (a
# scan of a0 1.5 to 1e5 at beta 1 and 1/2, 4000 points over ten decades of
# wp2/wp1, found it monotonic); outside that range the ask is unreachable.
proc kosta::model::pole_pair {a0 gbw_rad beta pm_deg} {
    variable bisections
    variable bracket_steps
    require_positive a0 $a0 gbw_rad $gbw_rad beta $beta
    if {![string is double -strict $pm_deg]} { error "model: phase margin '$pm_deg' is not a number" }
    set wp1 [expr {double($gbw_rad) / $a0}]
    set lowest [phase_margin $a0 $wp1 $wp1 $beta]
    set pi [expr {acos(-1)}]
    set limit [expr {180.0 - atan(sqrt(($beta * $a0) ** 2 - 1.0)) * 180.0 / $pi}]
    if {$pm_deg < $lowest || $pm_deg >= $limit} {
        error [format "model: phase margin %g degrees unreachable: with wp2 >= wp1 it lies from %.6g (wp2 = wp1) up to, not reaching, %.6g degrees" \
            $pm_deg $lowest $limit]
    }
    set lo $wp1
    set hi [expr {2.0 * $wp1}]
    set steps 0
    while {[phase_margin $a0 $wp1 $hi $beta] < $pm_deg} {
        if {[incr steps] > $bracket_steps} { error "model: phase margin $pm_deg degrees not bracketed" }
        set lo $hi
        set hi [expr {2.0 * $hi}]
    }
    for {set i 0} {$i < $bisections} {incr i} {
        set mid [expr {sqrt($lo * $hi)}]
        if {[phase_margin $a0 $wp1 $mid $beta] < $pm_deg} { set lo $mid } else { set hi $mid }
    }
    return [list $wp1 $hi]
}

# Crossover (rad/s), phase margin (degrees) and 0.1 % settling (s) of one pair.
proc kosta::model::figures {a0 wp1 wp2 beta} {
    return [dict create crossover [crossover $a0 $wp1 $wp2 $beta] \
        phase_margin [phase_margin $a0 $wp1 $wp2 $beta] settling [settling $a0 $wp1 $wp2]]
}

# The report's pole pair of spec/proof.tcl in rad/s: {wp1 wp2}.
proc kosta::model::report_poles {} {
    set pi [expr {acos(-1)}]
    return [list [expr {2 * $pi * $kosta::proof::fp1}] [expr {2 * $pi * $kosta::proof::fp2}]]
}

# One report figure of spec/proof.tcl: a dict {printed unit precision text}.
proc kosta::model::report_printed {figure} {
    foreach {name printed unit precision text} $kosta::proof::report_figures {
        if {$name eq $figure} { return [dict create printed $printed unit $unit precision $precision text $text] }
    }
    error "model: spec/proof.tcl gives no report figure $figure"
}

# The proof of the KOSTA requirements ("Release 1"): the pole pair of the
# Two-stage Miller op-amp design report, section 4 (spec/proof.tcl: wp1 =
# 2 pi 80 kHz, wp2 = 2 pi 1600 MHz) with the proof's A0 (5000, the report's
# DC gain requirement there; the report does not print the A0 of its MATLAB
# model). Crossover in Hz and phase margin at beta = 1 (the report's "phase
# margin of the open loop transfer function") and at beta = 1/2 (the loop the
# inverting amplifier closes), the 0.1 % settling of T = H/(2 + H) and its
# 2 % settling (the report prints a 2.8 ns settling time without its band).
# Returns a dict.
proc kosta::model::report_proof {} {
    set pi [expr {acos(-1)}]
    set a0 [expr {double($kosta::proof::a0)}]
    lassign [report_poles] wp1 wp2
    set proof [dict create a0 $a0 wp1 $wp1 wp2 $wp2]
    foreach {key beta} {beta_1 1.0 beta_half 0.5} {
        dict set proof crossover_hz_$key [expr {[crossover $a0 $wp1 $wp2 $beta] / (2 * $pi)}]
        dict set proof phase_margin_$key [phase_margin $a0 $wp1 $wp2 $beta]
    }
    dict set proof settling_0p1 [settling $a0 $wp1 $wp2 1e-3]
    dict set proof settling_2 [settling $a0 $wp1 $wp2 0.02]
    return $proof
}

# The A0 that gives one figure of the report's pole pair at beta 1 exactly:
# figure crossover_hz_beta_1 (Hz; the crossover rises with A0) or
# phase_margin_beta_1 (degrees; it falls as A0 and the crossover rise).
# Bisection on log A0 over 1.000001 .. 1e9, a fixed count of steps; a target
# outside what that range gives is an error.
proc kosta::model::a0_for {figure target} {
    variable bisections
    switch -- $figure {
        crossover_hz_beta_1 { set rising 1 }
        phase_margin_beta_1 { set rising 0 }
        default { error "model: no A0 search for the figure '$figure'" }
    }
    set lo 1.000001
    set hi 1e9
    set at_lo [dict get [proof_figures $lo] $figure]
    set at_hi [dict get [proof_figures $hi] $figure]
    if {$target < min($at_lo, $at_hi) || $target > max($at_lo, $at_hi)} {
        error [format "model: %s %g is not reached by any A0 from %g to %g (%g .. %g)" $figure $target $lo $hi $at_lo $at_hi]
    }
    for {set i 0} {$i < $bisections} {incr i} {
        set a0 [expr {sqrt($lo * $hi)}]
        set below [expr {[dict get [proof_figures $a0] $figure] < $target}]
        if {$below == $rising} { set lo $a0 } else { set hi $a0 }
    }
    return [expr {sqrt($lo * $hi)}]
}

# The figures of the report's pole pair at beta 1 for one A0: a dict a0,
# crossover_hz_beta_1 (Hz), phase_margin_beta_1 (degrees).
proc kosta::model::proof_figures {a0} {
    set pi [expr {acos(-1)}]
    lassign [report_poles] wp1 wp2
    return [dict create a0 $a0 \
        crossover_hz_beta_1 [expr {[crossover $a0 $wp1 $wp2 1.0] / (2 * $pi)}] \
        phase_margin_beta_1 [phase_margin $a0 $wp1 $wp2 1.0]]
}

# The recorded attempts of spec/proof.tcl, each with its A0 and figures: a
# list of dicts {name text a0 crossover_hz_beta_1 phase_margin_beta_1}.
proc kosta::model::proof_attempts {} {
    set attempts {}
    foreach {name rule text} $kosta::proof::attempts {
        lassign $rule key value
        set a0 [expr {$key eq "a0" ? double($value) : [a0_for $key $value]}]
        lappend attempts [dict merge [dict create name $name text $text] [proof_figures $a0]]
    }
    return $attempts
}

# One figure held to the report's printed value within its printed
# precision: {met|missed distance}, distance = |value - printed| - half a
# unit of the last printed digit (negative inside, positive outside).
proc kosta::model::proof_judge {value printed precision} {
    set distance [expr {abs($value - $printed) - $precision}]
    return [list [expr {$distance <= 0 ? "met" : "missed"}] $distance]
}

# Each report figure of spec/proof.tcl at the proof's A0: a list of dicts
# {figure text printed unit precision value verdict distance}.
proc kosta::model::proof_verdicts {} {
    set figures [proof_figures [expr {double($kosta::proof::a0)}]]
    set verdicts {}
    foreach {figure printed unit precision text} $kosta::proof::report_figures {
        set value [dict get $figures $figure]
        lassign [proof_judge $value $printed $precision] verdict distance
        lappend verdicts [dict create figure $figure text $text printed $printed unit $unit \
            precision $precision value $value verdict $verdict distance $distance]
    }
    return $verdicts
}

# A value of a proof figure in its printed unit.
proc kosta::model::proof_in_unit {unit value} {
    return [expr {$unit eq "MHz" ? $value / 1e6 : $value}]
}

# The analysis of the report's pair: with these two poles the phase margin
# at beta 1 follows from the crossover alone, 180 - atan(fc/fp1) -
# atan(fc/fp2); returns it (degrees) at the printed crossover.
proc kosta::model::phase_margin_at_printed_crossover {} {
    set pi [expr {acos(-1)}]
    set fc [dict get [report_printed crossover_hz_beta_1] printed]
    return [expr {180.0 - (atan($fc / $kosta::proof::fp1) + atan($fc / $kosta::proof::fp2)) * 180.0 / $pi}]
}

# The proof's verdict lines (kosta proof) and, for each missed figure, the
# unmet-list line: the figure at the proof's A0, every attempt and the
# analysis.
proc kosta::model::proof_text {} {
    set lines {}
    foreach v [proof_verdicts] {
        dict with v {
            lappend lines [format "  %s: model %.2f %s at A0 %g, report %g %s printed to +/- %g: %s (%s by %.2f %s)" \
                $figure [proof_in_unit $unit $value] $unit $kosta::proof::a0 [proof_in_unit $unit $printed] $unit \
                [proof_in_unit $unit $precision] $verdict [expr {$distance <= 0 ? "inside" : "outside"}] \
                [proof_in_unit $unit [expr {abs($distance)}]] $unit]
        }
    }
    return $lines
}

proc kosta::model::proof_attempt_text {} {
    set parts {}
    foreach a [proof_attempts] {
        lappend parts [format "A0 %.6g (%s): %.2f MHz, %.2f degrees" [dict get $a a0] [dict get $a text] \
            [expr {[dict get $a crossover_hz_beta_1] / 1e6}] [dict get $a phase_margin_beta_1]]
    }
    return $parts
}

proc kosta::model::proof_analysis_text {} {
    set fc [dict get [report_printed crossover_hz_beta_1] printed]
    set pm [dict get [report_printed phase_margin_beta_1] printed]
    return [format "with the report's two poles the phase margin follows from the crossover alone (180 - atan(fc/%g kHz) - atan(fc/%g MHz)); at the printed %g MHz it is %.2f degrees, so no A0 gives both %g MHz and %g degrees (to their printed precision) with this model" \
        [expr {$kosta::proof::fp1 / 1e3}] [expr {$kosta::proof::fp2 / 1e6}] [expr {$fc / 1e6}] \
        [phase_margin_at_printed_crossover] [expr {$fc / 1e6}] $pm]
}

# Unmet-list lines: each report figure missed at the proof's A0.
proc kosta::model::proof_unmet_lines {} {
    set lines {}
    foreach v [proof_verdicts] {
        if {[dict get $v verdict] eq "met"} continue
        dict with v {
            lappend lines [format "Release 1 proof, %s: report %g %s (printed to +/- %g); the model gives %.2f %s at the proof's A0 %g; attempts: %s; analysis: %s" \
                $text [proof_in_unit $unit $printed] $unit [proof_in_unit $unit $precision] \
                [proof_in_unit $unit $value] $unit $kosta::proof::a0 [join [proof_attempt_text] {; }] [proof_analysis_text]]
        }
    }
    return $lines
}

# `kosta proof`: the report's pole pair through this model, beside the
# figures the report prints. tests/model.test holds the same figures against
# tests/model_scipy.py (scipy.signal).
proc kosta::model::print_report_proof {} {
    set p [report_proof]
    set pi [expr {acos(-1)}]
    puts "proof: the pole pair of the Two-stage Miller op-amp design report, section 4:"
    puts [format "  wp1 = 2 pi %g kHz, wp2 = 2 pi %g MHz, A0 %g (the report's DC gain requirement; its MATLAB model's A0 is not printed)" \
        [expr {[dict get $p wp1] / 2 / $pi / 1e3}] [expr {[dict get $p wp2] / 2 / $pi / 1e6}] [dict get $p a0]]
    puts [format "  crossover, beta 1 (open loop):     %.2f MHz    report: %g MHz" [expr {[dict get $p crossover_hz_beta_1] / 1e6}] \
        [expr {[dict get [report_printed crossover_hz_beta_1] printed] / 1e6}]]
    puts [format "  phase margin, beta 1:              %.2f degrees  report: %g degrees" [dict get $p phase_margin_beta_1] \
        [dict get [report_printed phase_margin_beta_1] printed]]
    puts [format "  crossover, beta 1/2 (gain of -1):  %.2f MHz    report: not printed" [expr {[dict get $p crossover_hz_beta_half] / 1e6}]]
    puts [format "  phase margin, beta 1/2:            %.2f degrees  report: not printed" [dict get $p phase_margin_beta_half]]
    puts [format "  0.1 %% settling of H/(2+H):         %.3f ns     report: not printed" [expr {[dict get $p settling_0p1] * 1e9}]]
    puts [format "  2 %% settling of H/(2+H):           %.3f ns     report: 2.8 ns (\"settling time\", band not named)" [expr {[dict get $p settling_2] * 1e9}]]
    puts "proof: the report's figures held to their printed precision (spec/proof.tcl):"
    foreach line [proof_text] { puts $line }
    puts "proof: recorded attempts:"
    foreach line [proof_attempt_text] { puts "  $line" }
    puts "proof: analysis: [proof_analysis_text]"
}
