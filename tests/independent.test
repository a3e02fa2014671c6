# Every figure the benches report, schematic (sch) and extracted (pex), at the
# typical corner, held against a second simulation that reaches the same figure
# by another method: the decks in tests/cases/independent/ (run here in a run
# folder of their own, written by kosta::sim::prepare_run) and
# tests/independent_figures.py, which computes each figure from the raw data the
# decks write (wrdata). The flow runs on a repository copy (netlist, sim,
# layout, pex); the project figures are the copy's figures.tcl per view, and
# kosta::sim::read_figures confirms that they were made from the same netlist
# (path and CRC) that the decks here simulate.
#
# What every pair shares: the netlist of the view (dut.spice wraps it the same
# way), setup.spice (corner sections, temperature, supply, bench conditions,
# the load subcircuit, reltol 1e-5 unless a deck sets its own, noopiter), the
# kit's models and .spiceinit, ngspice 45 itself. What none shares: the bench
# deck, the analysis or excitation that gives the figure, and the measurement
# (no ngspice meas; every interpolation, integral and difference is Python's).
#
#   figure(s)                 bench (project)                  independent deck: method
#   supply_current            op: -i(vdd) at the op point      supply_tran: mean of -i(vdd) over a 1 us transient at rest
#   dc_gain, cmrr_dc, psrr_dc ac_open_loop, ac_cmrr, ac_psrr:  dc_servo: out held at vcm by an ideal DC servo into inn;
#                             AC ratios at 1 Hz, out fed back   central differences of operating points: dVout/dVd,
#                             to inn through 1 GH, inn at AC    |dVcm/dVd|, |dVdd/dVd| (Vd = v(inp) - v(inn)); out sits at
#                             ground by 1 F                     vcm here, at vcm minus the offset in the bench
#   ugf                       ac_open_loop: AC on inp, meas     ugf_inn_drive: AC on inn, inp from a DC-only servo (low-pass
#                                                               1 GOhm / 1 F), crossing in Python
#   phase_margin,             loop_gain: Tian's double          loop_closed: two closed-loop runs (input driven, current
#   loop_crossover,           injection at the break fb-inn     forced into out), the amplifier's 2-port admittances from
#   gain_margin (+ _res)                                        them, Bode's return ratio with the network (cnet, rnet or
#                                                               rres) and the measured load admittance
#   settling_rise, _fall,     settling: trapezoidal, max step   settling_gear: Gear, max step 40 ps; final value at the end
#   settling_0p1,             20 ps, final value one window     of each hold (two windows), last exit from the band by
#   output_step_rise, _fall   after the edge, meas              linear interpolation in Python
#   psrr_50k                  ac_psrr: open loop, Adm/Avdd      psrr_closed: the gain-of-(-1) loop closed; A = -v(out)/v(inn)
#                             at 50 kHz                         from an input run, Avdd = v(out) + A v(inn) from a vdd run
#   zout_1k, _1meg, _10meg    zout: 1 A AC into out, |v(out)|   zout_force: AC voltage forced onto out through 1 F, v(out)/i
#   noise_rms                 noise: linear grid of 5001        noise_log: 1000 points a decade, 1 kHz to 2 GHz; power-law
#                             points, ngspice's integral        integral of the density squared over exactly 10 kHz..500 MHz
#   swing_low, swing_high     swing: DC sweep of vd, deriv,     swing_servo: out held by a 1 GH / 1 F DC-only servo at 62
#                             meas                              levels, AC gain at 1 Hz, level of |gain| = 1000 interpolated
#
# Not held here: settle_drift_rise/_fall (the bench's own check of its final
# value). Printed by the script but gating nothing:
# - the loop gain estimated from the input run alone as T = -H/(1+H)
#   (*_simple). With the capacitive network it does not agree: the
#   feed-forward from in through Cin and Cf to out dominates H from ~100 MHz
#   up, so the phase never reaches -180 (no gain margin) and it gave PM 59.4 /
#   57.6 deg and crossover 88.6 / 73.6 MHz (sch / pex) against the bench's
#   74.8 / 69.4 deg and 74.2 / 64.7 MHz. With the resistive network it gave
#   the phase margin within 0.03 deg but the crossover 3-4 % low and the gain
#   margin 0.4-0.5 dB low. Hence the 2-port method above.
# - 1/(beta |v(out)/v(vdd)|) with beta = 1/2 (psrr_50k_beta_cap, _res): the
#   closed-loop supply rejection, which includes vdd coupled into the
#   high-impedance inn node (M1's gate-to-body capacitance, body on vdd); it
#   gave about 31 dB (capacitive network) and 81 dB (resistive) at 50 kHz, and
#   is not the bench's open-loop PSRR+ (about 101 dB).
#
# Tolerances (set pairs, below) come from the agreement that runs of this file
# measured on sc_buffer_1p in both views: each is at least 5 times the largest
# disagreement seen and small enough that a factor of 2, the pairs swapped
# (swing_low/swing_high, psrr_dc/psrr_50k), a swapped sense and a swapped edge
# are caught; the tests below feed such project figures to the comparison. A
# swap of the two edges' settling times alone is caught only where the edges
# differ by more than the tolerance (on sc_buffer_1p: pex yes, sch no); the
# sign of each edge's output step catches a whole edge swapped.
source [file join [file dirname [file normalize [info script]]] common.tcl]

