# The benches themselves, run on an ideal op-amp whose figures are known in
# closed form (tests/cases/ideal_opamp.spice): a deck of benches/ is run
# unchanged (kosta::sim::run_bench; mismatch.spice as kosta::mc runs it, with
# -D mc_seed=N) in a run folder whose dut.spice wraps that ideal op-amp
# instead of the block. The closed-form figures are computed here in Tcl from
# the op-amp's parameters, with no ngspice. This checks each deck's circuit,
# its formula, its sense and its sweep, not the block.
#
# Decks run here: every deck that measures a figure. op (supply_current),
# ac_open_loop (dc_gain, ugf), loop_gain (phase_margin, loop_crossover,
# gain_margin, phase_margin_res), ac_cmrr (cmrr_dc), ac_psrr (psrr_dc,
# psrr_50k), zout (zout_1k, zout_1meg, zout_10meg), noise (noise_rms),
# swing (swing_low, swing_high) and offset_sys (offset_sys) are each held to
# a closed form; mismatch (offset and CMRR of one run) too; of settling, the output steps (within
# 1 % of the gain of -1's) and which edge settling_0p1 takes. Figures of these
# decks held to no closed form here: loop_crossover_res, gain_margin_res,
# settling_rise, settling_fall (only which is longer) and settle_drift_rise /
# _fall.
# Decks not run here: op_devices.spice (it reads the schematic's device
# currents by their names, which the ideal op-amp has not, and measures no
# figure; tests/recompute_figures.py reads its currents), and gmid_sweep.spice
# and passives.spice (single kit devices, no op-amp: lib/tables.tcl and
# lib/passives.tcl run them).
#
# Also: the settling figure is the worse edge in both orders, an untrusted
# final value fails the bench, and halving the settling bench's maximum step
# on the real schematic moves its figure by under 1 %; each deck reads its
# numerics (spec/conditions.tcl): a numeric changed in setup.spice changes the
# sweep's points, the transient's largest step, the solver, or the swing
# bench's search; and each deck is held to its conditions: a condition
# changed in setup.spice moves the figure to the closed form at the changed
# value (loop_gain: cnet, rres; zout: rnet, cnet, zout_f1..3; noise:
# noise_fstart, noise_fstop; ac_open_loop: low_freq; ac_psrr: psrr_freq;
# swing: swing_gain; settling: settle_band, step_low, step_high, step_start,
# settle_window, step_edge, trust_band; ac_psrr: low_freq too). Not held
# that way: the settling and noise decks' cnet and rnet (on the ideal op-amp
# without output resistance their figures do not depend on them; the decks
# read the same two parameters as loop_gain and zout), and low_freq in
# ac_cmrr and mismatch (the ideal op-amp's common-mode gain passes the same
# poles as its differential gain, so their ratio is flat in frequency);
# the unmet list names these.
source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval bench_test {
    variable pi 3.141592653589793
    variable defaults {a0 1e4 p1 10e3 p2 1e9 p3 10e9 acm 1 avdd 0 fz 1e6 dz 0
        vmin 0.02 vmax 3.22 irise 1 ifall 1 rn 1 isup 1e-3 rout 0 vmid 0.6 clamp 0}
}

# A run folder whose DUT is the ideal op-amp with the given parameters.
proc bench_test::ideal_run {name params} {
    variable defaults
    set params [dict merge $defaults $params]
    set dir [kosta_test::scratch bench-$name]
    set text [kosta::read_file [file join $::kosta_test_root tests cases ideal_opamp.spice]]
    # The parameter defaults are the two "+" lines after the .subckt line.
    set lines {}
    set skip 0
    foreach line [split $text \n] {
        if {[string match ".subckt *" $line]} {
            lappend lines $line "+ [join [lmap {k v} $params {string cat $k = $v}]]"
            set skip 1
            continue
        }
        if {$skip && [string match "+*" $line]} continue
        set skip 0
        lappend lines $line
    }
    set netlist [kosta::write_file [file join $dir ideal_opamp.spice] [join $lines \n]]
    kosta::sim::prepare_run $dir sc_buffer_1p [kosta::load_variant sc_buffer_1p] tt $netlist
    return $dir
}

# The conditions with the given ones replaced (a dict name -> value).
proc bench_test::conditions_with {changes} {
    set values [dict create]
    foreach {name value unit meaning} $kosta::conditions::bench { dict set values $name $value }
    return [dict merge $values $changes]
}

# Runs one bench of benches/ in the folder; returns its figures.
proc bench_test::run {dir bench} {
    kosta::sim::run_bench $dir $bench {}
}

# |A(f)| and its phase (rad) of the ideal op-amp (three poles, doublet off).
# double(): a frequency and a pole both written as integers (1 and 10) would
# divide as integers.
proc bench_test::gain_at {params f} {
    variable defaults
    set params [dict merge $defaults $params]
    set mag [dict get $params a0]
    set phase 0.0
    foreach p {p1 p2 p3} {
        set x [expr {double($f) / [dict get $params $p]}]
        set mag [expr {$mag / sqrt(1 + $x * $x)}]
        set phase [expr {$phase - atan($x)}]
    }
    return [list $mag $phase]
}

# The f in [lo, hi] (log bisection) where the expression script, called with
# f, changes sign.
proc bench_test::solve {lo hi script} {
    set s_lo [{*}$script $lo]
    for {set i 0} {$i < 200} {incr i} {
        set mid [expr {sqrt($lo * $hi)}]
        if {([{*}$script $mid] > 0) == ($s_lo > 0)} { set lo $mid } else { set hi $mid }
    }
    return [expr {sqrt($lo * $hi)}]
}

proc bench_test::loop_excess {params f} {
    lassign [gain_at $params $f] mag
    return [expr {$mag * 0.5 - 1}]
}

proc bench_test::phase_excess {params f} {
    variable pi
    lassign [gain_at $params $f] mag phase
    return [expr {$phase + $pi}]
}

# Closed form for the gain of -1 with equal network halves: T = A/2.
proc bench_test::loop_figures {params} {
    variable pi
    set fc [solve 1.0 1e12 [list bench_test::loop_excess $params]]
    lassign [gain_at $params $fc] mag phase
    set f180 [solve 1.0 1e12 [list bench_test::phase_excess $params]]
    lassign [gain_at $params $f180] mag180
    return [dict create phase_margin [expr {180 + $phase * 180 / $pi}] loop_crossover $fc \
        gain_margin [expr {-20 * log10($mag180 * 0.5)}]]
}

