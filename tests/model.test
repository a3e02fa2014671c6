# The two-pole op-amp model (lib/model.tcl): crossover, phase margin, 0.1 %
# settling of T = H/(2 + H) and pole_pair, held against
# tests/model_scipy.py (scipy.signal: freqresp with brentq for the crossover,
# the unwrapped phase for the phase margin, step on a dense grid for the
# settling) and against computations written out below from stated inputs.
#
# Tolerances:
# - model vs scipy: 0.1 % relative for each of crossover, phase margin and
#   settling (in the last run of this file they agreed within 1.4e-9 for the
#   settling and 1.2e-15 for crossover and phase margin);
# - computations written out in the test: the relative or absolute bound written in each test;
# - pole_pair: the asked phase margin within 1e-9 degrees.
#
# Pole pairs (rad/s; beta of the crossover and phase margin, the settling is
# always that of T = H/(2 + H)):
#   report     a0 5000, 2 pi 80 kHz, 2 pi 1600 MHz, beta 1 (Two-stage Miller
#              op-amp design report, section 4); over-damped closed loop
#   report_half  the same at beta 1/2
#   swapped    the report's pair given as wp1 = 2 pi 1600 MHz, wp2 = 2 pi 80 kHz
#   ringing    a0 5000, 2 pi 80 kHz, 2 pi 200 MHz, beta 1: the second pole
#              below the crossover (about 1.25 times it), phase margin about
#              39 degrees, under-damped closed loop with four overshoots
#              outside the 0.1 % band
#   damped     a0 1.4, 1e6, 4e6 rad/s, beta 1: under-damped closed loop whose
#              first overshoot stays inside the band
#   half       a0 1000, 2 pi 100 kHz, 2 pi 500 MHz, beta 1/2
#   low_gain   a0 100, 2 pi 1 MHz, 2 pi 300 MHz, beta 1
#   critical   a0 1.125, 1e6, 4e6 rad/s, beta 1: critically damped closed loop
#              ((wp1 - wp2)^2/4 = a0*wp1*wp2/2 exactly in binary floating point)
#
# A factor of 2 in either pole (scipy on the doubled pole, the model on the
# original) is caught, for every pair above and each pole, by all three
# figures; the changes the model itself gives for a doubled pole (crossover,
# phase margin, settling) were, in percent:
#   report       wp1: 87, -14, -62      wp2: 2.1, 8.6, 7.6
#   report_half  wp1: 96, -7.9, -62     wp2: 0.57, 4.2, 7.6
#   swapped      wp1: 2.1, 8.6, 7.6     wp2: 87, -14, -62
#   ringing      wp1: 50, -28, 1.3      wp2: 26, 34, -43
#   damped       wp1: 77, -4.8, -23     wp2: 4.1, 4.0, 24
#   half         wp1: 97, -6.4, -57     wp2: 0.37, 3.3, 5.6
#   low_gain     wp1: 82, -17, -55      wp2: 3.5, 11, 12
#   critical     wp1: 82, -2.4, -33     wp2: 2.8, 1.9, 13
# so the crossover catches a doubled dominant pole most widely, the phase
# margin and the settling a doubled second pole; the thinnest catch is 0.37 %
# (crossover, half, wp2), still 3.7 times the tolerance.
#
# A check that cannot run fails: model_test::scipy_figures is an error when
# python3 or the script is missing, when scipy cannot be imported, when the
# script exits non-zero, and when its output is not exactly the three
# "name number" lines; the tests at the end run each of those.
source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval model_test {
    variable script [file join $::kosta_test_root tests model_scipy.py]
    variable tolerance 1e-3
    variable names {crossover phase_margin settling}
    variable two_pi [expr {2 * acos(-1)}]
    variable pairs [dict create \
        report      [list 5000 [expr {$two_pi * 80e3}] [expr {$two_pi * 1600e6}] 1] \
        report_half [list 5000 [expr {$two_pi * 80e3}] [expr {$two_pi * 1600e6}] 0.5] \
        swapped     [list 5000 [expr {$two_pi * 1600e6}] [expr {$two_pi * 80e3}] 1] \
        ringing     [list 5000 [expr {$two_pi * 80e3}] [expr {$two_pi * 200e6}] 1] \
        damped      [list 1.4 1e6 4e6 1] \
        half        [list 1000 [expr {$two_pi * 100e3}] [expr {$two_pi * 500e6}] 0.5] \
        low_gain    [list 100 [expr {$two_pi * 1e6}] [expr {$two_pi * 300e6}] 1] \
        critical    [list 1.125 1e6 4e6 1]]
}