set variant_name sc_buffer_1p
set views {sch pex}
set decks_dir [file join $kosta_test_root tests cases independent]
set script [file join $kosta_test_root tests independent_figures.py]
# ngspice processes at once (the machine's cores are shared with other runs).
set deck_limit 3

# Pair: figure, kind, tolerance. rel: |project - independent| <= tol |independent|;
# abs: |project - independent| <= tol (dB, degrees); step: rel and the same sign.
# Below the table: the largest disagreement that runs of this file measured on
# sc_buffer_1p, sch and pex at tt (relative, or absolute in dB / degrees).
set pairs {
    supply_current     rel  1e-4
    dc_gain            rel  0.01
    cmrr_dc            abs  0.02
    psrr_dc            abs  0.02
    ugf                rel  0.05
    phase_margin       abs  0.5
    loop_crossover     rel  0.01
    gain_margin        abs  0.2
    phase_margin_res   abs  0.5
    loop_crossover_res rel  0.01
    gain_margin_res    abs  0.2
    settling_rise      rel  0.02
    settling_fall      rel  0.02
    settling_0p1       rel  0.02
    output_step_rise   step 1e-3
    output_step_fall   step 1e-3
    psrr_50k           abs  0.02
    zout_1k            rel  2e-4
    zout_1meg          rel  2e-4
    zout_10meg         rel  2e-4
    noise_rms          rel  1e-4
    swing_low          rel  0.005
    swing_high         rel  0.005
}
# Measured (largest of sch and pex): supply_current 4.4e-7; dc_gain 1.0e-3 (out
# at vcm in dc_servo, at vcm minus the 0.38 mV offset in the bench); cmrr_dc
# 0.0030 dB; psrr_dc 0.0015 dB; ugf 8.4e-3 (driving inn instead of inp: the
# same deck driving inp gave 197.75 MHz against the bench's 197.85 MHz on sch);
# phase_margin 0.019 deg; loop_crossover 4.9e-4; gain_margin 0.0071 dB;
# phase_margin_res 0.084 deg; loop_crossover_res 9.4e-4; gain_margin_res
# 0.026 dB; settling_rise 2.4e-3; settling_fall and settling_0p1 3.9e-3;
# output steps 5.3e-5; psrr_50k 0.0010 dB; zout 2.8e-5; noise_rms 1.1e-6;
# swing 1.1e-4. Each tolerance is at least 5 times these. The sch psrr_dc and
# psrr_50k differ by 0.20 dB, the two edges' settling times by 0.3 % on sch
# and 9 % on pex, swing_low and swing_high by 11 %.

set pair_tolerance [dict create]
foreach {name kind tolerance} $pairs { dict set pair_tolerance $name $tolerance }

# Figures of dc_servo.spice also computed at the looser tolerance setting
# (*_loose) and at twice the step (*_wide); they must stay within these
# fractions of the pair's tolerance.
set dc_checks {dc_gain cmrr_dc psrr_dc}
set loose_fraction 0.1
set wide_fraction 0.5

# --- comparison ------------------------------------------------------------