proc bench_test::close {a b tolerance} {
    return [expr {abs($a - $b) <= $tolerance * abs($b)}]
}

# --- loop gain --------------------------------------------------------------

set loop_params {a0 1e4 p1 10e3 p2 100e6 p3 1e9}
set loop_dir [bench_test::ideal_run loop $loop_params]
set loop_figures [bench_test::run $loop_dir loop_gain]
set loop_expected [bench_test::loop_figures $loop_params]

test bench-loop-pm-1 {loop_gain.spice on the ideal op-amp: phase margin within 0.3 degrees of the closed form} -body {
    set got [dict get $loop_figures phase_margin]
    set want [dict get $loop_expected phase_margin]
    list [expr {abs($got - $want) <= 0.3}] [format %.2f $want]
} -match glob -result {1 *}

test bench-loop-fc-1 {loop_gain.spice on the ideal op-amp: loop crossover within 1 % of the closed form} -body {
    bench_test::close [dict get $loop_figures loop_crossover] [dict get $loop_expected loop_crossover] 0.01
} -result 1

test bench-loop-gm-1 {loop_gain.spice on the ideal op-amp: gain margin within 0.3 dB of the closed form} -body {
    expr {abs([dict get $loop_figures gain_margin] - [dict get $loop_expected gain_margin]) <= 0.3}
} -result 1

test bench-loop-res-1 {the resistive network gives the same loop on an ideal op-amp (no input capacitance): same phase margin} -body {
    expr {abs([dict get $loop_figures phase_margin_res] - [dict get $loop_expected phase_margin]) <= 0.3}
} -result 1

test bench-loop-sense-1 {a second pole twice as far out raises the phase margin, as the closed form does} -body {
    set params [dict replace $loop_params p2 200e6]
    set figures [bench_test::run [bench_test::ideal_run loop-p2x2 $params] loop_gain]
    set want [dict get [bench_test::loop_figures $params] phase_margin]
    list [expr {[dict get $figures phase_margin] > [dict get $loop_figures phase_margin] + 5}] \
         [expr {abs([dict get $figures phase_margin] - $want) <= 0.3}]
} -result {1 1}

# --- op, CMRR, PSRR+ -----------------------------------------------------------

test bench-op-1 {op.spice on the ideal op-amp: supply current = isup + the 10 uA reference} -body {
    set figures [bench_test::run [bench_test::ideal_run op {isup 1e-3}] op]
    bench_test::close [dict get $figures supply_current] 1.01e-3 1e-6
} -result 1

test bench-cmrr-1 {ac_cmrr.spice on the ideal op-amp: 20 log10(a0/acm), and a larger acm lowers it} -body {
    set a [dict get [bench_test::run [bench_test::ideal_run cmrr-a {acm 1}] ac_cmrr] cmrr_dc]
    set b [dict get [bench_test::run [bench_test::ideal_run cmrr-b {acm 10}] ac_cmrr] cmrr_dc]
    list [expr {abs($a - 80.0) <= 0.05}] [expr {abs($b - 60.0) <= 0.05}]
} -result {1 1}

test bench-psrr-1 {ac_psrr.spice on the ideal op-amp: |A(f)|/avdd at DC and at 50 kHz, not swapped} -body {
    set params {a0 1e4 p1 10e3 avdd 0.1}
    set figures [bench_test::run [bench_test::ideal_run psrr $params] ac_psrr]
    lassign [bench_test::gain_at $params 1.0] a_dc
    lassign [bench_test::gain_at $params 50e3] a_50k
    list [expr {abs([dict get $figures psrr_dc] - 20 * log10($a_dc / 0.1)) <= 0.05}] \
         [expr {abs([dict get $figures psrr_50k] - 20 * log10($a_50k / 0.1)) <= 0.05}] \
         [expr {[dict get $figures psrr_dc] > [dict get $figures psrr_50k] + 10}]
} -result {1 1 1}

# --- open loop, output impedance, mismatch run ------------------------------------
# Agreement in a run of this file (sc_buffer_1p's load, in the change that
# added these tests): dc_gain within 3e-6 of the closed form (the bench prints
# 6 digits), ugf within 1.1e-4, each zout within 1.7e-6, the mismatch run's
# offset within 3e-9 and its CMRR within 1e-4 dB. Each tolerance below is
# far under a factor of 2 and under the gap to the figure at another of the
# bench's frequencies.

# |A(f)| - 1: positive below the unity-gain frequency.
proc bench_test::unity_excess {params f} {
    lassign [gain_at $params $f] mag
    return [expr {$mag - 1}]
}

# Closed form of ac_open_loop.spice: v(out) is A(f) (acm 0: a common-mode gain
# would add acm/2 to the gain from inp alone). The 1 GH / 1 F loop returns
# 1 / (w^2 L C - 1) of v(out) to inn, 2.5e-11 at 1 Hz, which moves the gain
# by a0 x 2.5e-11 of itself (2.5e-7 at a0 1e4): left out. dc_gain is
# |A(low_freq)|, ugf the frequency where |A| falls to 1.
proc bench_test::open_loop_expected {params} {
    set low [dict get $kosta::conditions::bench low_freq]
    lassign [gain_at $params $low] dc_gain
    return [dict create dc_gain $dc_gain ugf [solve $low 1e10 [list bench_test::unity_excess $params]]]
}

# p1 at 10 Hz puts low_freq on the first pole's shoulder (|A(1 Hz)| =
# a0 / sqrt(1.01)), so a gain read at another frequency than low_freq is off:
# at twice low_freq by 1.5 %, 15 times the tolerance.
set open_loop_params {a0 1e4 p1 10 p2 1e6 p3 10e9 acm 0}
set open_loop_figures [bench_test::run [bench_test::ideal_run open-loop $open_loop_params] ac_open_loop]
set open_loop_expected [bench_test::open_loop_expected $open_loop_params]

test bench-open-loop-1 {ac_open_loop.spice on the ideal op-amp: dc_gain within 0.1 % of |A(low_freq)| (and |A| at twice low_freq 1.5 % away), ugf within 1 % of the closed form} -body {
    lassign [bench_test::gain_at $open_loop_params [expr {2 * [dict get $kosta::conditions::bench low_freq]}]] gain_2x
    list [bench_test::close [dict get $open_loop_figures dc_gain] [dict get $open_loop_expected dc_gain] 0.001] \
         [expr {!([bench_test::close $gain_2x [dict get $open_loop_expected dc_gain] 0.01])}] \
         [bench_test::close [dict get $open_loop_figures ugf] [dict get $open_loop_expected ugf] 0.01]
} -result {1 1 1}