# Runs the scipy script on one pair {a0 wp1 wp2 beta}; returns its figures as
# a dict. Any failure to run, non-zero exit, or output other than exactly the
# three "name number" lines is an error. env_vars: NAME=VALUE words for env.
proc model_test::scipy_figures {pair {script ""} {python python3} {env_vars {}}} {
    variable names
    if {$script eq ""} { set script $model_test::script }
    if {![file readable $script]} { error "scipy check: script $script is missing" }
    if {[catch {exec env {*}$env_vars $python $script {*}$pair 2>@1} output]} {
        error "scipy check: $python $script did not run cleanly: $output"
    }
    set figures [dict create]
    foreach line [split [string trim $output] \n] {
        if {[catch {llength $line} count] || $count != 2} { error "scipy check: unparsed line '$line'" }
        lassign $line name value
        if {$name ni $names || [dict exists $figures $name]} { error "scipy check: unexpected line '$line'" }
        if {![string is double -strict $value] || [catch {expr {abs($value) < Inf}} finite] || !$finite} {
            error "scipy check: '$value' for $name is not a finite number"
        }
        dict set figures $name $value
    }
    foreach name $names {
        if {![dict exists $figures $name]} { error "scipy check: no $name line in the output" }
    }
    return $figures
}

# The model's figures for the pair, as kosta::model::figures gives them.
proc model_test::tcl_figures {pair} {
    return [kosta::model::figures {*}$pair]
}

# The names of the figures whose relative difference exceeds the tolerance.
proc model_test::disagreements {ours theirs} {
    variable names
    variable tolerance
    set out {}
    foreach name $names {
        set a [dict get $ours $name]
        set b [dict get $theirs $name]
        if {abs($a - $b) > $tolerance * abs($b)} { lappend out $name }
    }
    return $out
}

# The model on pair against scipy on scipy_pair (pair when ""): the figures
# that disagree; an error when the scipy side cannot give its figures.
proc model_test::compare {pair {scipy_pair ""} args} {
    if {$scipy_pair eq ""} { set scipy_pair $pair }
    return [disagreements [tcl_figures $pair] [scipy_figures $scipy_pair {*}$args]]
}

test model-compare-tolerance-1 {the comparison flags a figure 0.11 % above or below scipy's, not one 0.09 % off, for each figure alone} -body {
    set theirs {crossover 1e9 phase_margin 70.0 settling 5e-9}
    set results {}
    foreach name {crossover phase_margin settling} {
        foreach factor {1.0011 1.0009 0.9989 0.9991} {
            set ours $theirs
            dict set ours $name [expr {[dict get $theirs $name] * $factor}]
            lappend results [model_test::disagreements $ours $theirs]
        }
    }
    set results
} -result {crossover {} crossover {} phase_margin {} phase_margin {} settling {} settling {}}

proc model_test::pair {name} {
    variable pairs
    return [dict get $pairs $name]
}

# The pair with pole index (1 or 2) doubled.
proc model_test::doubled {pair pole} {
    lset pair $pole [expr {2.0 * [lindex $pair $pole]}]
    return $pair
}

# Relative difference |a - b|/|b|.
proc model_test::relative {a b} {
    return [expr {abs($a - $b) / abs($b)}]
}

# --- (1) the model against scipy --------------------------------------------

foreach name [dict keys $model_test::pairs] {
    test model-scipy-$name "$name: crossover, phase margin and settling within 0.1 % of scipy" -body {
        model_test::compare [model_test::pair $name]
    } -result {}
}

test model-scipy-swapped-same-1 {the swapped pair gives the model the same figures as the report's pair} -body {
    set a [model_test::tcl_figures [model_test::pair report]]
    set b [model_test::tcl_figures [model_test::pair swapped]]
    model_test::disagreements $a $b
} -result {}

test model-scipy-ringing-1 {ringing: by scipy, the second pole lies below the crossover and the phase margin is under 45 degrees} -body {
    set figures [model_test::scipy_figures [model_test::pair ringing]]
    list [expr {[lindex [model_test::pair ringing] 2] < [dict get $figures crossover]}] \
         [expr {[dict get $figures phase_margin] < 45}]
} -result {1 1}