# One pair: "" when the project figure agrees with the independent one, else why not.
proc pair_problem {kind tolerance project independent} {
    set diff [expr {abs($project - $independent)}]
    switch -- $kind {
        rel { set ok [expr {$diff <= $tolerance * abs($independent)}] }
        abs { set ok [expr {$diff <= $tolerance}] }
        step {
            if {($project < 0) != ($independent < 0) || $project == 0} {
                return "sign differs: project $project, independent $independent"
            }
            set ok [expr {$diff <= $tolerance * abs($independent)}]
        }
        default { error "unknown kind $kind" }
    }
    if {$ok} { return "" }
    return "project $project, independent $independent, differ by $diff ($kind tolerance $tolerance)"
}

# Every disagreement between project and independent figures, as a list of
# {name reason}. Besides the pairs: settling_0p1 must be the larger of the
# project's own two edges (to 1e-6 relative), so that the smaller edge reported
# as the figure is caught even where the edges differ by less than the
# tolerance.
proc disagreements {project independent} {
    set found {}
    foreach {name kind tolerance} $::pairs {
        foreach {which figures} [list project $project independent $independent] {
            if {![dict exists $figures $name]} { lappend found [list $name "missing in the $which figures"] }
        }
        if {![dict exists $project $name] || ![dict exists $independent $name]} continue
        set problem [pair_problem $kind $tolerance [dict get $project $name] [dict get $independent $name]]
        if {$problem ne ""} { lappend found [list $name $problem] }
    }
    if {[dict exists $project settling_0p1] && [dict exists $project settling_rise] && [dict exists $project settling_fall]} {
        set larger [expr {max([dict get $project settling_rise], [dict get $project settling_fall])}]
        set figure [dict get $project settling_0p1]
        if {abs($figure - $larger) > 1e-6 * abs($larger)} {
            lappend found [list settling_0p1 "project settling_0p1 $figure is not the larger edge $larger"]
        }
    }
    return $found
}

proc flagged_names {found} {
    set names {}
    foreach item $found {
        set name [lindex $item 0]
        if {$name ni $names} { lappend names $name }
    }
    return [lsort $names]
}

# --- running the decks ------------------------------------------------------

# Runs ngspice on each {dir deck} job, at most $limit at once, each deck's
# output in <deck>.log beside it; returns {dir/deck exit-status ...}.
proc run_decks {jobs limit} {
    set ::deck_results [dict create]
    set ::decks_running 0
    set queue $jobs
    while {[llength $queue] || $::decks_running} {
        while {[llength $queue] && $::decks_running < $limit} {
            set queue [lassign $queue job]
            start_deck {*}$job
        }
        vwait ::decks_running
    }
    return $::deck_results
}

proc start_deck {dir deck} {
    set here [pwd]
    cd $dir
    set chan [open |[list ngspice -b $deck 2>@1] r]
    cd $here
    set log [open [file join $dir [file rootname $deck].log] w]
    fconfigure $chan -blocking 0 -translation binary
    fconfigure $log -translation binary
    incr ::decks_running
    fileevent $chan readable [list deck_output $chan $log $dir $deck]
}

proc deck_output {chan log dir deck} {
    puts -nonewline $log [read $chan]
    if {![eof $chan]} return
    fileevent $chan readable {}
    fconfigure $chan -blocking 1
    set status 0
    if {[catch {close $chan} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : "not run: $message"}]
    }
    close $log
    dict set ::deck_results [file join $dir $deck] $status
    incr ::decks_running -1
}

# Runs tests/independent_figures.py on a folder; returns {exit-code output}.
proc script_result {dir} {
    set code [catch {exec python3 $::script $dir 2>@1} output options]
    if {!$code} { return [list 0 $output] }
    set errorcode [dict get $options -errorcode]
    if {[lindex $errorcode 0] eq "CHILDSTATUS"} { return [list [lindex $errorcode 2] $output] }
    return [list 255 $output]
}

proc independent_figures {dir} {
    lassign [script_result $dir] code output
    if {$code} { error "independent_figures.py exited $code: $output" }
    set figures [dict create]
    foreach line [split [string trim $output] \n] { dict set figures {*}$line }
    return $figures
}

# --- tests/recompute_figures.py (the benches' own raw data) -------------------