test bench-open-loop-sense-1 {a0 doubled: dc_gain and ugf rise by about 2, each to its closed form} -body {
    set params [dict replace $open_loop_params a0 2e4]
    set figures [bench_test::run [bench_test::ideal_run open-loop-a0x2 $params] ac_open_loop]
    set want [bench_test::open_loop_expected $params]
    list [expr {[dict get $figures dc_gain] > 1.9 * [dict get $open_loop_figures dc_gain]}] \
         [expr {[dict get $figures ugf] > 1.9 * [dict get $open_loop_figures ugf]}] \
         [bench_test::close [dict get $figures dc_gain] [dict get $want dc_gain] 0.001] \
         [bench_test::close [dict get $figures ugf] [dict get $want ugf] 0.01]
} -result {1 1 1 1}

# Closed form of zout.spice on the ideal op-amp: 1 A into out meets the
# op-amp's output, -A(f) v(inn) behind rout + 1e-6 ohm with v(inn) = v(out)/2
# (equal network halves to inp's AC ground), the variant's load, and the
# network, two halves of rnet || cnet in series:
# Zout = 1 / ((1 + A/2) / Ro + 1/RL + j w CL + 1/(2 rnet) + j w cnet/2) (acm 0).
proc bench_test::zout_expected {params f {conditions ""}} {
    variable defaults
    variable pi
    if {$conditions eq ""} { set conditions [conditions_with {}] }
    set params [dict merge $defaults $params]
    set variant [kosta::load_variant sc_buffer_1p]
    set w [expr {2 * $pi * $f}]
    set ro [expr {[dict get $params rout] + 1e-6}]
    set rnet [dict get $conditions rnet]
    set cnet [dict get $conditions cnet]
    lassign [gain_at $params $f] mag phase
    set re [expr {(1 + $mag * cos($phase) / 2) / $ro + 1.0 / (2 * $rnet)}]
    set im [expr {($mag * sin($phase) / 2) / $ro + $w * [dict get $variant load_c] + $w * $cnet / 2}]
    if {[dict get $variant load_r] ne "none"} { set re [expr {$re + 1.0 / [dict get $variant load_r]}] }
    return [expr {1 / sqrt($re * $re + $im * $im)}]
}

# The three figures and their frequencies (spec/conditions.tcl).
set zout_at {zout_1k zout_f1 zout_1meg zout_f2 zout_10meg zout_f3}
# With rout 100 ohm and p1 10 kHz the three closed-form values are about
# 0.02, 2 and 20 ohm: at least 5 times apart, so any two swapped are off by
# far more than the 1 % tolerance.
set zout_params {a0 1e4 p1 10e3 p2 1e9 p3 10e9 acm 0 rout 100}
set zout_figures [bench_test::run [bench_test::ideal_run zout $zout_params] zout]

test bench-zout-1 {zout.spice on the ideal op-amp: zout_1k, zout_1meg and zout_10meg each within 1 % of the closed form at its own frequency; the closed forms at least 5 times apart} -body {
    set out {}
    set wanted {}
    foreach {name condition} $zout_at {
        set want [bench_test::zout_expected $zout_params [dict get $kosta::conditions::bench $condition]]
        lappend out [bench_test::close [dict get $zout_figures $name] $want 0.01]
        lappend wanted $want
    }
    lassign $wanted z1 z2 z3
    lappend out [expr {$z2 > 5 * $z1 && $z3 > 5 * $z2}]
} -result {1 1 1 1}

test bench-zout-sense-1 {rout doubled raises each of the three, each to its closed form} -body {
    set params [dict replace $zout_params rout 200]
    set figures [bench_test::run [bench_test::ideal_run zout-routx2 $params] zout]
    set out {}
    foreach {name condition} $zout_at {
        set want [bench_test::zout_expected $params [dict get $kosta::conditions::bench $condition]]
        lappend out [expr {[dict get $figures $name] > 1.5 * [dict get $zout_figures $name]}] \
            [bench_test::close [dict get $figures $name] $want 0.01]
    }
    set out
} -result {1 1 1 1 1 1}

# mismatch.spice on the ideal op-amp (no mismatch draw there: setseed and
# reset change nothing). Its output is vmid + a0 (vd + (acm/a0)(vc - vmid)),
# vd = v(inp) - v(inn), vc their mean. The bench holds inn at vcm and its
# servo (gain 1000) sets vd = -1000 (v(out) - vcm), so the offset is
# vd = (vcm - vmid)(1 - acm) / (a0 + acm/2 + 1/1000), of the sign of
# vcm - vmid; the CMRR is (a0 + acm/2) / acm (the servo moves it by about
# 0.002 dB at 1 Hz, as the deck's head says).
proc bench_test::mismatch_expected {params} {
    variable defaults
    set params [dict merge $defaults $params]
    dict with params {
        set vcm $kosta::conditions::common_mode
        set offset [expr {($vcm - $vmid) * (1 - $acm) / ($a0 + $acm / 2.0 + 1e-3)}]
        set cmrr [expr {20 * log10(($a0 + $acm / 2.0) / $acm)}]
    }
    return [list $offset $cmrr]
}

# Runs mismatch.spice (seed 1) in a run folder; returns {offset cmrr} as printed.
proc bench_test::run_mismatch {dir} {
    file copy -force [file join $::kosta_test_root benches mismatch.spice] [file join $dir mismatch.spice]
    set log [kosta::run_logged $dir mismatch.log ngspice -b -D mc_seed=1 mismatch.spice]
    set text [kosta::read_file $log]
    set failure [kosta::sim::failure_line $text]
    if {$failure ne ""} { error "mismatch.spice on the ideal op-amp: $failure" }
    set figures {}
    foreach name {mc_offset mc_cmrr} {
        if {![regexp -line "^$name = (\\S+)\\s*\$" $text -> value]} { error "mismatch.spice on the ideal op-amp: no $name" }
        lappend figures $value
    }
    return $figures
}