test model-scipy-settling-2pct-1 {report: the 2 % settling agrees with scipy's within 0.1 %} -body {
    set pair [model_test::pair report]
    set ours [kosta::model::settling {*}[lrange $pair 0 2] 0.02]
    set theirs [dict get [model_test::scipy_figures [list {*}$pair 0.02]] settling]
    expr {[model_test::relative $ours $theirs] < 1e-3}
} -result 1

# --- (2) a factor of 2 in either pole is caught -----------------------------

foreach name [dict keys $model_test::pairs] {
    foreach pole {1 2} {
        test model-double-$name-wp$pole "$name: scipy on wp$pole doubled disagrees with the model on the pair in every figure" -body {
            set pair [model_test::pair $name]
            model_test::compare $pair [model_test::doubled $pair $pole]
        } -result {crossover phase_margin settling}
    }
}

# --- (3) each formula against a computation written out here ----------------

test model-written-crossover-1 {poles 3 and 3 rad/s, a0 25/9: |H(j4)| = (25/9)*9/(16 + 9) = 1, so the crossover is 4 rad/s} -body {
    expr {[model_test::relative [kosta::model::crossover [expr {25.0 / 9}] 3 3] 4.0] < 1e-12}
} -result 1

test model-written-crossover-2 {poles 1 and 7 rad/s, a0 10: (49 + 1)(49 + 49) = 70^2 = (10*7)^2, so the crossover is 7 rad/s (also at beta 1/2 with a0 20)} -body {
    list [expr {[model_test::relative [kosta::model::crossover 10 1 7] 7.0] < 1e-12}] \
         [expr {[model_test::relative [kosta::model::crossover 20 1 7 0.5] 7.0] < 1e-12}]
} -result {1 1}

test model-written-crossover-3 {a0 1000, wp1 1e3, wp2 1e14 rad/s (wp2 >> a0*wp1): crossover = wp1*sqrt(a0^2 - 1) within 1e-9, and a0*wp1 within 1e-6} -body {
    set wc [kosta::model::crossover 1000 1e3 1e14]
    list [expr {[model_test::relative $wc [expr {1e3 * sqrt(1000.0**2 - 1)}]] < 1e-9}] \
         [expr {[model_test::relative $wc 1e6] < 1e-6}]
} -result {1 1}

test model-written-pm-1 {poles 3 and 3, a0 25/9 (crossover 4): phase margin 180 - 2*atan(4/3) = 73.7398 degrees, within 1e-9} -body {
    set expected [expr {180 - 2 * atan(4.0 / 3) * 180 / acos(-1)}]
    expr {abs([kosta::model::phase_margin [expr {25.0 / 9}] 3 3] - $expected) < 1e-9}
} -result 1

test model-written-pm-2 {poles 1 and 7, a0 10 (crossover 7): phase margin 180 - atan(7) - 45 = 53.1301 degrees, within 1e-9} -body {
    set expected [expr {180 - atan(7.0) * 180 / acos(-1) - 45}]
    expr {abs([kosta::model::phase_margin 10 1 7] - $expected) < 1e-9}
} -result 1

test model-written-pm-3 {single-pole-like (a0 1000, wp1 1e3, wp2 1e14): phase margin 90 + atan(1/sqrt(a0^2 - 1)) = 90.0573 degrees within 1e-6} -body {
    set expected [expr {90 + atan(1 / sqrt(1000.0**2 - 1)) * 180 / acos(-1)}]
    expr {abs([kosta::model::phase_margin 1000 1e3 1e14] - $expected) < 1e-6}
} -result 1

test model-written-settling-1 {nearly single pole (a0 1000, wp1 1e3, wp2 1e14): T has one pole at wp1*(1 + a0/2), settling = tau*ln(1000) with tau = 1/(501e3) s, within 1e-6} -body {
    set tau [expr {1 / (1e3 * (1 + 1000 / 2.0))}]
    expr {[model_test::relative [kosta::model::settling 1000 1e3 1e14] [expr {$tau * log(1000)}]] < 1e-6}
} -result 1