# Same simulation, other post-processing: every figure within 1 % (the largest
# difference seen was 0.15 %, the noise integral: ngspice integrates between
# points by a power law, the script by trapezoids).
set recompute_tolerance 0.01
set recomputed_figures {supply_current dc_gain ugf phase_margin loop_crossover gain_margin
    phase_margin_res loop_crossover_res gain_margin_res settling_rise settling_fall settling_0p1
    cmrr_dc psrr_dc psrr_50k zout_1k zout_1meg zout_10meg noise_rms swing_low swing_high}

proc recompute {run_dir} {
    set script [file join $::kosta_test_root tests recompute_figures.py]
    set figures [dict create]
    foreach line [split [exec python3 $script $run_dir] \n] {
        dict set figures {*}$line
    }
    return $figures
}

# Figures that differ by more than the tolerance, as "name project independent".
proc recompute_disagreements {project independent} {
    set diffs {}
    foreach name $::recomputed_figures {
        if {![dict exists $project $name] || ![dict exists $independent $name]} {
            lappend diffs "$name missing"
            continue
        }
        set a [dict get $project $name]
        set b [dict get $independent $name]
        if {abs($a - $b) > $::recompute_tolerance * abs($b)} { lappend diffs [list $name $a $b] }
    }
    return $diffs
}

# --- the flow on a copy, and the decks ----------------------------------------

set started [clock seconds]
set copy [kosta_test::copy_repo independent]
set copy_build [file join $copy build]
set flow_failures {}
foreach stage {netlist sim layout pex} {
    lassign [kosta_test::kosta $copy $stage $variant_name] code output
    if {$code} {
        puts "stage $stage failed on the copy: $output"
        lappend flow_failures $stage
    }
}
puts "independent: flow on the copy took [expr {[clock seconds] - $started}] s"

# Project figures and whether they belong to the view's current netlist.
set project [dict create]
set provenance [dict create]
foreach view $views {
    if {![catch {kosta_test::with_build $copy_build { kosta::sim::read_figures $variant_name $view tt }} read]} {
        dict set project $view [lindex $read 0]
        dict set provenance $view [lindex $read 1]
    } else {
        dict set project $view [dict create]
        dict set provenance $view "figures not readable: $read"
    }
}

# A run folder per view for the independent decks.
set variant [kosta::load_variant $variant_name]
set netlists [dict create \
    sch [file join $copy_build $variant_name netlist $variant_name.spice] \
    pex [file join $copy_build $variant_name pex $variant_name.pex.spice]]
set decks [lsort [glob -directory $decks_dir -tails *.spice]]
# Longest first, so that the pool of three stays full.
set order {settling_gear.spice swing_servo.spice dc_servo.spice}
set decks [concat $order [lmap d $decks {if {$d in $order} continue; set d}]]
set run_dirs [dict create]
set jobs {}
foreach view $views {
    set dir [kosta_test::scratch independent-run-$view]
    dict set run_dirs $view $dir
    kosta::sim::prepare_run $dir $variant_name $variant tt [dict get $netlists $view]
    foreach deck $decks { file copy -force [file join $decks_dir $deck] $dir }
}
foreach deck $decks { foreach view {pex sch} { lappend jobs [list [dict get $run_dirs $view] $deck] } }
set started [clock seconds]
set deck_status [run_decks $jobs $deck_limit]
puts "independent: [llength $jobs] decks took [expr {[clock seconds] - $started}] s"

set independent [dict create]
set script_errors [dict create]
foreach view $views {
    if {[catch {independent_figures [dict get $run_dirs $view]} figures]} {
        dict set script_errors $view $figures
        set figures [dict create]
    }
    dict set independent $view $figures
}

# --- tests --------------------------------------------------------------------

test independent-flow-1 {the flow ran on the copy: netlist, sim, layout, pex} -body {
    set flow_failures
} -result {}