test bench-mismatch-1 {mismatch.spice on the ideal op-amp: the offset within 0.1 % of the closed form for the output's zero-input level 100 mV under and over vcm (so of either sign), the CMRR within 0.05 dB, a larger acm lowers it} -body {
    set out {}
    set mismatch_got [dict create]
    foreach {name params} {
        under {a0 1e3 vmid 0.5 acm 0.5}
        over  {a0 1e3 vmid 0.7 acm 0.5}
        acm5  {a0 1e3 vmid 0.5 acm 5}
    } {
        lassign [bench_test::run_mismatch [bench_test::ideal_run mismatch-$name $params]] offset cmrr
        lassign [bench_test::mismatch_expected $params] want_offset want_cmrr
        lappend out [bench_test::close $offset $want_offset 0.001] [expr {abs($cmrr - $want_cmrr) <= 0.05}]
        dict set mismatch_got $name [list $offset $cmrr]
    }
    lappend out [expr {[lindex [dict get $mismatch_got under] 0] > 0 && [lindex [dict get $mismatch_got over] 0] < 0}] \
        [expr {[lindex [dict get $mismatch_got acm5] 1] < [lindex [dict get $mismatch_got under] 1] - 10}]
} -result {1 1 1 1 1 1 1 1}

# --- systematic offset ------------------------------------------------------------

# offset_sys.spice on the ideal op-amp: as mismatch.spice without the AC part
# and with its servo of gain 100 on out itself: inp = vcm - 100 (v(out) -
# vcm), inn at vcm, out = vmid + a0 vd + acm (vc - vmid), so the offset is
# vd = (vcm - vmid)(1 - acm) / (a0 + acm/2 + 1/100), of the sign of vcm - vmid.
proc bench_test::offset_sys_expected {params} {
    variable defaults
    set params [dict merge $defaults $params]
    dict with params {
        set vcm $kosta::conditions::common_mode
        return [expr {($vcm - $vmid) * (1 - $acm) / ($a0 + $acm / 2.0 + 1e-2)}]
    }
}

# The output's zero-input level 100 mV under and over vcm: about +-50 uV at
# a0 1e3 (acm 0.5), the size of the block's systematic offset's tenth. a0
# doubled halves it. The bench prints 6 digits; agreement in a run of this
# file (the change that added it): within 2e-7 of the closed form (the
# servo's 1/100 term is 1e-5 of the figure there).
set offset_sys_cases {
    under   {a0 1e3 vmid 0.5 acm 0.5}
    over    {a0 1e3 vmid 0.7 acm 0.5}
    a0x2    {a0 2e3 vmid 0.5 acm 0.5}
}
set offset_sys_got [dict create]
foreach {name params} $offset_sys_cases {
    dict set offset_sys_got $name [dict get [bench_test::run [bench_test::ideal_run offset-sys-$name $params] offset_sys] offset_sys]
}

test bench-offset-sys-1 {offset_sys.spice on the ideal op-amp: the offset within 0.1 % of the closed form, with the output's zero-input level under and over vcm (so of either sign), and a0 doubled halves it} -body {
    set out {}
    foreach {name params} $offset_sys_cases {
        lappend out [bench_test::close [dict get $offset_sys_got $name] [bench_test::offset_sys_expected $params] 0.001]
    }
    set under [dict get $offset_sys_got under]
    lappend out [expr {$under > 0 && [dict get $offset_sys_got over] < 0}] \
        [bench_test::close [dict get $offset_sys_got a0x2] [expr {$under / 2}] 0.01]
} -result {1 1 1 1 1}

test bench-offset-sys-registered-1 {offset_sys is the figure the sim stage owes from offset_sys.spice, in both views (not schematic-only), and spec/figures.txt names it in mV} -body {
    set item [lsearch -inline -index 1 [kosta::spec::read_figure_list [kosta::spec::figure_list_path]] offset_sys]
    list [dict get [kosta::sim::benches] offset_sys] [expr {"offset_sys" in $kosta::sim::sch_only}] [dict get $item unit]
} -result {offset_sys 0 mV}

# An offset the servo cannot reach within its 1 mV window on out (a0 1, the
# output's zero-input level 300 mV under vcm: the servo leaves out 3 mV from
# vcm) fails the bench: its deck prints an ERROR line.
test bench-offset-sys-far-1 {offset_sys.spice fails when out is left more than 1 mV from vcm} -body {
    bench_test::run [bench_test::ideal_run offset-sys-far {a0 1 vmid 0.3 acm 0}] offset_sys
} -returnCodes error -match glob -result {*reports: ERROR: out sits * V from vcm: the servo did not bring it there*}

# The bench's own log, then with its figure line damaged: each damage fails
# with the figure the sim stage owes named (kosta::sim::parse_figures, as
# kosta::sim::run_bench reads it).
set offset_sys_log [kosta::read_file [file join [kosta::build_dir tests bench-offset-sys-under] offset_sys.log]]
foreach {case line expected} {
    missing  {KOSTA offset 4.9e-05}    {*figure offset_sys is missing*}
    garbled  {KOSTA offset_sys 4.9e-05x} {*figure offset_sys is not a number: '4.9e-05x'*}
    empty    {KOSTA offset_sys}        {*figure offset_sys is not a number: ''*}
} {
    test bench-offset-sys-log-$case "a log of offset_sys.spice with its figure line $case fails" -body {
        set count [regsub -line {^KOSTA offset_sys .*$} $offset_sys_log $line text]
        if {$count != 1} { error "the log holds $count figure lines, not 1" }
        set dir [kosta_test::scratch bench-offset-sys-log-$case]
        kosta::sim::parse_figures [kosta::write_file [file join $dir offset_sys.log] $text] [dict get [kosta::sim::benches] offset_sys]
    } -returnCodes error -match glob -result $expected
}

test bench-offset-sys-log-intact-1 {the same log undamaged gives the figure} -body {
    set dir [kosta_test::scratch bench-offset-sys-log-intact]
    set figures [kosta::sim::parse_figures [kosta::write_file [file join $dir offset_sys.log] $offset_sys_log] [dict get [kosta::sim::benches] offset_sys]]
    expr {[dict get $figures offset_sys] == [dict get $offset_sys_got under]}
} -result 1

# --- noise ---------------------------------------------------------------------