# Newton's method on f from x0, 100 steps.
proc model_test::newton {f df x} {
    for {set i 0} {$i < 100} {incr i} {
        set x [expr {$x - [apply $f $x] / [apply $df $x]}]
    }
    return $x
}

test model-written-settling-2 {critically damped (a0 1.125, poles 1e6 and 4e6): T's double pole at 2.5e6 rad/s, error (1 + x) e^-x with x = 2.5e6 t; x at 1e-3 by Newton; within 1e-9} -body {
    set x [model_test::newton {x {expr {(1 + $x) * exp(-$x) - 1e-3}}} {x {expr {-$x * exp(-$x)}}} 9.0]
    expr {[model_test::relative [kosta::model::settling 1.125 1e6 4e6] [expr {$x / 2.5e6}]] < 1e-9}
} -result 1

test model-written-settling-3 {over-damped (a0 1, poles 1e6 and 4e6): s^2 + 5e6 s + 6e12 has roots -2e6 and -3e6, error -3 e^-2e6t + 2 e^-3e6t; its 1e-3 point by Newton; within 1e-9} -body {
    set u [model_test::newton {u {expr {3 * exp(-$u) - 2 * exp(-1.5 * $u) - 1e-3}}} \
        {u {expr {-3 * exp(-$u) + 3 * exp(-1.5 * $u)}}} 7.0]
    expr {[model_test::relative [kosta::model::settling 1 1e6 4e6] [expr {$u / 2e6}]] < 1e-9}
} -result 1

# The last time |e(t)| > tolerance of e(t) = -e^-sigma t (cos wd t + sigma/wd sin wd t)
# (sigma = (wp1 + wp2)/2, wd^2 = wp1 wp2 (1 + a0/2) - sigma^2), by a scan of
# 20000 steps a period up to 3 ln(1/tolerance)/sigma and linear interpolation.
proc model_test::ringing_settling_scan {a0 wp1 wp2 tolerance} {
    set sigma [expr {($wp1 + $wp2) / 2.0}]
    set wd [expr {sqrt($wp1 * $wp2 * (1 + $a0 / 2.0) - $sigma ** 2)}]
    set dt [expr {2 * acos(-1) / $wd / 20000}]
    set end [expr {3 * log(1.0 / $tolerance) / $sigma}]
    set last_t 0.0
    set last_e 1.0
    set exit ""
    for {set t 0.0} {$t < $end} {set t [expr {$t + $dt}]} {
        set e [expr {abs(exp(-$sigma * $t) * (cos($wd * $t) + $sigma / $wd * sin($wd * $t)))}]
        if {$last_e > $tolerance && $e <= $tolerance} {
            set exit [expr {$last_t + $dt * ($last_e - $tolerance) / ($last_e - $e)}]
        }
        set last_t $t
        set last_e $e
    }
    return $exit
}

test model-written-settling-4 {under-damped, four overshoots out of the band (ringing pair): settling within 1e-6 of a scan of the written-out response} -body {
    lassign [model_test::pair ringing] a0 wp1 wp2
    set scan [model_test::ringing_settling_scan $a0 $wp1 $wp2 1e-3]
    expr {[model_test::relative [kosta::model::settling $a0 $wp1 $wp2] $scan] < 1e-6}
} -result 1

test model-written-settling-5 {under-damped, first overshoot inside the band (a0 1.4, poles 1e6 and 4e6): settling within 1e-6 of the scan} -body {
    set scan [model_test::ringing_settling_scan 1.4 1e6 4e6 1e-3]
    expr {[model_test::relative [kosta::model::settling 1.4 1e6 4e6] $scan] < 1e-6}
} -result 1

test model-written-settling-6 {settling is continuous through critical damping: a0 1.125 and 1.125*(1 -+ 1e-9) within 1e-6 of each other} -body {
    set mid [kosta::model::settling 1.125 1e6 4e6]
    list [expr {[model_test::relative [kosta::model::settling [expr {1.125 * (1 - 1e-9)}] 1e6 4e6] $mid] < 1e-6}] \
         [expr {[model_test::relative [kosta::model::settling [expr {1.125 * (1 + 1e-9)}] 1e6 4e6] $mid] < 1e-6}]
} -result {1 1}

