# Every figure the benches report, schematic (sch) and extracted (pex), at two
# corners of spec/conditions.tcl, on every design of kosta_test::designs (one
# per variants/*.tcl: line_drive_5p and sc_buffer_1p), held against a second
# simulation that reaches the same figure by another method: the decks in
# tests/cases/independent/ (run here in a run folder of their own per design,
# view and corner, written by kosta::sim::prepare_run) and
# tests/independent_figures.py, which computes each figure from the raw data
# the decks write (wrdata).
#
# Corners (the project's issue: each figure keeps its independent simulation
# at typical and at one extreme corner at least): tt (mos_tt, res_typ,
# cap_typ, 27 C) and ff_125 (mos_ff, res_bcs, cap_bcs, 125 C). The other nine
# corners are not held here. Each design's flow (netlist, sim, layout, pex)
# runs on a repository copy of its own with KOSTA_CORNERS set to these two, so
# that the copy's sim and pex stages run only them; the two designs' chains
# run side by side, each with its share of the worker count (KOSTA_JOBS), and
# then both designs' decks run in one pool. The project figures are each
# copy's figures.tcl per view and corner, and kosta::sim::read_figures
# confirms that they were made from the same netlist (path and CRC) that the
# decks here simulate. Each decks' run folder must hold the same setup.spice
# as the bench run folder of its design, view and corner, so that a pair
# cannot compare two corners or two loads.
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
# line_drive_5p's load resistor (RL 5 kOhm from out to vss beside CL 5 pF, in
# setup.spice's load subcircuit; sc_buffer_1p has none) is in every deck whose
# bench places the load, and in no other. What it changes, deck by deck (the
# decks were read; the figures are those of the last run):
# - supply_tran, settling_gear, noise_log: the bench's circuit, RL included:
#   its 120 uA at the 0.6 V rest level is drawn from vdd in both, its thermal
#   noise is in both integrals. Nothing in the method.
# - dc_servo, ugf_inn_drive: the servo holds out at vcm, the bench at vcm
#   minus the offset (0.45 mV at tt, 0.61 mV at ff_125: RL draws 90 / 120 nA
#   less of its 120 uA there). Both take the gains at their level with RL and
#   CL in place; dc_gain agreed within 2.3e-4, ugf within 9.6e-4.
# - loop_closed: RL is part of the load admittance i(load)/v(out) that the
#   script measures and puts into the return ratio; no load is assumed.
# - psrr_closed: RL loads out in the closed loop as in the bench; as a
#   divider at the amplifier's output it scales A and Avdd alike (read from
#   the circuit), and their ratio is the figure.
# - zout_force: both give the impedance at out with the load in parallel, RL
#   included (5 kOhm against 4.6 Ohm at 1 kHz); the 1 F is open at DC, so the
#   operating point is the bench's.
# - swing_servo: unloaded, as benches/swing.spice; RL changes nothing.
# Its settling edges: the larger edge is the rising input edge (the output
# falls) at tt and the falling one at ff_125, the edges 4.3 to 7.7 % apart at
# every view and corner. Its largest ratio to a tolerance, settling_fall at
# pex/tt (1.04 %), is the final value read at the end of the hold: on the
# bench's own waveform the edge takes 37.34 ns with the final value one window
# after the edge and 36.95 ns with it two windows after, on the Gear run
# 37.35 / 36.96 ns.
#
# Largest disagreement per pair in the last run of this file, over sch and pex
# at both corners (relative for rel and step pairs; dB or degrees for abs),
# and its ratio to the tolerance:
#   pair                tolerance   line_drive_5p          sc_buffer_1p
#   supply_current      rel  1e-4   5.9e-7    0.006        8.4e-7    0.008
#   dc_gain             rel  0.01   2.3e-4    0.023        2.3e-3    0.227
#   cmrr_dc             abs  0.03   0.0099    0.330        0.0054    0.180
#   psrr_dc             abs  0.03   0.0069    0.231        0.0040    0.133
#   ugf                 rel  0.07   9.6e-4    0.014        0.0108    0.155
#   phase_margin        abs  0.5    0.0149    0.030        0.0143    0.029
#   loop_crossover      rel  0.01   5.4e-4    0.053        4.9e-4    0.049
#   gain_margin         abs  0.2    0.0084    0.042        0.0058    0.029
#   phase_margin_res    abs  0.5    0.0282    0.056        0.102     0.205
#   loop_crossover_res  rel  0.01   5.3e-4    0.053        9.2e-4    0.092
#   gain_margin_res     abs  0.2    0.0270    0.135        0.0387    0.194
#   settling_rise       rel  0.02   3.5e-3    0.177        5.7e-3    0.283
#   settling_fall       rel  0.02   0.0104    0.522        8.2e-3    0.412
#   settling_0p1        rel  0.02   3.5e-3    0.177        8.2e-3    0.412
#   output_step_rise    step 1e-3   3.4e-5    0.034        4.3e-5    0.043
#   output_step_fall    step 1e-3   2.1e-5    0.021        2.6e-5    0.026
#   psrr_50k            abs  0.02   0.0044    0.218        0.0017    0.084
#   zout_1k             rel  2e-4   1.8e-6    0.009        3.0e-6    0.015
#   zout_1meg           rel  2e-4   1.9e-5    0.095        3.5e-5    0.175
#   zout_10meg          rel  2e-4   2.3e-5    0.115        9.5e-6    0.047
#   noise_rms           rel  1e-4   2.6e-6    0.026        2.1e-6    0.021
#   swing_low           rel  5e-3   1.0e-4    0.020        1.1e-4    0.023
#   swing_high          rel  5e-3   6.8e-5    0.014        3.2e-5    0.006
# No pair fails on either design.
#
# Not held here: settle_drift_rise/_fall (the bench's own check of its final
# value). Printed by the script but gating nothing:
# - the loop gain estimated from the input run alone as T = -H/(1+H)
#   (*_simple). With the capacitive network it does not agree: the
#   feed-forward from in through Cin and Cf to out dominates H from ~100 MHz
#   up, so the phase never reaches -180 (no gain margin) and on sc_buffer_1p
#   at tt it gave PM 59.4 / 57.6 deg and crossover 88.6 / 73.6 MHz (sch /
#   pex, the extracted netlist before its capacitance change) against the
#   bench's 74.8 / 69.4 deg and 74.2 / 64.7 MHz. With the resistive network
#   it gave the phase margin within 0.03 deg but the crossover 3-4 % low and
#   the gain margin 0.4-0.5 dB low. Hence the 2-port method above.
# - 1/(beta |v(out)/v(vdd)|) with beta = 1/2 (psrr_50k_beta_cap, _res): the
#   closed-loop supply rejection, which includes vdd coupled into the
#   high-impedance inn node (M1's gate-to-body capacitance, body on vdd); on
#   sc_buffer_1p at tt it gave about 31 dB (capacitive network) and 81 dB
#   (resistive) at 50 kHz, and is not the bench's open-loop PSRR+ (about 101
#   dB).
#
# Tolerances (set pairs, below) come from the agreement that runs of this file
# measured on sc_buffer_1p in both views at both corners; one tolerance per
# pair serves both corners and both designs (none was changed when
# line_drive_5p was added). Each was at least 5 times the largest disagreement
# seen when it was set; in the last run (table above) the ratio was above 0.2
# on line_drive_5p for cmrr_dc, psrr_dc, psrr_50k and settling_fall, and on
# sc_buffer_1p for dc_gain, phase_margin_res, settling_rise, settling_fall
# and settling_0p1, at most 0.52. Each is small enough that a factor of 2, the pairs swapped (swing_low/swing_high,
# psrr_dc/psrr_50k), a swapped sense, a swapped edge, min for max and tt's
# figures reported as ff_125's are caught; the tests below feed such project
# figures to the comparison, per design, view and corner. A swap of the two
# edges' settling times alone is caught only where the edges differ by more
# than the tolerance: in the last run on line_drive_5p at every view and
# corner (4.3 to 7.7 % apart), on sc_buffer_1p at all but sch/tt (0.09 %
# apart there); the sign of each edge's output step catches a whole edge
# swapped, and settling_0p1 reported as the smaller edge is caught everywhere
# by the check that it is the larger of the project's own edges.
source [file join [file dirname [file normalize [info script]]] common.tcl]