# Closed form: rn's density 4 k T rn at the op-amp input, times the noise gain
# of the gain of -1, |A/(1 + A/2)|, integrated over the bench's band
# (trapezoid on 20000 log-spaced points).
proc bench_test::noise_expected {params {conditions ""}} {
    if {$conditions eq ""} { set conditions [conditions_with {}] }
    set k 1.380649e-23
    set t 300.15
    set density [expr {4 * $k * $t * [dict get $params rn]}]
    set f1 [dict get $conditions noise_fstart]
    set f2 [dict get $conditions noise_fstop]
    set n 20000
    set sum 0.0
    set prev_f $f1
    set prev_p ""
    for {set i 0} {$i <= $n} {incr i} {
        set f [expr {$f1 * pow($f2 / $f1, double($i) / $n)}]
        lassign [gain_at $params $f] mag phase
        set re [expr {$mag * cos($phase)}]
        set im [expr {$mag * sin($phase)}]
        # |A / (1 + A/2)|^2
        set den_re [expr {1 + $re / 2}]
        set den_im [expr {$im / 2}]
        set g2 [expr {($mag * $mag) / ($den_re * $den_re + $den_im * $den_im)}]
        set p [expr {$density * $g2}]
        if {$prev_p ne ""} { set sum [expr {$sum + ($p + $prev_p) / 2 * ($f - $prev_f)}] }
        set prev_f $f
        set prev_p $p
    }
    return [expr {sqrt($sum)}]
}

test bench-noise-1 {noise.spice on the ideal op-amp: rn's noise through the gain of -1, within 1 % of the closed form} -body {
    set params {a0 1e4 p1 10e3 p2 1e9 p3 10e9 rn 1e6}
    set figures [bench_test::run [bench_test::ideal_run noise $params] noise]
    bench_test::close [dict get $figures noise_rms] [bench_test::noise_expected $params] 0.01
} -result 1

# --- swing -----------------------------------------------------------------------

# Closed form for the tanh clamp: |dout/dvd| = a0 sech^2(z) = swing_gain at
# z = +-acosh(sqrt(a0 / swing_gain)).
proc bench_test::swing_expected {params {gain ""}} {
    if {$gain eq ""} { set gain [dict get $kosta::conditions::bench swing_gain] }
    set a0 [dict get $params a0]
    set mid [expr {([dict get $params vmin] + [dict get $params vmax]) / 2.0}]
    set half [expr {([dict get $params vmax] - [dict get $params vmin]) / 2.0}]
    set x [expr {sqrt($a0 / double($gain))}]
    set z [expr {log($x + sqrt($x * $x - 1))}]
    set low [expr {$mid - $half * tanh($z)}]
    set high [expr {$mid + $half * tanh($z)}]
    return [list $low [expr {$kosta::conditions::supply - $high}]]
}

test bench-swing-1 {swing.spice on the ideal op-amp with unequal rails: each distance within 2 mV of the closed form, not swapped} -body {
    set params {a0 1e4 clamp 1 vmin 0.02 vmax 3.22 acm 0}
    set figures [bench_test::run [bench_test::ideal_run swing $params] swing]
    lassign [bench_test::swing_expected $params] low high
    list [expr {abs([dict get $figures swing_low] - $low) <= 2e-3}] \
         [expr {abs([dict get $figures swing_high] - $high) <= 2e-3}] \
         [expr {abs($low - $high) > 0.04}]
} -result {1 1 1}

# --- settling -----------------------------------------------------------------------

# Slew-limited ideal op-amp: the falling output (rising input edge) slews at
# ifall / C1, the rising output at irise / C1.
set slow_fall [bench_test::run [bench_test::ideal_run settle-slow-fall {p1 10e3 p2 10e9 ifall 0.15 irise 2}] settling]
set slow_rise [bench_test::run [bench_test::ideal_run settle-slow-rise {p1 10e3 p2 10e9 ifall 2 irise 0.15}] settling]

test bench-settle-worst-1 {settling_0p1 is the longer edge when the rising input edge is the slow one} -body {
    set r [dict get $slow_fall settling_rise]
    set f [dict get $slow_fall settling_fall]
    list [expr {$r > 1.2 * $f}] [expr {[dict get $slow_fall settling_0p1] == $r}]
} -result {1 1}

test bench-settle-worst-2 {settling_0p1 is the longer edge when the falling input edge is the slow one} -body {
    set r [dict get $slow_rise settling_rise]
    set f [dict get $slow_rise settling_fall]
    list [expr {$f > 1.2 * $r}] [expr {[dict get $slow_rise settling_0p1] == $f}]
} -result {1 1}

test bench-settle-edges-1 {each edge's output step has the sense of an inverting gain of -1 on the 200 mV input step} -body {
    list [bench_test::close [dict get $slow_fall output_step_rise] -0.2 0.01] \
         [bench_test::close [dict get $slow_fall output_step_fall] 0.2 0.01]
} -result {1 1}

test bench-settle-untrusted-1 {a slow tail (a doublet at 1 MHz) makes the final value untrusted: the bench fails} -body {
    set dir [bench_test::ideal_run settle-tail {p1 10e3 p2 10e9 fz 1e6 dz 0.05}]
    bench_test::run $dir settling
} -returnCodes error -match glob -result {*reports: Error: rising edge: v(out) moved by * bands between one and two windows: final value not trusted*}

# --- each deck reads its numerics (spec/conditions.tcl, numerics) ----------------------
#
# A numeric changed in setup.spice must change what the deck does: the
# points of an AC or noise sweep (rows of its raw data), the largest time
# step of the settling transient, the solver the settling log names, and the
# span of the swing bench's fine sweeps (which follows its coarse and medium
# sweeps and its window). Not checked here: reltol and swing_reltol, which
# change no count (the study runs the benches at a quarter of each).

# Sets a numeric or a bench condition in a run folder's setup.spice (its
# .param and .csparam lines).
proc bench_test::set_param {dir name value} {
    set path [file join $dir setup.spice]
    set text [kosta::read_file $path]
    set changed [regsub -all -line "^(\\.(?:cs)?param $name)=.*\$" $text "\\1=$value" text]
    if {$changed != 2} { error "$name is not on two lines of $path" }
    kosta::write_file $path $text
}

# Rows of a raw data file a deck wrote.
proc bench_test::rows {dir file} {
    llength [lsearch -all -inline -not [split [string trim [kosta::read_file [file join $dir $file]]] \n] {}]
}