foreach view $views {
    test independent-provenance-$view "$view: the project figures were made from the netlist the independent decks simulate (path and CRC)" -body {
        dict get $provenance $view
    } -result {}

    test independent-decks-$view "$view: every independent deck exits 0 and its log shows no ngspice failure" -body {
        set problems {}
        foreach deck $decks {
            set dir [dict get $run_dirs $view]
            set status [dict get $deck_status [file join $dir $deck]]
            if {$status ne "0"} { lappend problems "$deck exited $status" }
            set log [file join $dir [file rootname $deck].log]
            if {![file readable $log]} { lappend problems "$deck: no log"; continue }
            set failure [kosta::sim::failure_line [kosta::read_file $log]]
            if {$failure ne ""} { lappend problems "$deck: $failure" }
        }
        set problems
    } -result {}

    test independent-script-$view "$view: independent_figures.py computes every figure from the decks' raw data" -body {
        if {[dict exists $script_errors $view]} { return [dict get $script_errors $view] }
        set missing {}
        foreach {name kind tolerance} $pairs {
            if {![dict exists $independent $view $name]} { lappend missing $name }
        }
        set missing
    } -result {}

    foreach {name kind tolerance} $pairs {
        test independent-$view-$name "$view: project $name agrees with the independent figure ($kind tolerance $tolerance)" -body {
            set found {}
            foreach item [disagreements [dict get $project $view] [dict get $independent $view]] {
                if {[lindex $item 0] eq $name} { lappend found [lindex $item 1] }
            }
            set found
        } -result {}
    }

    test independent-settling-larger-edge-$view "$view: project settling_0p1 is the larger of its two edges" -body {
        set p [dict get $project $view]
        expr {[dict get $p settling_0p1] == max([dict get $p settling_rise], [dict get $p settling_fall])}
    } -result 1

    test independent-dc-tolerance-$view "$view: the DC-servo figures move by less than $loose_fraction of their tolerance at the looser solver tolerances and less than $wide_fraction at twice the step" -body {
        set problems {}
        set figures [dict get $independent $view]
        foreach name $dc_checks {
            set tolerance [dict get $pair_tolerance $name]
            set value [dict get $figures $name]
            # dc_gain's tolerance is relative, the dB figures' absolute.
            set scale [expr {$name eq "dc_gain" ? abs($value) : 1.0}]
            foreach {suffix fraction} [list _loose $loose_fraction _wide $wide_fraction] {
                set other [dict get $figures $name$suffix]
                if {abs($other - $value) > $fraction * $tolerance * $scale} {
                    lappend problems "$name$suffix $other against $name $value"
                }
            }
        }
        set problems
    } -result {}
}

# The catch tests start from the project figures of each view and change some
# of them. A change is caught when every name in expected is flagged, and no
# other name is flagged that the unchanged project figures do not flag
# already; returns what is not so (a list of problems, empty when caught).
proc catch_problems {project independent changes expected} {
    set baseline [flagged_names [disagreements $project $independent]]
    set flagged [flagged_names [disagreements [dict replace $project {*}$changes] $independent]]
    set problems {}
    foreach name $expected {
        if {$name ni $flagged} { lappend problems "$changes: $name not caught" }
    }
    foreach name $flagged {
        if {$name ni $expected && $name ni $baseline} { lappend problems "$changes: also flagged $name" }
    }
    return $problems
}

# The names that changing one figure to value must flag: the figure, and
# settling_0p1 too where an edge's new time leaves settling_0p1 no longer the
# larger edge.
proc expected_flags {project name value} {
    set expected [list $name]
    if {$name in {settling_rise settling_fall}} {
        set changed [dict replace $project $name $value]
        set larger [expr {max([dict get $changed settling_rise], [dict get $changed settling_fall])}]
        if {$larger != [dict get $project settling_0p1]} { lappend expected settling_0p1 }
    }
    return $expected
}