test model-written-settling-7 {a widely split pair (a0 100, poles 1 and 1e12 rad/s): T's slow pole 1*(1 + 100/2) = 51 rad/s, settling ln(1000)/51 s within 1e-6} -body {
    expr {[model_test::relative [kosta::model::settling 100 1 1e12] [expr {log(1000) / 51}]] < 1e-6}
} -result 1

# --- (4) pole_pair ------------------------------------------------------------

test model-pole-pair-1 {a0 5000, gbw 2 pi 400 MHz, beta 1: wp1 = gbw/a0 and the phase margin of the pair is the one asked (60 to 85 degrees) within 1e-9} -body {
    set gbw [expr {$model_test::two_pi * 400e6}]
    set out {}
    foreach pm {60 65 70 75 80 85} {
        lassign [kosta::model::pole_pair 5000 $gbw 1 $pm] wp1 wp2
        lappend out [expr {$wp1 == $gbw / 5000 && abs([kosta::model::phase_margin 5000 $wp1 $wp2 1] - $pm) < 1e-9}]
    }
    set out
} -result {1 1 1 1 1 1}

test model-pole-pair-2 {wp2 rises strictly with the asked phase margin, at beta 1 and 1/2} -body {
    set gbw [expr {$model_test::two_pi * 400e6}]
    set out {}
    foreach beta {1 0.5} {
        set last 0
        set rising 1
        foreach pm {30 45 60 70 75 80 85 89} {
            set wp2 [lindex [kosta::model::pole_pair 5000 $gbw $beta $pm] 1]
            if {$wp2 <= $last} { set rising 0 }
            set last $wp2
        }
        lappend out $rising
    }
    set out
} -result {1 1}

test model-pole-pair-3 {the pair pole_pair gives for 75 degrees at beta 1/2 has that phase margin by scipy within 0.1 %} -body {
    set pair [list 5000 {*}[kosta::model::pole_pair 5000 [expr {$model_test::two_pi * 400e6}] 0.5 75] 0.5]
    expr {[model_test::relative [dict get [model_test::scipy_figures $pair] phase_margin] 75.0] < 1e-3}
} -result 1

test model-pole-pair-4 {unreachable asks are errors naming the reachable range: above 180 - atan(sqrt(a0^2 - 1)) = 90.0115 and below 180 - 2 atan(sqrt(a0 - 1)) = 1.62 degrees (a0 5000, beta 1)} -body {
    set gbw [expr {$model_test::two_pi * 400e6}]
    set out {}
    foreach pm {95 90.02 1 -10} {
        lappend out [list [catch {kosta::model::pole_pair 5000 $gbw 1 $pm} message] \
            [string match "*unreachable*" $message]]
    }
    set out
} -result {{1 1} {1 1} {1 1} {1 1}}

test model-pole-pair-5 {pole_pair with beta*a0 <= 1 is an error} -body {
    catch {kosta::model::pole_pair 2 1e6 0.5 60} message
    string match "*beta*a0*not above 1*" $message
} -result 1

# --- (5) no crossover when beta*a0 <= 1 ---------------------------------------

test model-no-crossover-1 {crossover and phase_margin are errors at beta*a0 = 1 and below} -body {
    set out {}
    foreach {a0 beta} {2 0.5 1 1 0.8 1 1.9 0.5} {
        lappend out [catch {kosta::model::crossover $a0 1e6 1e9 $beta} message] \
            [string match "*beta*a0*not above 1*" $message] \
            [catch {kosta::model::phase_margin $a0 1e6 1e9 $beta}]
    }
    set out
} -result {1 1 1 1 1 1 1 1 1 1 1 1}

test model-no-crossover-2 {just above beta*a0 = 1 there is a crossover} -body {
    expr {[kosta::model::crossover 2.001 1e6 1e9 0.5] > 0}
} -result 1

test model-bad-input-1 {a non-positive pole, gain or tolerance outside (0, 1) is an error} -body {
    list [catch {kosta::model::crossover 5000 0 1e9}] [catch {kosta::model::crossover 5000 1e6 -1e9}] \
         [catch {kosta::model::settling -5 1e6 1e9}] [catch {kosta::model::settling 5000 1e6 1e9 0}] \
         [catch {kosta::model::settling 5000 1e6 1e9 1.5}] [catch {kosta::model::settling 5000 1e6 abc}]
} -result {1 1 1 1 1 1}

# --- (6) a comparison that cannot run fails ------------------------------------