# The ideal op-amp's parameters for each deck: supply rejection for ac_psrr
# (its ratio divides by it), the output clamp for swing (its gain falls to
# swing_gain only at the clamp).
set bench_test::numerics_params {
    ac_open_loop {} loop_gain {} ac_cmrr {} zout {} noise {}
    ac_psrr {avdd 1e-3}
    swing {a0 1e4 clamp 1 vmin 0.02 vmax 3.22 acm 0}
}
foreach {tag bench numeric value raw rows} {
    ac-points    ac_open_loop ac_points    37   ac_raw.txt        371
    loop-points  loop_gain    loop_points  23   loop_gain_raw.txt 185
    cmrr-points  ac_cmrr      cmrr_points  7    cmrr_raw.txt      22
    psrr-points  ac_psrr      psrr_points  9    psrr_raw.txt      55
    zout-points  zout         zout_points  11   zout_raw.txt      78
    noise-points noise        noise_points 1234 noise_raw.txt     1234
    swing-fine   swing        swing_fine_points 57 swing_low_raw.txt 57
} {
    test bench-numerics-$tag "$bench.spice reads $numeric: at $value its raw data holds $rows rows" -body {
        set dir [bench_test::ideal_run numerics-$tag [dict get $bench_test::numerics_params $bench]]
        bench_test::set_param $dir $numeric $value
        bench_test::run $dir $bench
        bench_test::rows $dir $raw
    } -result $rows
}

test bench-numerics-chosen-1 {at the chosen numerics the open-loop, noise and fine swing sweeps hold the chosen counts} -body {
    set dir [bench_test::ideal_run numerics-chosen [dict get $bench_test::numerics_params swing]]
    foreach bench {ac_open_loop noise swing} { bench_test::run $dir $bench }
    set chosen [kosta::sim::numerics_values chosen]
    list [expr {[bench_test::rows $dir ac_raw.txt] == 10 * [dict get $chosen ac_points] + 1}] \
         [expr {[bench_test::rows $dir noise_raw.txt] == [dict get $chosen noise_points]}] \
         [expr {[bench_test::rows $dir swing_high_raw.txt] == [dict get $chosen swing_fine_points]}]
} -result {1 1 1}

# The largest step of the settling transient, from its raw data (time column).
proc bench_test::largest_step {dir} {
    set largest 0.0
    set previous ""
    foreach line [split [string trim [kosta::read_file [file join $dir settling_raw.txt]]] \n] {
        set t [lindex $line 0]
        if {$previous ne ""} { set largest [expr {max($largest, $t - $previous)}] }
        set previous $t
    }
    return $largest
}

foreach {tag step} {chosen {} coarse 200e-12} {
    test bench-numerics-maxstep-$tag "settling.spice reads tran_maxstep: its largest step is at most the numeric and more than 3/4 of it ($tag)" -body {
        set dir [bench_test::ideal_run numerics-maxstep-$tag {p1 10e3 p2 10e9}]
        if {$step eq ""} { set step [dict get [kosta::sim::numerics_values chosen] tran_maxstep] } else { bench_test::set_param $dir tran_maxstep $step }
        bench_test::run $dir settling
        set largest [bench_test::largest_step $dir]
        # The raw data's times have 9 digits: a step read from them errs by 1e-5 of 100 ns.
        list [expr {$largest <= $step * 1.0001}] [expr {$largest > 0.75 * $step}]
    } -result {1 1}
}

foreach {tag klu solver} {klu 1 KLU default 0 {SPARSE 1.3}} {
    test bench-numerics-solver-$tag "settling.spice reads settling_klu: at $klu its log names $solver as the solver" -body {
        set dir [bench_test::ideal_run numerics-solver-$tag {p1 10e3 p2 10e9}]
        bench_test::set_param $dir settling_klu $klu
        bench_test::run $dir settling
        regexp -line "^Using $solver as Direct Linear Solver" [kosta::read_file [file join $dir settling.log]]
    } -result 1
}

# The vd span of the swing bench's low fine sweep.
proc bench_test::fine_span {dir} {
    set lines [split [string trim [kosta::read_file [file join $dir swing_low_raw.txt]]] \n]
    return [expr {[lindex [lindex $lines end] 0] - [lindex [lindex $lines 0] 0]}]
}

set swing_params [dict get $bench_test::numerics_params swing]
set swing_base_dir [bench_test::ideal_run numerics-swing-base $swing_params]
bench_test::run $swing_base_dir swing
set swing_base_span [bench_test::fine_span $swing_base_dir]
foreach {numeric value ratio} {
    swing_fine_span     6     2.0
    swing_mid_points    51    4.0
    swing_coarse_points 51    -
    swing_range         0.1   -
} {
    test bench-numerics-$numeric "swing.spice reads $numeric: at $value its fine sweeps span [expr {$ratio eq "-" ? "another range" : "$ratio times the range"}]" -body {
        set dir [bench_test::ideal_run numerics-$numeric $swing_params]
        bench_test::set_param $dir $numeric $value
        bench_test::run $dir swing
        set got [expr {[bench_test::fine_span $dir] / $swing_base_span}]
        if {$ratio eq "-"} { expr {abs($got - 1) > 0.01} } else { expr {abs($got / $ratio - 1) < 0.01} }
    } -result 1
}

# --- each deck held to its conditions (spec/conditions.tcl, bench) ------------------
#
# A condition changed in a run folder's setup.spice (its .param and .csparam
# lines) must move the deck's figure to the closed form at the changed value,
# so a deck that typed a condition instead of reading it fails here: the
# noise band's ends (white noise over the band), the settling band (a
# single-pole loop settles in tau ln(1/band); two bands differ by tau ln of
# their ratio), the step levels (the output step), the timing of the steps
# (start, window: the figures do not move; edge: a slower edge settles
# later), the trust band (0: every final value is refused), low_freq (the
# gain on the first pole's shoulder), the PSRR+ frequency, the output
# impedance's three frequencies, the swing gain, and the networks: cnet
# (capacitive) and rres (resistive) load an output with resistance rout, so
# the loop gain's crossover and phase margin follow them, and rnet and cnet
# enter the closed-loop output impedance.

# Runs bench on the ideal op-amp with condition set to value in setup.spice.
proc bench_test::run_with {name params bench condition value} {
    set dir [ideal_run $name $params]
    set_param $dir $condition $value
    return [run $dir $bench]
}

# Complex arithmetic on {re im} pairs, for the loaded loop gain below.
proc bench_test::c_mul {a b} { lassign $a ar ai; lassign $b br bi; list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}] }
proc bench_test::c_div {a b} {
    lassign $a ar ai; lassign $b br bi
    set d [expr {$br*$br + $bi*$bi}]
    list [expr {($ar*$br + $ai*$bi)/$d}] [expr {($ai*$br - $ar*$bi)/$d}]
}
proc bench_test::c_add {a b} { lassign $a ar ai; lassign $b br bi; list [expr {$ar+$br}] [expr {$ai+$bi}] }
proc bench_test::c_inv {a} { c_div {1.0 0.0} $a }