foreach view $views {
    set p [dict get $project $view]
    set i [dict get $independent $view]

    test independent-catches-doubled-$view "$view: each project figure doubled (and each dB figure raised by 6.02 dB) is caught, and only that figure" -body {
        set problems {}
        foreach {name kind tolerance} $pairs {
            set changes [list [expr {2.0 * [dict get $p $name]}]]
            if {$name in {cmrr_dc psrr_dc psrr_50k gain_margin gain_margin_res}} {
                lappend changes [expr {[dict get $p $name] + 20 * log10(2)}]
            }
            foreach changed $changes {
                lappend problems {*}[catch_problems $p $i [list $name $changed] [expected_flags $p $name $changed]]
            }
        }
        set problems
    } -result {}

    test independent-catches-halved-$view "$view: each project figure halved is caught" -body {
        set problems {}
        foreach {name kind tolerance} $pairs {
            set changed [expr {0.5 * [dict get $p $name]}]
            lappend problems {*}[catch_problems $p $i [list $name $changed] [expected_flags $p $name $changed]]
        }
        set problems
    } -result {}

    test independent-catches-swing-swap-$view "$view: swing_low and swing_high swapped are caught" -body {
        catch_problems $p $i [list swing_low [dict get $p swing_high] swing_high [dict get $p swing_low]] {swing_low swing_high}
    } -result {}

    test independent-catches-psrr-swap-$view "$view: psrr_dc and psrr_50k swapped are caught" -body {
        catch_problems $p $i [list psrr_dc [dict get $p psrr_50k] psrr_50k [dict get $p psrr_dc]] {psrr_dc psrr_50k}
    } -result {}

    test independent-catches-edge-swap-$view "$view: the two edges swapped (settling time and output step of each) are caught by the steps' signs" -body {
        set swapped [list \
            settling_rise [dict get $p settling_fall] settling_fall [dict get $p settling_rise] \
            output_step_rise [dict get $p output_step_fall] output_step_fall [dict get $p output_step_rise]]
        set flagged [flagged_names [disagreements [dict replace $p {*}$swapped] $i]]
        list [expr {"output_step_rise" in $flagged}] [expr {"output_step_fall" in $flagged}]
    } -result {1 1}

    test independent-catches-step-sign-$view "$view: output steps of the wrong sign (inverted, or unsigned) are caught" -body {
        concat \
            [catch_problems $p $i [list output_step_rise [expr {-[dict get $p output_step_rise]}] \
                output_step_fall [expr {-[dict get $p output_step_fall]}]] {output_step_rise output_step_fall}] \
            [catch_problems $p $i [list output_step_rise [expr {abs([dict get $p output_step_rise])}] \
                output_step_fall [expr {abs([dict get $p output_step_fall])}]] {output_step_rise}]
    } -result {}

    test independent-catches-min-for-max-$view "$view: settling_0p1 reported as the smaller edge is caught" -body {
        set smaller [expr {min([dict get $p settling_rise], [dict get $p settling_fall])}]
        catch_problems $p $i [list settling_0p1 $smaller] {settling_0p1}
    } -result {}

    test independent-catches-sense-$view "$view: swapped senses are caught: swing_high from vss instead of from vdd, CMRR and PSRR+ as Acm/Adm and Avdd/Adm (negative dB), phase at crossover instead of the margin, gain margin negated" -body {
        set vsup $kosta::conditions::supply
        set problems {}
        foreach {name value} [list \
            swing_high [expr {$vsup - [dict get $p swing_high]}] \
            cmrr_dc [expr {-[dict get $p cmrr_dc]}] \
            psrr_dc [expr {-[dict get $p psrr_dc]}] \
            psrr_50k [expr {-[dict get $p psrr_50k]}] \
            phase_margin [expr {[dict get $p phase_margin] - 180}] \
            gain_margin [expr {-[dict get $p gain_margin]}]] {
            lappend problems {*}[catch_problems $p $i [list $name $value] [list $name]]
        }
        set problems
    } -result {}

    test independent-catches-missing-$view "$view: a project figure that is missing is caught" -body {
        set flagged [flagged_names [disagreements [dict remove $p noise_rms] $i]]
        expr {"noise_rms" in $flagged}
    } -result 1
}

# Raw files of the schematic run, copied into a scratch folder, one spoiled.
proc spoiled_run {name spoil} {
    set dir [kosta_test::scratch independent-$name]
    set source [dict get $::run_dirs sch]
    foreach path [glob -directory $source indep_*.txt] { file copy $path $dir }
    file copy [file join $source setup.spice] $dir
    eval $spoil
    return $dir
}

test independent-script-missing-raw-1 {a missing raw file makes independent_figures.py exit 1 with its own message naming the file and the deck} -body {
    set dir [spoiled_run missing-raw { file delete [file join $dir indep_zout.txt] }]
    lassign [script_result $dir] code output
    list $code [string match "independent_figures: raw file */indep_zout.txt is missing (deck zout_force.spice did not run or did not finish)*" $output]
} -result {1 1}

test independent-script-garbled-raw-1 {a raw file with a row that is not numbers makes independent_figures.py exit 1 with its own message} -body {
    set dir [spoiled_run garbled-raw {
        set path [file join $dir indep_noise.txt]
        set lines [split [kosta::read_file $path] \n]
        kosta::write_file $path [join [lreplace $lines 2 2 " 1.0e+04 garbled"] \n]
    }]
    lassign [script_result $dir] code output
    list $code [string match "independent_figures: raw file */indep_noise.txt line 3: not a number row: '1.0e+04 garbled'*" $output]
} -result {1 1}