proc model_test::fake_script {name text} {
    set dir [kosta_test::scratch model-$name]
    return [kosta::write_file [file join $dir fake.py] $text]
}

test model-check-garbage-1 {a script that prints garbage and exits 0 fails the comparison} -body {
    set fake [model_test::fake_script garbage "print('crossover banana')\nprint('phase_margin 75')\nprint('settling 1e-9')\n"]
    list [catch {model_test::compare [model_test::pair report] "" $fake} message] [string match "*not a finite number*" $message]
} -result {1 1}

test model-check-garbage-2 {output lacking a figure, with an unknown line, with an extra word, empty, NaN or inf fails the comparison} -body {
    set out {}
    foreach text {
        "print('crossover 2.4e9')\nprint('phase_margin 76.4')\n"
        "print('crossover 2.4e9')\nprint('phase_margin 76.4')\nprint('settling 4.8e-9')\nprint('gain 5000')\n"
        "print('crossover 2.4e9 rad/s')\nprint('phase_margin 76.4')\nprint('settling 4.8e-9')\n"
        ""
        "print('crossover nan')\nprint('phase_margin 76.4')\nprint('settling 4.8e-9')\n"
        "print('crossover 2.4e9')\nprint('phase_margin inf')\nprint('settling 4.8e-9')\n"
    } {
        lappend out [catch {model_test::compare [model_test::pair report] "" [model_test::fake_script garbled $text]}]
    }
    set out
} -result {1 1 1 1 1 1}

test model-check-exit-1 {a script that prints the right lines but exits 1 fails the comparison} -body {
    set pair [model_test::pair report]
    set figures [model_test::tcl_figures $pair]
    set text "import sys\n"
    dict for {name value} $figures { append text "print('$name $value')\n" }
    append text "sys.exit(1)\n"
    catch {model_test::compare $pair "" [model_test::fake_script exit $text]}
} -result 1

test model-check-missing-1 {a missing script or a missing python fails the comparison} -body {
    list [catch {model_test::compare [model_test::pair report] "" /nonexistent/model_scipy.py}] \
         [catch {model_test::compare [model_test::pair report] "" "" no-such-python3}]
} -result {1 1}

test model-check-no-scipy-1 {the real script where scipy cannot be imported (a scipy package that raises ImportError first on PYTHONPATH) fails the comparison} -body {
    set dir [file join [kosta_test::scratch model-no-scipy] scipy]
    file mkdir $dir
    kosta::write_file [file join $dir __init__.py] "raise ImportError('scipy withheld by tests/model.test')\n"
    list [catch {model_test::compare [model_test::pair report] "" "" python3 [list PYTHONPATH=[file dirname $dir]]} message] \
         [string match "*scipy withheld*" $message]
} -result {1 1}

test model-check-fake-agrees-1 {the comparison passes a script printing the model's own figures (so the failures above come from the garbling)} -body {
    set pair [model_test::pair report]
    set text ""
    dict for {name value} [model_test::tcl_figures $pair] { append text "print('$name $value')\n" }
    model_test::compare $pair "" [model_test::fake_script agrees $text]
} -result {}

# --- report_proof ---------------------------------------------------------------

test model-proof-1 {report_proof's figures are those of the report's pair at beta 1 and 1/2, and its settlings those of settling at 1e-3 and 0.02} -body {
    set proof [kosta::model::report_proof]
    set pair [model_test::pair report]
    set at_1 [model_test::tcl_figures $pair]
    set at_half [model_test::tcl_figures [model_test::pair report_half]]
    list [expr {[dict get $proof crossover_hz_beta_1] == [dict get $at_1 crossover] / $model_test::two_pi}] \
         [expr {[dict get $proof phase_margin_beta_1] == [dict get $at_1 phase_margin]}] \
         [expr {[dict get $proof crossover_hz_beta_half] == [dict get $at_half crossover] / $model_test::two_pi}] \
         [expr {[dict get $proof phase_margin_beta_half] == [dict get $at_half phase_margin]}] \
         [expr {[dict get $proof settling_0p1] == [dict get $at_1 settling]}] \
         [expr {[dict get $proof settling_2] == [kosta::model::settling {*}[lrange $pair 0 2] 0.02]}]
} -result {1 1 1 1 1 1}

# --- the proof's verdicts (spec/proof.tcl) ---------------------------------------