# Every design: one per variants/*.tcl.
set designs [kosta_test::designs]
# The checks of the scripts' own failures run on one design's raw files: the
# one with a specification of its own, on which the tolerances were set.
set machinery_design sc_buffer_1p
set views {sch pex}
# The typical corner and one extreme corner (see the head of this file).
set corners {tt ff_125}
set decks_dir [file join $kosta_test_root tests cases independent]
set script [file join $kosta_test_root tests independent_figures.py]
# ngspice processes at once: KOSTA_JOBS, as the flow's own worker pool (the
# machine's cores are shared with other runs; each ngspice keeps one thread).
set deck_limit [kosta::pool::width]

# Pair: figure, kind, tolerance. rel: |project - independent| <= tol |independent|;
# abs: |project - independent| <= tol (dB, degrees); step: rel and the same sign.
# Below the table: the largest disagreement that runs of this file measured on
# sc_buffer_1p, sch and pex, at tt and at ff_125 (relative, or absolute in dB /
# degrees), when the tolerances were set; the last run's, per design, are in
# the head of this file.
set pairs {
    supply_current     rel  1e-4
    dc_gain            rel  0.01
    cmrr_dc            abs  0.03
    psrr_dc            abs  0.03
    ugf                rel  0.07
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
# Measured on sc_buffer_1p, largest of sch and pex over two runs (the
# extracted netlist changed between them), tt / ff_125: supply_current 4.4e-7 / 4.6e-7; dc_gain 1.0e-3 /
# 2.0e-3 (out at vcm in dc_servo, at vcm minus the offset in the bench: 0.38
# mV at tt, 0.50 mV at ff_125 on sch); cmrr_dc 0.0030 / 0.0050 dB; psrr_dc
# 0.0015 / 0.0041 dB; ugf 1.28e-2 / 1.03e-2 (driving inn instead of inp: the
# same deck driving inp gave 197.75 MHz against the bench's 197.85 MHz on sch
# at tt); phase_margin 0.019 / 0.013 deg; loop_crossover 4.9e-4 / 2.9e-4;
# gain_margin 0.0071 / 0.0049 dB; phase_margin_res 0.087 / 0.070 deg;
# loop_crossover_res 9.4e-4 / 8.3e-4; gain_margin_res 0.031 / 0.035 dB;
# settling_rise 2.4e-3 / 1.9e-3; settling_fall and settling_0p1 3.9e-3 /
# 3.2e-3; output steps 5.3e-5 / 4.7e-5; psrr_50k 0.0010 / 0.0010 dB; zout
# 2.8e-5 / 3.0e-5; noise_rms 1.1e-6 / 2.4e-6; swing 1.1e-4 / 5.8e-5. Each
# tolerance was at least 5 times these. Raised when the corners were added:
# cmrr_dc and psrr_dc from 0.02 to 0.03 dB (0.02 dB was under 5 times the
# ff_125 disagreements), ugf from 0.05 to 0.07 (1.03e-2 at ff_125, 1.28e-2 on
# the changed extracted netlist at tt). With dc_servo's target moved to the
# bench's out level (vcm - 0.50 mV), sch at ff_125 gave dc_gain 2.6e-4,
# cmrr_dc 0.0037 dB and psrr_dc 0.0030 dB: the offset explains the DC gain's
# share; the rest is of the size of the central differences' own step
# dependence (cmrr_dc_wide differs from cmrr_dc by 0.0053 dB there). In the
# last run, tt / ff_125, psrr_dc and psrr_50k differed by 0.36 / 0.22 dB on
# sch and 0.75 / 0.39 dB on pex on line_drive_5p, 0.16 / 0.13 and 0.30 / 0.26
# dB on sc_buffer_1p; the two edges' settling times by 4.4 / 6.3 % (sch) and
# 4.3 / 7.7 % (pex) on line_drive_5p, 0.09 / 42 % and 7.0 / 5.3 % on
# sc_buffer_1p; swing_low and swing_high by 10 / 12 % on line_drive_5p, 2.6 /
# 4.0 % on sc_buffer_1p.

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

# --- the flow on copies, side by side -----------------------------------------

# Runs each design's stages in order on its own copy (whatever a stage's exit
# code), the designs' chains side by side. The sim and pex stages run their
# corners in the flow's own worker pool, each chain's KOSTA_JOBS its share of
# deck_limit, so that the chains together run no more ngspice at once than
# the decks do. Returns {design {stage {code output}}}.
proc run_flows {copies stages} {
    set ::flow_results [dict create]
    set ::flows_running 0
    set jobs [expr {max(1, $::deck_limit / [dict size $copies])}]
    dict for {design copy} $copies { start_stage $copy $design $jobs $stages }
    while {$::flows_running} { vwait ::flows_running }
    return $::flow_results
}

proc start_stage {copy design jobs stages} {
    set rest [lassign $stages stage]
    set command [list env KOSTA_BUILD=[file join $copy build] KOSTA_JOBS=$jobs \
        tclsh [file join $copy bin kosta] $stage $design]
    set chan [open |[concat $command {2>@1}] r]
    fconfigure $chan -blocking 0
    set ::stage_text($design) ""
    incr ::flows_running
    fileevent $chan readable [list stage_output $chan $copy $design $jobs $stage $rest]
}

# At a stage's end: records its exit code and output, starts the next stage.
proc stage_output {chan copy design jobs stage rest} {
    append ::stage_text($design) [read $chan]
    if {![eof $chan]} return
    fileevent $chan readable {}
    fconfigure $chan -blocking 1
    set code 0
    if {[catch {close $chan} message options]} {
        set errorcode [dict get $options -errorcode]
        set code [expr {[lindex $errorcode 0] eq "CHILDSTATUS" ? [lindex $errorcode 2] : 255}]
    }
    dict set ::flow_results $design $stage [list $code $::stage_text($design)]
    if {[llength $rest]} { start_stage $copy $design $jobs $rest }
    incr ::flows_running -1
}

set started [clock seconds]
set copies [dict create]
foreach design $designs { dict set copies $design [kosta_test::copy_repo independent-$design] }
# The copies' sim and pex stages run the two corners only (a full corner set
# costs about 11 x 60 CPU-s per design); KOSTA_CORNERS is put back afterwards.
set had_corners [info exists ::env(KOSTA_CORNERS)]
if {$had_corners} { set saved_corners $::env(KOSTA_CORNERS) }
set ::env(KOSTA_CORNERS) $corners
set flow_results [run_flows $copies {netlist sim layout pex}]
if {$had_corners} { set ::env(KOSTA_CORNERS) $saved_corners } else { unset ::env(KOSTA_CORNERS) }
set flow_failures [dict create]
foreach design $designs {
    dict set flow_failures $design {}
    dict for {stage result} [dict get $flow_results $design] {
        lassign $result code output
        if {$code} {
            puts "$design: stage $stage failed on the copy: $output"
            dict lappend flow_failures $design $stage
        }
    }
}
puts "independent: flow on the copies ($designs; $corners) took [expr {[clock seconds] - $started}] s, side by side"

proc copy_build {design} { return [file join [dict get $::copies $design] build] }

# Project figures per design, view and corner, and whether they belong to the
# view's current netlist.
set project [dict create]
set provenance [dict create]
foreach design $designs {
    foreach view $views {
        foreach corner $corners {
            if {![catch {kosta_test::with_build [copy_build $design] { kosta::sim::read_figures $design $view $corner }} read]} {
                dict set project $design $view $corner [lindex $read 0]
                dict set provenance $design $view $corner [lindex $read 1]
            } else {
                dict set project $design $view $corner [dict create]
                dict set provenance $design $view $corner "figures not readable: $read"
            }
        }
    }
}

# --- the decks ------------------------------------------------------------------

# A run folder per design, view and corner for the independent decks.
set decks [lsort [glob -directory $decks_dir -tails *.spice]]
# Longest first, so that the pool stays full (on the extracted netlist
# swing_servo takes about 17 s, settling_gear 14 s, dc_servo 4 s).
set order {swing_servo.spice settling_gear.spice dc_servo.spice}
set decks [concat $order [lmap d $decks {if {$d in $order} continue; set d}]]
set run_dirs [dict create]
foreach design $designs {
    set variant [kosta::load_variant $design]
    foreach view $views {
        set netlist [kosta_test::with_build [copy_build $design] { kosta::sim::view_netlist $design $view }]
        foreach corner $corners {
            set dir [kosta_test::scratch independent-run-$design-$view-$corner]
            dict set run_dirs $design $view $corner $dir
            kosta::sim::prepare_run $dir $design $variant $corner $netlist
            foreach deck $decks { file copy -force [file join $decks_dir $deck] $dir }
        }
    }
}
# Both designs' decks in one pool.
set jobs {}
foreach deck $decks {
    foreach design $designs {
        foreach view {pex sch} {
            foreach corner $corners { lappend jobs [list [dict get $run_dirs $design $view $corner] $deck] }
        }
    }
}
set started [clock seconds]
set deck_status [run_decks $jobs $deck_limit]
puts "independent: [llength $jobs] decks took [expr {[clock seconds] - $started}] s, $deck_limit at once"

set independent [dict create]
set script_errors [dict create]
foreach design $designs {
    foreach view $views {
        foreach corner $corners {
            if {[catch {independent_figures [dict get $run_dirs $design $view $corner]} figures]} {
                dict set script_errors $design $view $corner $figures
                set figures [dict create]
            }
            dict set independent $design $view $corner $figures
        }
    }
}

# The largest disagreement of each pair per design over the views and
# corners, printed beside its tolerance (relative for rel and step pairs,
# absolute for abs) and as a fraction of it.
foreach design $designs {
    foreach {name kind tolerance} $pairs {
        set largest -1
        set where ""
        foreach view $views {
            foreach corner $corners {
                if {![dict exists $project $design $view $corner $name] || ![dict exists $independent $design $view $corner $name]} continue
                set a [dict get $project $design $view $corner $name]
                set b [dict get $independent $design $view $corner $name]
                set diff [expr {abs($a - $b)}]
                if {$kind ne "abs" && $b != 0} { set diff [expr {$diff / abs($b)}] }
                if {$diff > $largest} { set largest $diff; set where $view/$corner }
            }
        }
        if {$largest >= 0} {
            puts [format "independent: %s largest disagreement %-18s %.3g (%s, tolerance %g, ratio %.3f) at %s" \
                $design $name $largest $kind $tolerance [expr {$largest / $tolerance}] $where]
        }
    }
}

# --- tests --------------------------------------------------------------------

foreach design $designs {
    test independent-flow-$design "$design: the flow ran on its copy: netlist, sim, layout, pex" -body {
        dict get $flow_failures $design
    } -result {}
}

foreach design $designs {
    foreach view $views {
        foreach corner $corners {
            set at "$design $view $corner"
            set tag $view-$corner-$design
            test independent-provenance-$tag "$at: the project figures were made from the netlist the independent decks simulate (path and CRC)" -body {
                dict get $provenance $design $view $corner
            } -result {}

            # Both run folders' setup.spice come from kosta::sim::setup_text; equal
            # text means the same sections, temperature, conditions and load, and
            # its .lib and .temp lines must be the corner's of spec/conditions.tcl.
            test independent-setup-$tag "$at: the decks ran with the bench run folder's setup.spice, which loads the corner's sections and temperature" -body {
                set bench_setup [kosta::read_file [file join [copy_build $design] $design sim $view $corner setup.spice]]
                set deck_setup [kosta::read_file [file join [dict get $run_dirs $design $view $corner] setup.spice]]
                set sections [kosta::sim::corner $corner]
                set problems {}
                if {$bench_setup ne $deck_setup} { lappend problems "setup.spice differs between the bench and deck run folders" }
                foreach {key library} {mos cornerMOShv.lib res cornerRES.lib cap cornerCAP.lib} {
                    set line ".lib $library [dict get $sections $key]"
                    if {[lsearch -exact [split $deck_setup \n] $line] < 0} { lappend problems "no line '$line'" }
                }
                if {[lsearch -exact [split $deck_setup \n] ".temp [dict get $sections temp]"] < 0} {
                    lappend problems "no line '.temp [dict get $sections temp]'"
                }
                set problems
            } -result {}

            test independent-decks-$tag "$at: every independent deck exits 0 and its log shows no ngspice failure" -body {
                set problems {}
                set dir [dict get $run_dirs $design $view $corner]
                foreach deck $decks {
                    set status [dict get $deck_status [file join $dir $deck]]
                    if {$status ne "0"} { lappend problems "$deck exited $status" }
                    set log [file join $dir [file rootname $deck].log]
                    if {![file readable $log]} { lappend problems "$deck: no log"; continue }
                    set failure [kosta::sim::failure_line [kosta::read_file $log]]
                    if {$failure ne ""} { lappend problems "$deck: $failure" }
                }
                set problems
            } -result {}

            test independent-script-$tag "$at: independent_figures.py computes every figure from the decks' raw data" -body {
                if {[dict exists $script_errors $design $view $corner]} { return [dict get $script_errors $design $view $corner] }
                set missing {}
                foreach {name kind tolerance} $pairs {
                    if {![dict exists $independent $design $view $corner $name]} { lappend missing $name }
                }
                set missing
            } -result {}

            foreach {name kind tolerance} $pairs {
                test independent-$view-$corner-$name-$design "$at: project $name agrees with the independent figure ($kind tolerance $tolerance)" -body {
                    set found {}
                    foreach item [disagreements [dict get $project $design $view $corner] [dict get $independent $design $view $corner]] {
                        if {[lindex $item 0] eq $name} { lappend found [lindex $item 1] }
                    }
                    set found
                } -result {}
            }

            test independent-settling-larger-edge-$tag "$at: project settling_0p1 is the larger of its two edges" -body {
                set p [dict get $project $design $view $corner]
                expr {[dict get $p settling_0p1] == max([dict get $p settling_rise], [dict get $p settling_fall])}
            } -result 1

            test independent-dc-tolerance-$tag "$at: the DC-servo figures move by less than $loose_fraction of their tolerance at the looser solver tolerances and less than $wide_fraction at twice the step" -body {
                set problems {}
                set figures [dict get $independent $design $view $corner]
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
    }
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

# Run on every design: whether a change is caught depends on the design's own
# figures (how far apart its two edges, psrr_dc and psrr_50k, or its two
# swing levels are), not on the comparison alone.
foreach design $designs {
    foreach view $views {
        foreach corner $corners {
            set at "$design $view $corner"
            set tag $view-$corner-$design
            set p [dict get $project $design $view $corner]
            set i [dict get $independent $design $view $corner]

            test independent-catches-doubled-$tag "$at: each project figure doubled (and each dB figure raised by 6.02 dB) is caught, and only that figure" -body {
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

            test independent-catches-halved-$tag "$at: each project figure halved is caught" -body {
                set problems {}
                foreach {name kind tolerance} $pairs {
                    set changed [expr {0.5 * [dict get $p $name]}]
                    lappend problems {*}[catch_problems $p $i [list $name $changed] [expected_flags $p $name $changed]]
                }
                set problems
            } -result {}

            test independent-catches-swing-swap-$tag "$at: swing_low and swing_high swapped are caught" -body {
                catch_problems $p $i [list swing_low [dict get $p swing_high] swing_high [dict get $p swing_low]] {swing_low swing_high}
            } -result {}

            test independent-catches-psrr-swap-$tag "$at: psrr_dc and psrr_50k swapped are caught" -body {
                catch_problems $p $i [list psrr_dc [dict get $p psrr_50k] psrr_50k [dict get $p psrr_dc]] {psrr_dc psrr_50k}
            } -result {}

            test independent-catches-edge-swap-$tag "$at: the two edges swapped (settling time and output step of each) are caught by the steps' signs" -body {
                set swapped [list \
                    settling_rise [dict get $p settling_fall] settling_fall [dict get $p settling_rise] \
                    output_step_rise [dict get $p output_step_fall] output_step_fall [dict get $p output_step_rise]]
                set flagged [flagged_names [disagreements [dict replace $p {*}$swapped] $i]]
                list [expr {"output_step_rise" in $flagged}] [expr {"output_step_fall" in $flagged}]
            } -result {1 1}

            test independent-catches-step-sign-$tag "$at: output steps of the wrong sign (inverted, or unsigned) are caught" -body {
                concat \
                    [catch_problems $p $i [list output_step_rise [expr {-[dict get $p output_step_rise]}] \
                        output_step_fall [expr {-[dict get $p output_step_fall]}]] {output_step_rise output_step_fall}] \
                    [catch_problems $p $i [list output_step_rise [expr {abs([dict get $p output_step_rise])}] \
                        output_step_fall [expr {abs([dict get $p output_step_fall])}]] {output_step_rise}]
            } -result {}

            test independent-catches-min-for-max-$tag "$at: settling_0p1 reported as the smaller edge is caught" -body {
                set smaller [expr {min([dict get $p settling_rise], [dict get $p settling_fall])}]
                catch_problems $p $i [list settling_0p1 $smaller] {settling_0p1}
            } -result {}

            test independent-catches-sense-$tag "$at: swapped senses are caught: swing_high from vss instead of from vdd, CMRR and PSRR+ as Acm/Adm and Avdd/Adm (negative dB), phase at crossover instead of the margin, gain margin negated" -body {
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

            test independent-catches-missing-$tag "$at: a project figure that is missing is caught" -body {
                set flagged [flagged_names [disagreements [dict remove $p noise_rms] $i]]
                expr {"noise_rms" in $flagged}
            } -result 1
        }

        # One corner's figures reported as the other's (a corner that ran as
        # the other, or a mix-up of run folders) must be caught, by every pair
        # whose independent figures at the two corners differ by more than
        # twice its tolerance. Which pairs those are is read from each
        # design's data. In the last run, on both designs: all but the two
        # output steps (set by the input step and the gain of -1) on sch; on
        # pex also not settling_fall on line_drive_5p (independent 36.96 /
        # 36.91 ns) and not settling_rise on sc_buffer_1p (19.99 / 19.44 ns).
        foreach {from to} [list [lindex $corners 0] [lindex $corners 1] [lindex $corners 1] [lindex $corners 0]] {
            test independent-catches-corner-$view-$from-as-$to-$design "$design $view: the project figures of $from reported as those of $to are caught, by every pair that tells the two corners apart" -body {
                set separated {}
                foreach {name kind tolerance} $pairs {
                    set a [dict get $independent $design $view $from $name]
                    set b [dict get $independent $design $view $to $name]
                    if {[pair_problem $kind [expr {2 * $tolerance}] $a $b] ne ""} { lappend separated $name }
                }
                set flagged [flagged_names [disagreements [dict get $project $design $view $from] [dict get $independent $design $view $to]]]
                set missed [lmap name $separated { if {$name in $flagged} continue; set name }]
                set together [lmap {name kind tolerance} $pairs { if {$name in $separated} continue; set name }]
                puts "independent: $design $view $from as $to: [llength $separated] pairs tell the corners apart (not: $together), [llength $flagged] flag it"
                list [expr {[llength $flagged] > 0}] $missed
            } -result {1 {}}
        }
    }
}

# --- the script's own failures (on machinery_design's raw files) ---------------

# Raw files of machinery_design's schematic run at tt, copied into a scratch
# folder, one spoiled.
proc spoiled_run {name spoil} {
    set dir [kosta_test::scratch independent-$name]
    set source [dict get $::run_dirs $::machinery_design sch tt]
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
# The figures of recomputed_figures re-read from the benches' raw data, on
# every design at both corners, with other post-processing (log-log
# interpolation for the crossover, the vdd branch current read raw and, on
# the schematic, KCL at vdd over the PMOS drain currents); 1 % catches a
# factor of 2, a swapped figure and a wrong sense.
proc bench_dir {design view corner} {
    return [file join [copy_build $design] $design sim $view $corner]
}

foreach design $designs {
    foreach view $views {
        foreach corner $corners {
            test independent-recompute-$view-$corner-$design "$design $view $corner: project figures agree with recompute_figures.py within 1 %" -body {
                recompute_disagreements [dict get $project $design $view $corner] [recompute [bench_dir $design $view $corner]]
            } -result {}
        }
    }
    # line_drive_5p's load resistor draws its current from vdd through M8, so
    # it is in both the supply current and the sum.
    foreach corner $corners {
        test independent-sch-kcl-$corner-$design "$design sch $corner: the supply current agrees with KCL at vdd within 1 %" -body {
            set value [dict get $project $design sch $corner supply_current]
            set kcl [dict get [recompute [bench_dir $design sch $corner]] supply_current_kcl]
            expr {abs($value - $kcl) <= $recompute_tolerance * abs($kcl)}
        } -result 1
    }
}

# The recompute's own failures, on machinery_design's schematic run at tt.
set sch_dir [bench_dir $machinery_design sch tt]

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