# The loop gain of the gain of -1 on the ideal op-amp with output
# resistance rout: T = (A/2) Zl / (Zl + rout), Zl the load CL in parallel
# with the network's two halves in series (each half: rnet || cnet, or rres
# for the resistive network). Returns {|T| phase_degrees} at f.
proc bench_test::loaded_loop {params f network conditions} {
    variable defaults
    variable pi
    set params [dict merge $defaults $params]
    set w [expr {2 * $pi * $f}]
    set cl [dict get [kosta::load_variant sc_buffer_1p] load_c]
    if {$network eq "cap"} {
        set y_half [list [expr {1.0 / [dict get $conditions rnet]}] [expr {$w * [dict get $conditions cnet]}]]
    } else {
        set y_half [list [expr {1.0 / [dict get $conditions rres]}] 0.0]
    }
    set z_net [c_mul {2.0 0.0} [c_inv $y_half]]
    set zl [c_inv [c_add [list 0.0 [expr {$w * $cl}]] [c_inv $z_net]]]
    set divider [c_div $zl [c_add $zl [list [expr {[dict get $params rout] + 1e-6}] 0.0]]]
    lassign [gain_at $params $f] mag phase
    lassign $divider dr di
    set t_mag [expr {$mag / 2.0 * hypot($dr, $di)}]
    set t_phase [expr {($phase + atan2($di, $dr)) * 180 / $pi}]
    return [list $t_mag $t_phase]
}

# {phase_margin crossover} of the loaded loop (|T| falls through 1 once).
proc bench_test::loaded_margin {params network conditions} {
    set lo 1e3
    set hi 1e11
    for {set i 0} {$i < 200} {incr i} {
        set mid [expr {sqrt($lo * $hi)}]
        if {[lindex [loaded_loop $params $mid $network $conditions] 0] > 1} { set lo $mid } else { set hi $mid }
    }
    set fc [expr {sqrt($lo * $hi)}]
    return [list [expr {180 + [lindex [loaded_loop $params $fc $network $conditions] 1]}] $fc]
}

set loaded_params {a0 1e4 p1 10e3 p2 10e9 p3 20e9 rout 1e3}
foreach {tag condition value network figure_pm figure_fc} {
    cnet  cnet 4e-12 cap phase_margin     loop_crossover
    rres  rres 1e3   res phase_margin_res loop_crossover_res
} {
    test bench-condition-$tag-1 "loop_gain.spice reads $condition: at $value the phase margin and crossover of the loaded loop follow the closed form (and differ from those at the condition's own value)" -body {
        set figures [bench_test::run_with condition-$tag $loaded_params loop_gain $condition $value]
        lassign [bench_test::loaded_margin $loaded_params $network [bench_test::conditions_with [list $condition $value]]] pm fc
        lassign [bench_test::loaded_margin $loaded_params $network [bench_test::conditions_with {}]] pm0 fc0
        list [expr {abs([dict get $figures $figure_pm] - $pm) <= 0.3}] [bench_test::close [dict get $figures $figure_fc] $fc 0.01] \
             [expr {abs($pm - $pm0) > 3}]
    } -result {1 1 1}
}

# The closed-loop output impedance with rnet and cnet changed (rout 100 ohm,
# at zout_f3, 10 MHz: the network's admittance is a few % of the output's).
foreach {tag condition value} {rnet rnet 50.0 cnet-zout cnet 1e-9} {
    test bench-condition-$tag-1 "zout.spice reads $condition: at $value zout_10meg follows the closed form (and differs from that at the condition's own value)" -body {
        set params {a0 1e4 p1 10e3 p2 1e9 p3 10e9 acm 0 rout 100}
        set figures [bench_test::run_with condition-$tag $params zout $condition $value]
        set f [dict get $kosta::conditions::bench zout_f3]
        set want [bench_test::zout_expected $params $f [bench_test::conditions_with [list $condition $value]]]
        set base [bench_test::zout_expected $params $f [bench_test::conditions_with {}]]
        list [bench_test::close [dict get $figures zout_10meg] $want 0.01] [expr {abs($want / $base - 1) > 0.03}]
    } -result {1 1}
}

# Each of the three frequencies moved (to 3 kHz, 3 MHz, 30 MHz): each figure
# follows to the closed form at its new frequency.
foreach {name condition value} {zout_1k zout_f1 3e3 zout_1meg zout_f2 3e6 zout_10meg zout_f3 30e6} {
    test bench-condition-$condition-1 "zout.spice reads $condition: at $value $name follows the closed form there" -body {
        set params {a0 1e4 p1 10e3 p2 1e9 p3 10e9 acm 0 rout 100}
        set figures [bench_test::run_with condition-$condition $params zout $condition $value]
        bench_test::close [dict get $figures $name] [bench_test::zout_expected $params $value] 0.01
    } -result 1
}

foreach {condition value} {noise_fstart 100e6 noise_fstop 50e6} {
    test bench-condition-$condition-1 "noise.spice reads $condition: at $value the figure is rn's noise over the changed band, within 1 %" -body {
        set params {a0 1e4 p1 10e3 p2 1e9 p3 10e9 rn 1e6}
        set figures [bench_test::run_with condition-$condition $params noise $condition $value]
        set want [bench_test::noise_expected $params [bench_test::conditions_with [list $condition $value]]]
        set base [bench_test::noise_expected $params [bench_test::conditions_with {}]]
        list [bench_test::close [dict get $figures noise_rms] $want 0.01] [expr {abs($want / $base - 1) > 0.1}]
    } -result {1 1}
}

test bench-condition-low-freq-1 {ac_open_loop.spice reads low_freq: at 10 Hz, on the first pole (10 Hz), dc_gain is a0/sqrt(2) within 0.1 %} -body {
    set params {a0 1e4 p1 10 p2 1e6 p3 10e9 acm 0}
    set figures [bench_test::run_with condition-low-freq $params ac_open_loop low_freq 10]
    lassign [bench_test::gain_at $params 10] want
    bench_test::close [dict get $figures dc_gain] $want 0.001
} -result 1