test independent-script-short-row-1 {a raw file with a row cut short makes independent_figures.py exit 1 with its own message} -body {
    set dir [spoiled_run short-row {
        set path [file join $dir indep_settling.txt]
        set lines [split [kosta::read_file $path] \n]
        kosta::write_file $path [join [lreplace $lines 5 5 [lrange [lindex $lines 5] 0 1]] \n]
    }]
    lassign [script_result $dir] code output
    list $code [string match "independent_figures: raw file */indep_settling.txt line 6: 2 numbers for 3 columns or a value not finite:*" $output]
} -result {1 1}

test independent-script-empty-raw-1 {an empty raw file makes independent_figures.py exit 1 with its own message} -body {
    set dir [spoiled_run empty-raw { kosta::write_file [file join $dir indep_dc_vdd_2.txt] "" }]
    lassign [script_result $dir] code output
    list $code [string match "independent_figures: raw file */indep_dc_vdd_2.txt is empty (deck dc_servo.spice)*" $output]
} -result {1 1}

# --- the recompute of the benches' own raw data (tests/recompute_figures.py) ---
# Supply current, DC gain and unity-gain frequency re-read from the benches'
# raw data with other post-processing (log-log interpolation for the
# crossover, the vdd branch current read raw and, on the schematic, KCL at vdd
# over the PMOS drain currents); 1 % catches a factor of 2, a swapped figure
# and a wrong sense.
set sch_dir [file join $copy_build $variant_name sim sch tt]
set pex_dir [file join $copy_build $variant_name sim pex tt]

test independent-sch-tt-1 {schematic, typical: project figures agree with recompute_figures.py within 1 %} -body {
    recompute_disagreements [dict get $project sch] [recompute $sch_dir]
} -result {}

test independent-sch-kcl-1 {schematic, typical: the supply current agrees with KCL at vdd within 1 %} -body {
    set value [dict get $project sch supply_current]
    set kcl [dict get [recompute $sch_dir] supply_current_kcl]
    expr {abs($value - $kcl) <= $recompute_tolerance * abs($kcl)}
} -result 1

test independent-pex-tt-1 {extracted, typical: project figures agree with recompute_figures.py within 1 %} -body {
    recompute_disagreements [dict get $project pex] [recompute $pex_dir]
} -result {}

test independent-catches-factor-2-1 {recompute: a figure off by a factor of 2 is caught} -body {
    set recomputed [recompute $sch_dir]
    set doubled [dict replace $recomputed dc_gain [expr {2 * [dict get $recomputed dc_gain]}]]
    llength [recompute_disagreements $doubled $recomputed]
} -result 1

test independent-catches-swap-1 {recompute: two figures swapped (DC gain reported as the crossover) are caught} -body {
    set recomputed [recompute $sch_dir]
    set swapped [dict replace $recomputed dc_gain [dict get $recomputed ugf] ugf [dict get $recomputed dc_gain]]
    llength [recompute_disagreements $swapped $recomputed]
} -result 2

test independent-garbled-raw-1 {a garbled raw data file makes recompute_figures.py fail} -body {
    set dir [kosta_test::scratch independent-garbled]
    foreach file {ac_raw.txt op_raw.txt} { file copy [file join $sch_dir $file] $dir }
    kosta::write_file [file join $dir ac_raw.txt] "1.0 1.0e4 x\n"
    recompute $dir
} -returnCodes error -match glob -result {*not a number row*}

test independent-missing-raw-1 {a missing raw data file makes recompute_figures.py fail} -body {
    recompute [kosta_test::scratch independent-missing]
} -returnCodes error -match glob -result {*ac_raw.txt: raw data file is missing*}

test independent-missing-raw-2 {a run folder without one bench's raw data makes recompute_figures.py fail, not skip it} -body {
    set dir [kosta_test::scratch independent-missing-noise]
    foreach file [glob -directory $sch_dir *] { file copy $file $dir }
    file delete [file join $dir noise_raw.txt]
    recompute $dir
} -returnCodes error -match glob -result {*noise_raw.txt: raw data file is missing*}

cleanupTests