# The report's printed figures and poles, read from its text (Two-stage Miller
# op-amp design report, section 4), against spec/proof.tcl.
test model-proof-report-text-1 {spec/proof.tcl holds the report's poles (80 kHz, 1600 MHz), crossover (388 MHz) and phase margin (75 degrees), read from the report's text} -body {
    set text [kosta::read_file [file join [file dirname $kosta_test_root] shared references two-stage-miller-opamp-design-report.txt]]
    set found {}
    regexp {ωp1 = ([0-9.]+)kHz×2π} $text -> fp1
    regexp {ωp2 = ([0-9.]+)MHz × 2π} $text -> fp2
    regexp {ωu = ([0-9.]+)MHz × 2π} $text -> fc
    regexp {Phase\s+margin of ([0-9.]+)o} $text -> pm
    set report [dict create fp1 [expr {$fp1 * 1e3}] fp2 [expr {$fp2 * 1e6}] fc [expr {$fc * 1e6}] pm $pm]
    set project [dict create fp1 $kosta::proof::fp1 fp2 $kosta::proof::fp2 \
        fc [dict get [kosta::model::report_printed crossover_hz_beta_1] printed] \
        pm [dict get [kosta::model::report_printed phase_margin_beta_1] printed]]
    set diffs {}
    dict for {name value} $report {
        if {$value != [dict get $project $name]} { lappend diffs "$name: report $value, spec/proof.tcl [dict get $project $name]" }
    }
    set diffs
} -result {}

# Held to the printed value within half a unit of its last digit: just
# inside and just past on each side.
test model-proof-judge-1 {a figure within half a unit of the printed value's last digit is met, just past it is missed, on both sides} -body {
    lmap value {388.5e6 388.50001e6 387.5e6 387.49999e6 388e6} {
        lindex [kosta::model::proof_judge $value 388e6 0.5e6] 0
    }
} -result {met missed met missed met}

test model-proof-verdicts-1 {at the proof's A0 5000 the crossover (388.69 MHz) is 0.19 MHz outside 388 +/- 0.5 MHz and the phase margin (76.36 degrees) 0.86 degrees outside 75 +/- 0.5: both missed} -body {
    lmap v [kosta::model::proof_verdicts] {
        list [dict get $v figure] [dict get $v verdict] [format %.2f [kosta::model::proof_in_unit [dict get $v unit] [dict get $v distance]]]
    }
} -result {{crossover_hz_beta_1 missed 0.19} {phase_margin_beta_1 missed 0.86}}

test model-proof-attempts-1 {the three recorded attempts: A0 5000; the A0 that gives 388 MHz exactly (76.38 degrees there); the A0 that gives 75 degrees exactly (429.04 MHz there)} -body {
    lmap a [kosta::model::proof_attempts] {
        list [dict get $a name] [format %.6g [dict get $a a0]] [format %.2f [expr {[dict get $a crossover_hz_beta_1] / 1e6}]] \
            [format %.2f [dict get $a phase_margin_beta_1]]
    }
} -result {{a0_requirement 5000 388.69 76.36} {a0_crossover 4990.57 388.00 76.38} {a0_phase 5552.44 429.04 75.00}}

test model-proof-attempts-scipy-1 {each attempt's crossover and phase margin agree with scipy on the same pair within the model tolerance} -body {
    set problems {}
    foreach a [kosta::model::proof_attempts] {
        set pair [list [dict get $a a0] [expr {$model_test::two_pi * $kosta::proof::fp1}] [expr {$model_test::two_pi * $kosta::proof::fp2}] 1]
        set theirs [model_test::scipy_figures $pair]
        if {abs([dict get $a crossover_hz_beta_1] * $model_test::two_pi - [dict get $theirs crossover]) > $model_test::tolerance * [dict get $theirs crossover]} {
            lappend problems "[dict get $a name] crossover"
        }
        if {abs([dict get $a phase_margin_beta_1] - [dict get $theirs phase_margin]) > $model_test::tolerance * [dict get $theirs phase_margin]} {
            lappend problems "[dict get $a name] phase margin"
        }
    }
    set problems
} -result {}