test bench-condition-low-freq-psrr-1 {ac_psrr.spice reads low_freq: at 10 kHz, on the first pole (10 kHz), psrr_dc is |A(10 kHz)|/avdd within 0.05 dB (3 dB under the DC value)} -body {
    set params {a0 1e4 p1 10e3 avdd 0.1}
    set figures [bench_test::run_with condition-low-freq-psrr $params ac_psrr low_freq 10e3]
    lassign [bench_test::gain_at $params 10e3] a
    expr {abs([dict get $figures psrr_dc] - 20 * log10($a / 0.1)) <= 0.05}
} -result 1

test bench-condition-psrr-freq-1 {ac_psrr.spice reads psrr_freq: at 500 kHz psrr_50k is |A(500 kHz)|/avdd within 0.05 dB} -body {
    set params {a0 1e4 p1 10e3 avdd 0.1}
    set figures [bench_test::run_with condition-psrr-freq $params ac_psrr psrr_freq 500e3]
    lassign [bench_test::gain_at $params 500e3] a
    expr {abs([dict get $figures psrr_50k] - 20 * log10($a / 0.1)) <= 0.05}
} -result 1

test bench-condition-swing-gain-1 {swing.spice reads swing_gain: at 100 each level is the tanh clamp's at gain 100, within 2 mV} -body {
    set params [dict get $bench_test::numerics_params swing]
    set figures [bench_test::run_with condition-swing-gain $params swing swing_gain 100]
    lassign [bench_test::swing_expected $params 100] low high
    list [expr {abs([dict get $figures swing_low] - $low) <= 2e-3}] [expr {abs([dict get $figures swing_high] - $high) <= 2e-3}]
} -result {1 1}

# Settling on a single-pole loop (p2, p3 far): the tail is exp(-t/tau), so two
# bands give settling times tau ln(band1/band2) apart, tau = 1/(2 pi f_c),
# f_c the loop's crossover (a0 p1 / 2 for the gain of -1).
set settle_params {a0 1e4 p1 10e3 p2 100e9 p3 200e9}
set settle_base [bench_test::run [bench_test::ideal_run settle-base $settle_params] settling]
test bench-condition-settle-band-1 {settling.spice reads settle_band: at 1e-2 each edge settles tau ln(10) sooner than at 1e-3, within 3 %} -body {
    set figures [bench_test::run_with condition-settle-band $settle_params settling settle_band 1e-2]
    set tau [expr {1.0 / (2 * $bench_test::pi * 1e4 * 10e3 / 2)}]
    set want [expr {$tau * log(10)}]
    list [bench_test::close [expr {[dict get $settle_base settling_rise] - [dict get $figures settling_rise]}] $want 0.03] \
         [bench_test::close [expr {[dict get $settle_base settling_fall] - [dict get $figures settling_fall]}] $want 0.03]
} -result {1 1}

test bench-condition-step-high-1 {settling.spice reads step_high: at 0.8 V each output step is -(0.8 - step_low) on the rising edge and its opposite on the falling, within 1 %} -body {
    set figures [bench_test::run_with condition-step-high $settle_params settling step_high 0.8]
    set step [expr {0.8 - [dict get $kosta::conditions::bench step_low]}]
    list [bench_test::close [dict get $figures output_step_rise] [expr {-$step}] 0.01] [bench_test::close [dict get $figures output_step_fall] $step 0.01]
} -result {1 1}

test bench-condition-step-low-1 {settling.spice reads step_low: at 0.3 V each output step is (step_high - 0.3), signed, within 1 %} -body {
    set figures [bench_test::run_with condition-step-low $settle_params settling step_low 0.3]
    set step [expr {[dict get $kosta::conditions::bench step_high] - 0.3}]
    list [bench_test::close [dict get $figures output_step_rise] [expr {-$step}] 0.01] [bench_test::close [dict get $figures output_step_fall] $step 0.01]
} -result {1 1}

foreach {condition value} {step_start 60e-9 settle_window 120e-9} {
    test bench-condition-$condition-1 "settling.spice reads $condition: at $value both edges settle as at the condition's own value, within 1 % (every time in the deck follows it)" -body {
        set figures [bench_test::run_with condition-$condition $settle_params settling $condition $value]
        list [bench_test::close [dict get $figures settling_rise] [dict get $settle_base settling_rise] 0.01] \
             [bench_test::close [dict get $figures settling_fall] [dict get $settle_base settling_fall] 0.01]
    } -result {1 1}
}

test bench-condition-step-edge-1 {settling.spice reads step_edge: a 5 ns edge settles at least 2 ns later than a 0.1 ns one, on both edges} -body {
    set figures [bench_test::run_with condition-step-edge $settle_params settling step_edge 5e-9]
    list [expr {[dict get $figures settling_rise] > [dict get $settle_base settling_rise] + 2e-9}] \
         [expr {[dict get $figures settling_fall] > [dict get $settle_base settling_fall] + 2e-9}]
} -result {1 1}

test bench-condition-trust-band-1 {settling.spice reads trust_band: at 0 no final value is trusted and the bench fails} -body {
    bench_test::run_with condition-trust-band $settle_params settling trust_band 0
} -returnCodes error -match glob -result {*final value not trusted*}

# --- the real schematic: maximum step halved ----------------------------------------------

test bench-settle-maxstep-1 {halving tran_maxstep moves the schematic's settling figure by under 1 %} -body {
    set copy [kosta_test::copy_repo bench-maxstep]
    lassign [kosta_test::kosta $copy netlist sc_buffer_1p] code output
    if {$code} { error "netlist stage failed on the copy: $output" }
    set netlist [file join $copy build sc_buffer_1p netlist sc_buffer_1p.spice]
    set figures {}
    foreach {name factor} {full 1.0 half 0.5} {
        set dir [kosta_test::scratch bench-maxstep-$name]
        kosta::sim::prepare_run $dir sc_buffer_1p [kosta::load_variant sc_buffer_1p] tt $netlist
        set step [expr {$factor * [dict get [kosta::sim::numerics_values chosen] tran_maxstep]}]
        set setup [file join $dir setup.spice]
        set text [kosta::read_file $setup]
        set changed [regsub -all -line {^(\.(?:cs)?param tran_maxstep)=.*$} $text "\\1=$step" text]
        if {$changed != 2} { error "tran_maxstep not found twice in setup.spice" }
        kosta::write_file $setup $text
        lappend figures [dict get [bench_test::run $dir settling] settling_0p1]
    }
    lassign $figures full half
    list [expr {abs($half - $full) < 0.01 * $full}] [format %.4g $full] [format %.4g $half]
} -match glob -result {1 *}

cleanupTests