test model-proof-analysis-1 {the analysis: the phase margin at the printed crossover (from the poles alone) is the one of the attempt that gives 388 MHz, and is outside 75 +/- 0.5} -body {
    set at_printed [kosta::model::phase_margin_at_printed_crossover]
    set attempt [lindex [kosta::model::proof_attempts] 1]
    list [format %.2f $at_printed] [expr {abs($at_printed - [dict get $attempt phase_margin_beta_1]) < 1e-6}] \
         [lindex [kosta::model::proof_judge $at_printed 75 0.5] 0]
} -result {76.38 1 missed}

test model-proof-a0-unreachable-1 {an A0 search for a figure no A0 gives is an error, not a value} -body {
    kosta::model::a0_for phase_margin_beta_1 190
} -returnCodes error -match glob -result {model: phase_margin_beta_1 190 is not reached by any A0*}

test model-proof-printed-1 {kosta proof prints each report figure's verdict, the three attempts and the analysis} -body {
    set output [exec tclsh [file join $kosta_test_root bin kosta] proof]
    list [string match "*crossover_hz_beta_1: model 388.69 MHz at A0 5000, report 388 MHz printed to +/- 0.5: missed (outside by 0.19 MHz)*" $output] \
         [string match "*phase_margin_beta_1: model 76.36 degrees at A0 5000, report 75 degrees printed to +/- 0.5: missed (outside by 0.86 degrees)*" $output] \
         [regexp -all {A0 [0-9.]+ \([^)]*\): [0-9.]+ MHz, [0-9.]+ degrees} $output] \
         [string match "*analysis: *at the printed 388 MHz it is 76.38 degrees*" $output]
} -result {1 1 3 1}

test model-proof-unmet-1 {the unmet list carries each missed proof figure with the figure at the proof's A0, the three attempts and the analysis} -body {
    set output [kosta_test::capture_stdout { kosta::unmet::print sc_buffer_1p }]
    set lines [lsearch -all -inline [split $output \n] "  - Release 1 proof, *"]
    list [llength $lines] \
         [llength [lsearch -all -inline $lines "*the model gives 388.69 MHz at the proof's A0 5000; attempts: A0 5000 *A0 4990.57 *A0 5552.44 *; analysis: *"]] \
         [llength [lsearch -all -inline $lines "*phase margin*the model gives 76.36 degrees*"]]
} -result {2 1 1}

# One figure met while the other misses: with the proof's A0 set in the test
# to the attempt chosen for the printed crossover (4990.57), the crossover is
# met and only the phase margin stands on the unmet list.
test model-proof-one-missed-1 {with A0 4990.57 the crossover (388.00 MHz) is met and only the phase margin (76.38 degrees) is missed and listed} -body {
    set saved $kosta::proof::a0
    set kosta::proof::a0 [dict get [lindex [kosta::model::proof_attempts] 1] a0]
    try {
        list [lmap v [kosta::model::proof_verdicts] {dict get $v verdict}] \
             [llength [kosta::model::proof_unmet_lines]] \
             [string match "*phase margin of the open loop*76.38 degrees*" [lindex [kosta::model::proof_unmet_lines] 0]]
    } finally {
        set kosta::proof::a0 $saved
    }
} -result {{met missed} 1 1}

test model-proof-unknown-figure-1 {a report figure that spec/proof.tcl does not give is an error} -body {
    kosta::model::report_printed settling_beta_1
} -returnCodes error -result {model: spec/proof.tcl gives no report figure settling_beta_1}

test model-proof-garbled-1 {a garbled spec/proof.tcl fails kosta proof and the unmet list, not a pass} -body {
    set copy [kosta_test::copy_repo model-proof-garbled]
    set path [file join $copy spec proof.tcl]
    kosta::write_file $path "[kosta::read_file $path]\nnamespace eval kosta::proof \{ variable a0 \n"
    lassign [kosta_test::kosta $copy proof] code output
    list $code [string match "*missing close-brace*spec/proof.tcl*" $output] [lindex [kosta_test::kosta $copy unmet sc_buffer_1p] 0]
} -result {1 1 1}

test model-proof-missing-1 {a missing spec/proof.tcl fails kosta proof} -body {
    set copy [kosta_test::copy_repo model-proof-missing]
    file delete [file join $copy spec proof.tcl]
    lassign [kosta_test::kosta $copy proof] code output
    list $code [string match "*couldn't read file*spec/proof.tcl*" $output]
} -result {1 1}

cleanupTests
