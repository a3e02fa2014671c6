# Mismatch runs (lib/mc.tcl, benches/mismatch.spice, spec/mismatch.tcl,
# `make mc`): the listed seeds, the 30 listed runs and their summary, bit for
# bit repeatability of a seed across build folders, worker counts and run
# order, the summary's refusals (missing, duplicated, garbled, changed or
# failed run, run of another netlist), the least/greatest proc, the printed
# least and greatest of the offset and the CMRR (read from the text, on
# unequal inputs in both orders, and on copies of lib/mc.tcl with least and
# greatest swapped, which must fail), `make mc` and its histogram, and an
# independent simulation of every seed's offset and CMRR on every design:
# sc_buffer_1p's listed run of this file, and each other design's runs as
# the main job made them in the repository's build folder (tests/flow.test
# runs before this file; without those runs the test fails).
#
# The independent deck (tests/cases/mc_closed_loop.spice) and the bench
# share: the run folder's setup.spice (corner sections, 27 C, supply, vcm,
# options, load), dut.spice around the same netlist, the kit's models and its
# mismatch draw (`setseed N` then `reset`, so a seed is the same draw in
# both), ngspice and its operating-point solver, and the definitions: offset,
# the input difference at the output's level; CMRR, the gain from inp alone
# over the gain from both inputs moved together, at inn = vcm. So the pair
# cannot catch a wrong corner, temperature, supply or vcm in setup.spice, a
# wrong netlist, an error in the kit's models or its mismatch draw, or a
# definition that both take wrongly; a draw that is no draw at all (every
# seed alike) is caught by mc-listed-run, which wants 30 different offsets.
# They differ in: the circuit (the bench: open loop, inp moved by an ideal
# servo of gain 1000 seen through 1 GH and 1 F; the deck: a follower through
# an ideal VCVS, then that loop opened and both inputs set by sources); the
# offset's definition (v(inp)-v(out) of the follower against the v(inp)-
# v(inn) that brings out to vcm); the CMRR's analysis and arithmetic (the
# bench: two AC sweeps read at low_freq by ngspice's meas and let; the deck:
# DC operating points, the follower's, the open loop's and four about it,
# the gains taken here in Tcl by central differences of the printed output
# voltages); and the process (the deck
# runs its seeds in one ngspice, in reverse order, the first seed again at
# the end). So the pair catches a bench whose circuit, drives, sense,
# reading or arithmetic is wrong, and runs.txt or the summary holding other
# figures than the draws give: each figure off by a factor of 2, of the
# wrong sign or sense, or the least and greatest seeds' figures swapped
# (mc-independent-catches feeds such figures to the comparison).
source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval mc_test {
    variable variant sc_buffer_1p
    # Offset, V: the follower's operating point and the bench's differ by
    # about one offset at the output and in common mode, which moves the
    # input-referred offset by about offset/gain + offset/CMRR. Largest
    # disagreement over the 30 listed seeds 0.68 uV (seed 9, the largest
    # offset, 3.85 mV), ratio 0.34 to this tolerance (mc-independent, run of
    # this file on the committed sizes at commit 591d0ee); on line_drive_5p's
    # main-job runs 1.10 uV (seed 9), ratio 0.55 (run of this file after
    # commit 078ac6c). 2 uV is far below a factor of 2 or a swapped sign
    # (offsets of 0.04 to 4.04 mV).
    variable offset_tolerance 2e-6
    # CMRR, dB: the deck takes its gains with inn at vcm and inp at vcm plus
    # the follower's offset, where out sits up to 6.9 mV off the bench's vcm
    # (held_tolerance below). Largest disagreement over the 30 listed seeds
    # 0.0069 dB (seed 9), ratio 0.14 to this tolerance (the same run); on
    # line_drive_5p's runs 0.0218 dB (seed 15), ratio 0.44 (the same run as
    # its offset). The
    # deck's steps do not set it: in runs of the deck with cl_hd and cl_hc
    # edited (same netlist and seeds, in the same change), both ten times
    # smaller moved each seed's CMRR by at most 0.00003 dB, both doubled by
    # 0.00006 dB. 0.05 dB is far below a factor of 2 (6.02 dB), the CMRR
    # negated (about 150 dB off) and the least and greatest seeds' CMRR
    # swapped (71.08 and 78.94 dB, 7.86 dB apart), which mc-independent-catches
    # feeds to the comparison.
    variable cmrr_tolerance 0.05
    # Offset sigma of the two methods over the same seeds, relative.
    variable sigma_tolerance 0.01
    # The deck's open-loop output before the steps, off vcm by at most this
    # (V): its inputs are the bench's up to the follower's offset against the
    # bench's, times the gain. Largest over the listed seeds 6.9 mV (seed 9,
    # the same run).
    variable held_tolerance 20e-3
    # The build folder of the listed run, set by test mc-listed-run.
    variable listed_build ""
    variable listed_summary ""
    # The deck's figures per design, dict design -> {build closed}, closed a
    # dict seed -> {offset cmrr}; set by mc-independent and
    # mc-independent-DESIGN.
    variable closed_figures ""
    # The printed least and greatest on unequal inputs: seed offset cmrr, in
    # the order written (the reverse order is tested too). Least offset seed
    # 8, greatest seed 12; least CMRR seed 5, greatest seed 8.
    variable unequal_rows {
        3  1.5e-3  74.5
        8  -2.0e-3 80.25
        5  0.7e-3  71.0
        12 4.25e-3 76.0
    }
}

# Runs script in the caller's frame with KOSTA_JOBS set to jobs, then puts
# KOSTA_JOBS back.
proc mc_test::with_jobs {jobs script} {
    set had [info exists ::env(KOSTA_JOBS)]
    if {$had} { set saved $::env(KOSTA_JOBS) }
    set ::env(KOSTA_JOBS) $jobs
    set code [catch {uplevel 1 $script} result options]
    if {$had} { set ::env(KOSTA_JOBS) $saved } else { unset ::env(KOSTA_JOBS) }
    return -options $options $result
}

# A fresh build folder holding the variant's schematic netlist.
proc mc_test::build {name} {
    variable variant
    set dir [kosta_test::scratch $name]
    kosta_test::with_build $dir { kosta::netlist::run $variant }
    return $dir
}

# The data lines of a build's runs.txt: a dict seed -> "offset cmrr" as written.
proc mc_test::runs_lines {build {variant ""}} {
    if {$variant eq ""} { set variant $mc_test::variant }
    set lines [dict create]
    foreach line [split [kosta::read_file [file join $build $variant mc runs.txt]] \n] {
        if {$line eq "" || [string index $line 0] eq "#"} continue
        dict set lines [lindex $line 0] [lrange $line 1 end]
    }
    return $lines
}

# Runs the variant's mismatch seeds in a build folder with jobs workers;
# returns the summary. Output goes to this test's stdout.
proc mc_test::run {build jobs args} {
    variable variant
    with_jobs $jobs {
        kosta_test::with_build $build { set summary [kosta::mc::run $variant {*}$args] }
    }
    return $summary
}

# A copy of the listed run's build folder (netlist and mc/); script runs in
# the caller's frame with mc set to the copy's mc folder; returns the copy.
proc mc_test::copy_listed {name} {
    variable listed_build
    variable variant
    if {$listed_build eq ""} { error "the listed run (test mc-listed-run) did not run" }
    set dir [kosta_test::scratch $name]
    file copy [file join $listed_build $variant] [file join $dir $variant]
    return $dir
}

# The summary of a build's runs with the listed seeds: {code message_or_dict}.
proc mc_test::summary_of {build} {
    variable variant
    set code [catch {kosta_test::with_build $build { kosta::mc::summary $variant }} result]
    return [list $code $result]
}

# Rewrites runs.txt of a build: regsub -line of pattern by replacement, which
# must change it (an edit that misses is an error, not a quiet pass).
proc mc_test::edit_runs {build pattern replacement} {
    variable variant
    set path [file join $build $variant mc runs.txt]
    if {![regsub -line -- $pattern [kosta::read_file $path] $replacement text]} {
        error "edit_runs: '$pattern' matches no line of $path"
    }
    kosta::write_file $path $text
}

# A build whose netlist holds an unknown device model in M5, so ngspice fails
# on it (a real failed run, not an edited log).
proc mc_test::broken_build {name} {
    variable variant
    set dir [mc_test::build $name]
    set path [file join $dir $variant netlist $variant.spice]
    set text [kosta::read_file $path]
    if {![regsub {(XM5 \S+ \S+ \S+ \S+ )sg13_hv_nmos } $text {\1sg13_hv_nmos_unknown } text]} {
        error "the netlist has no XM5 line to break"
    }
    kosta::write_file $path $text
    return $dir
}

# Runs make mc in the repository with the environment given; {code output}.
proc mc_test::make_mc {build env_pairs args} {
    set code [catch {exec env KOSTA_BUILD=$build KOSTA_JOBS=2 {*}$env_pairs \
        make --no-print-directory -C $::kosta_test_root mc {*}$args 2>@1} output options]
    if {$code} {
        set status [dict get $options -errorcode]
        set code [expr {[lindex $status 0] eq "CHILDSTATUS" ? [lindex $status 2] : 255}]
    }
    return [list $code $output]
}

proc mc_test::mean_sigma {values} {
    set n [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($n)}]
    set sq 0.0
    foreach v $values { set sq [expr {$sq + ($v - $mean) * ($v - $mean)}] }
    return [list $mean [expr {sqrt($sq / ($n - 1))}]]
}

# The closed-loop deck's printed figures (its mc_closed_loop.out): {hd hc
# rows}, the deck's step sizes and one row {seed offset held dp dm cp cm} a
# seed in the order the seeds ran (the printed cl_offset, cl_out_held,
# cl_out_dp, cl_out_dm, cl_out_cp, cl_out_cm). Each figure is owed once a
# seed, in the deck's order, as a number; anything else is an error.
proc mc_test::closed_loop_rows {text} {
    set names {offset out_held out_dp out_dm out_cp out_cm}
    if {![regexp -line {^cl_hd = (\S+)$} $text -> hd] || ![regexp -line {^cl_hc = (\S+)$} $text -> hc]} {
        error "closed-loop deck: no step sizes (cl_hd, cl_hc) printed"
    }
    set rows {}
    foreach line [split $text \n] {
        if {[regexp {^KOSTA_CL seed (\d+)$} $line -> seed]} {
            lappend rows [list $seed]
            continue
        }
        if {[regexp {^cl_(\w+) = (\S+)$} $line -> name value] && $name in $names} {
            set at [lsearch -exact $names $name]
            if {![llength $rows] || [llength [lindex $rows end]] != $at + 1} {
                error "closed-loop deck: cl_$name out of place: '$line'"
            }
            if {![string is double -strict $value]} { error "closed-loop deck: cl_$name is not a number: '$line'" }
            lset rows end end+1 $value
        }
    }
    foreach row $rows {
        if {[llength $row] != 7} { error "closed-loop deck: seed [lindex $row 0] lacks a figure: $row" }
    }
    return [list $hd $hc $rows]
}

# DC CMRR in dB from the open loop's output at inp moved by +-hd (dp, dm)
# and at both inputs moved by +-hc (cp, cm): |Adm / Acm| by central
# differences.
proc mc_test::central_cmrr {hd hc dp dm cp cm} {
    set adm [expr {($dp - $dm) / (2.0 * $hd)}]
    set acm [expr {($cp - $cm) / (2.0 * $hc)}]
    return [expr {20 * log10(abs($adm / $acm))}]
}

# Where the deck's figures (dict seed -> {offset cmrr}) and runs.txt's
# (the same form) disagree past the tolerances: a list of {seed figure
# text}. A seed of the deck that runs.txt lacks is one too.
proc mc_test::disagreements {closed runs} {
    variable offset_tolerance
    variable cmrr_tolerance
    set bad {}
    dict for {seed figures} $closed {
        if {![dict exists $runs $seed]} {
            lappend bad [list $seed runs "seed $seed: not in runs.txt"]
            continue
        }
        foreach name {offset cmrr} tolerance [list $offset_tolerance $cmrr_tolerance] \
            closed_value $figures run_value [dict get $runs $seed] {
            if {!(abs($closed_value - $run_value) <= $tolerance)} {
                lappend bad [list $seed $name "seed $seed $name $closed_value, runs $run_value"]
            }
        }
    }
    return $bad
}

# The largest |deck - runs| of the offset and of the CMRR over the deck's
# seeds, each with its seed: {offset seed cmrr seed}.
proc mc_test::largest_disagreements {closed runs} {
    set largest {0.0 {} 0.0 {}}
    dict for {seed figures} $closed {
        foreach index {0 1} closed_value $figures run_value [dict get $runs $seed] {
            set off [expr {abs($closed_value - $run_value)}]
            if {$off > [lindex $largest [expr {2 * $index}]]} {
                lset largest [expr {2 * $index}] $off
                lset largest [expr {2 * $index + 1}] $seed
            }
        }
    }
    return $largest
}

# The seeds the comparison flags for one figure (offset or cmrr), sorted.
proc mc_test::flagged {closed runs figure} {
    set seeds {}
    foreach item [disagreements $closed $runs] {
        if {[lindex $item 1] eq $figure} { lappend seeds [lindex $item 0] }
    }
    return [lsort -integer -unique $seeds]
}

# runs (dict seed -> {offset cmrr}) with figure index (0 offset, 1 cmrr) of
# every seed replaced by script's result, script run with v set to the value.
proc mc_test::garble_all {runs index script} {
    dict map {seed figures} $runs {
        set v [lindex $figures $index]
        lset figures $index [uplevel 1 [list set v $v] \; $script]
    }
}

# runs with the figure of the least and of the greatest seed swapped.
proc mc_test::swap_extremes {runs index} {
    set by_value [lsort -real -index 1 [lmap {s f} $runs {list $s [lindex $f $index]}]]
    lassign [lindex $by_value 0] least_seed least
    lassign [lindex $by_value end] greatest_seed greatest
    dict set runs $least_seed [lreplace [dict get $runs $least_seed] $index $index $greatest]
    dict set runs $greatest_seed [lreplace [dict get $runs $greatest_seed] $index $index $least]
    return [list $runs [lsort -integer [list $least_seed $greatest_seed]]]
}

# A scratch build holding a stand-in schematic netlist (never simulated),
# runs.txt and one log a seed, written here from rows {seed offset cmrr ...}
# in the order given: what kosta::mc::summary reads. Returns the folder.
proc mc_test::written_runs {name rows} {
    variable variant
    set dir [kosta_test::scratch $name]
    set netlist [file join $dir $variant netlist $variant.spice]
    file mkdir [file dirname $netlist]
    kosta::write_file $netlist "* stand-in netlist of tests/mc.test: only its CRC is read\n"
    set mc [file join $dir $variant mc]
    file mkdir [file join $mc worker1]
    set lines [list "# written by tests/mc.test" {*}[split [string trimright [kosta::sim::provenance_text $netlist mismatch] \n] \n]]
    foreach {seed offset cmrr} $rows {
        lappend lines "$seed $offset $cmrr"
        kosta::write_file [file join $mc worker1 seed_$seed.log] \
            "KOSTA_MC seed $seed\nmc_offset = $offset\nmc_cmrr = $cmrr\n"
    }
    kosta::write_file [file join $mc runs.txt] "[join $lines \n]\n"
    return $dir
}

# The printed least and greatest of a figures text, as printed:
# {{least seed greatest seed} {least seed greatest seed}} of the offset (mV)
# and of the CMRR (dB). A text without either line is an error.
proc mc_test::printed_extremes {text} {
    set number {(-?[0-9]+\.[0-9]+)}
    set result {}
    foreach unit {mV dB} {
        set pattern "least $number $unit \\(seed (\\d+)\\), greatest $number $unit \\(seed (\\d+)\\)"
        if {![regexp $pattern $text -> least least_seed greatest greatest_seed]} {
            error "no printed least and greatest in $unit in:\n$text"
        }
        lappend result [list $least $least_seed $greatest $greatest_seed]
    }
    return $result
}

# The figures text of the written runs in build for seeds, in this process.
proc mc_test::figures_text_of {build seeds} {
    variable variant
    kosta_test::with_build $build {
        kosta::mc::figures_text $variant [kosta::mc::summary $variant $seeds]
    }
}

# The same from a copy of lib/mc.tcl damaged by map (a string map applied to
# the body of proc kosta::mc::NAME alone), loaded over the product's in a
# child interpreter. A map that changes nothing is an error (a stale damage
# must not pass quietly).
proc mc_test::damaged_figures_text {build seeds name map} {
    variable variant
    set text [kosta::read_file [file join $::kosta_test_root lib mc.tcl]]
    set start [string first "\nproc kosta::mc::$name " $text]
    set end [string first "\n\}\n" $text $start]
    if {$start < 0 || $end < 0} { error "lib/mc.tcl has no proc kosta::mc::$name" }
    set body [string range $text $start $end]
    set damaged [string map $map $body]
    if {$damaged eq $body} { error "the damage $map changes nothing in kosta::mc::$name" }
    set copy [file join $build mc_damaged.tcl]
    kosta::write_file $copy [string replace $text $start $end $damaged]
    set child [interp create]
    try {
        $child eval [list source [file join $::kosta_test_root lib kosta.tcl]]
        $child eval [list source $copy]
        $child eval [list set ::variant $variant]
        $child eval [list set ::seeds $seeds]
        # The environment is the process's: KOSTA_BUILD set here reaches the
        # child, and with_build puts it back for this process too.
        return [kosta_test::with_build $build {
            $child eval {kosta::mc::figures_text $::variant [kosta::mc::summary $::variant $::seeds]}
        }]
    } finally {
        interp delete $child
    }
}

test mc-seeds-listed {spec/mismatch.tcl lists 30 distinct positive integers and says 30} -body {
    set seeds [kosta::mc::listed_seeds]
    set plain [lmap s $seeds {regexp {^[1-9][0-9]*$} $s}]
    list $kosta::mismatch::count [llength $seeds] [llength [lsort -integer -unique $seeds]] \
        [expr {0 ni $plain}] [expr {$seeds eq [regexp -all -inline {\S+} $kosta::mismatch::seeds]}]
} -result {30 30 30 1 1}

test mc-seeds-count {a listed seed lost from spec/mismatch.tcl, or one listed twice, is an error, not a shorter run} -body {
    set saved $kosta::mismatch::seeds
    set out {}
    try {
        set kosta::mismatch::seeds [lrange $saved 1 end]
        catch {kosta::mc::listed_seeds} message
        lappend out $message
        set kosta::mismatch::seeds [lreplace $saved 0 0 [lindex $saved 1]]
        catch {kosta::mc::listed_seeds} message
        lappend out $message
    } finally {
        set kosta::mismatch::seeds $saved
    }
    set out
} -result {{spec/mismatch.tcl lists 29 seeds, not the 30 it names} {spec/mismatch.tcl: seed 2 is listed twice}}

test mc-seeds-checked {a seed list with a seed twice, a non-integer or a zero count is refused} -body {
    set out {}
    foreach seeds {{1 2 2} {1 x 3} {1 -4} {1 2.0}} {
        catch {kosta::mc::check_seeds $seeds test} message
        lappend out $message
    }
    catch {kosta::mc::seed_range 0 1} message
    lappend out $message [kosta::mc::seed_range 3 5]
} -result {{test: seed 2 is listed twice} {test: seed 'x' is not a positive integer below 2^31} {test: seed '-4' is not a positive integer below 2^31} {test: seed '2.0' is not a positive integer below 2^31} {mismatch run count '0' is not a positive integer} {5 6 7}}

test mc-listed-run {the 30 listed seeds, 2 workers: runs.txt holds each seed once in listed order, the summary's figures recomputed here from runs.txt, every seed a different draw} -body {
    set build [mc_test::build mc-listed]
    set started [clock milliseconds]
    set summary [mc_test::run $build 2]
    puts "mc-listed-run: 30 runs took [expr {([clock milliseconds] - $started) / 1000.0}] s with KOSTA_JOBS=2"
    set mc_test::listed_build $build
    set mc_test::listed_summary $summary
    set lines [mc_test::runs_lines $build]
    set offsets [lmap {s f} $lines {lindex $f 0}]
    set cmrrs [lmap {s f} $lines {lindex $f 1}]
    lassign [mc_test::mean_sigma $offsets] mean sigma
    lassign [mc_test::mean_sigma $cmrrs] cmrr_mean
    # Least and greatest by sorting (not kosta::mc::extremes).
    set by_offset [lsort -real -index 1 [lmap {s f} $lines {list $s [lindex $f 0]}]]
    set by_cmrr [lsort -real -index 1 [lmap {s f} $lines {list $s [lindex $f 1]}]]
    set expected [dict create runs 30 seeds [kosta::mc::listed_seeds] \
        offset_mean $mean offset_sigma $sigma \
        offset_min [lindex $by_offset 0 1] offset_min_seed [lindex $by_offset 0 0] \
        offset_max [lindex $by_offset end 1] offset_max_seed [lindex $by_offset end 0] \
        cmrr_min [lindex $by_cmrr 0 1] cmrr_min_seed [lindex $by_cmrr 0 0] \
        cmrr_max [lindex $by_cmrr end 1] cmrr_max_seed [lindex $by_cmrr end 0] cmrr_mean $cmrr_mean]
    set bad {}
    dict for {key value} $expected {
        set got [dict get $summary $key]
        if {[string is double -strict $value] && ![string is integer -strict $value]} {
            if {abs($got - $value) > 1e-12 * abs($value)} { lappend bad "$key $got, here $value" }
        } elseif {$got ne $value} { lappend bad "$key $got, here $value" }
    }
    # Each seed's log, once, in its worker; the servo left out within 10 uV of vcm.
    set mc [kosta_test::with_build $build { kosta::mc::dir $mc_test::variant }]
    foreach seed [kosta::mc::listed_seeds] {
        set logs [glob -nocomplain -directory $mc worker*/seed_$seed.log]
        if {[llength $logs] != 1} { lappend bad "seed $seed has [llength $logs] logs"; continue }
        if {![regexp -line {^mc_out_error = (\S+)} [kosta::read_file [lindex $logs 0]] -> out_error]} {
            lappend bad "seed $seed: no mc_out_error"
        } elseif {abs($out_error) > 10e-6} { lappend bad "seed $seed: out off vcm by $out_error" }
    }
    list $bad [dict keys $lines] [llength [lsort -unique $offsets]] \
        [expr {$sigma > 0.3e-3 && $sigma < 5e-3}] \
        [expr {[lindex $by_cmrr 0 1] > 40 && [lindex $by_cmrr end 1] < 140}] \
        [llength [glob -directory $mc -type d worker*]] \
        [expr {[mc_test::summary_of $build] eq [list 0 $summary]}] \
        [file exists [file join $mc summary.txt]]
} -result [list {} [kosta::mc::listed_seeds] 30 1 1 2 1 1]

test mc-repeatable {seeds 5..7 twice, in two build folders with 1 and 2 workers (so in another worker and order), and within the listed run: the same figures to the last digit} -body {
    set a [mc_test::build mc-repeat-a]
    set b [mc_test::build mc-repeat-b]
    mc_test::run $a 1 3 5
    mc_test::run $b 2 3 5
    set lines_a [mc_test::runs_lines $a]
    set lines_b [mc_test::runs_lines $b]
    set listed [mc_test::runs_lines $mc_test::listed_build]
    set in_listed [dict filter $listed key 5 6 7]
    set workers_a [llength [glob -directory [file join $a $mc_test::variant mc] -type d worker*]]
    set workers_b [llength [glob -directory [file join $b $mc_test::variant mc] -type d worker*]]
    list [dict keys $lines_a] [expr {$lines_a eq $lines_b}] [expr {$lines_a eq $in_listed}] $workers_a $workers_b \
        [expr {[llength [lsort -unique [dict values $lines_a]]] == 3}]
} -result {{5 6 7} 1 1 1 2 1}

# Runs the closed-loop deck on one build's schematic netlist of a variant,
# over the seeds given, in a scratch run folder of its own; returns {rows
# closed held_off}: the deck's rows in the order they ran, a dict seed ->
# {offset cmrr} of every row but the last, and the open loop's largest
# distance of out from vcm.
proc mc_test::closed_loop_run {name build variant seeds} {
    set dir [kosta_test::scratch $name]
    set netlist [file join $build $variant netlist $variant.spice]
    if {![file readable $netlist]} { error "closed-loop deck: no schematic netlist $netlist" }
    kosta::mc::prepare_worker $dir $variant [kosta::load_variant $variant] $netlist
    set deck [kosta::read_file [file join $::kosta_test_root tests cases mc_closed_loop.spice]]
    if {![regsub -line {^set mc_seeds = .*$} $deck "set mc_seeds = ( $seeds )" deck]} { error "no seed line in the deck" }
    kosta::write_file [file join $dir mc_closed_loop.spice] $deck
    kosta::run_logged $dir mc_closed_loop.log ngspice -b mc_closed_loop.spice
    set failure [kosta::sim::failure_line [kosta::read_file [file join $dir mc_closed_loop.log]]]
    if {$failure ne ""} { error "closed-loop deck: $failure" }
    lassign [closed_loop_rows [kosta::read_file [file join $dir mc_closed_loop.out]]] hd hc rows
    set closed [dict create]
    set held_off 0.0
    foreach row [lrange $rows 0 end-1] {
        lassign $row seed offset held dp dm cp cm
        dict set closed $seed [list $offset [central_cmrr $hd $hc $dp $dm $cp $cm]]
        set held_off [expr {max($held_off, abs($held - $kosta::conditions::common_mode))}]
    }
    return [list $rows $closed $held_off]
}

# The printed line of the largest disagreements of one comparison.
proc mc_test::print_largest {label closed runs held_off} {
    lassign [largest_disagreements $closed $runs] offset_off offset_seed cmrr_off cmrr_seed
    puts [format "mc-independent: %s: largest disagreement over %d seeds: offset %.3f uV (seed %s; tolerance %.1f uV, ratio %.2f), CMRR %.4f dB (seed %s; tolerance %.3f dB, ratio %.2f); open loop's output at most %.2f mV off vcm" \
        $label [dict size $closed] [expr {$offset_off * 1e6}] $offset_seed [expr {$mc_test::offset_tolerance * 1e6}] \
        [expr {$offset_off / $mc_test::offset_tolerance}] $cmrr_off $cmrr_seed $mc_test::cmrr_tolerance \
        [expr {$cmrr_off / $mc_test::cmrr_tolerance}] [expr {$held_off * 1e3}]]
}

test mc-independent {every listed seed's offset (follower) and DC CMRR (central differences of DC operating points) from the closed-loop deck (reverse order, one process, first seed again at the end) agree with the runs; the repeated seed is identical} -body {
    set build $mc_test::listed_build
    set seeds [lreverse [kosta::mc::listed_seeds]]
    lappend seeds [lindex $seeds 0]
    lassign [mc_test::closed_loop_run mc-independent $build $mc_test::variant $seeds] rows closed held_off
    set bad {}
    if {$held_off > $mc_test::held_tolerance} { lappend bad "open loop's output off vcm by up to $held_off V" }
    dict set mc_test::closed_figures $mc_test::variant [list $build $closed]
    set runs [mc_test::runs_lines $build]
    foreach item [mc_test::disagreements $closed $runs] { lappend bad [lindex $item 2] }
    mc_test::print_largest "$mc_test::variant (listed run of this file)" $closed $runs $held_off
    lassign [mc_test::mean_sigma [lmap {seed figures} $closed {lindex $figures 0}]] - closed_sigma
    set sigma [dict get $mc_test::listed_summary offset_sigma]
    puts [format "mc-independent: offset sigma %.4f mV (runs), %.4f mV (closed loop)" [expr {$sigma * 1e3}] [expr {$closed_sigma * 1e3}]]
    if {abs($closed_sigma - $sigma) > $mc_test::sigma_tolerance * $sigma} { lappend bad "sigma $closed_sigma, runs $sigma" }
    list [llength $rows] [lmap row $rows {lindex $row 0}] $bad \
        [expr {[lrange [lindex $rows 0] 1 end] eq [lrange [lindex $rows end] 1 end]}]
} -result [list 31 [concat [lreverse [kosta::mc::listed_seeds]] 30] {} 1]

# Every other design's mismatch runs, as the main job made them: the runs
# of the repository's build folder (tests/flow.test runs `kosta all` for each
# design before this file; run alone, this file needs `make all VARIANT=...`
# first, and without those runs the test fails). kosta::mc::summary refuses
# runs made from another netlist than the build's current schematic one.
# The same deck and tolerances as above; sc_buffer_1p's runs are this
# file's own listed run.
foreach design [kosta_test::designs] {
    if {$design eq $mc_test::variant} continue
    test mc-independent-$design "$design: every listed seed's offset and DC CMRR of the main job's mismatch runs agree with the closed-loop deck's" -body {
        set build [file dirname [kosta::build_dir $design]]
        if {![file exists [file join $build $design mc runs.txt]]} {
            error "$design: no mismatch runs in $build (run make all VARIANT=$design first; tests/flow.test does)"
        }
        kosta::mc::summary $design
        set seeds [lreverse [kosta::mc::listed_seeds]]
        lappend seeds [lindex $seeds 0]
        lassign [mc_test::closed_loop_run mc-independent-$design $build $design $seeds] rows closed held_off
        set bad {}
        if {$held_off > $mc_test::held_tolerance} { lappend bad "open loop's output off vcm by up to $held_off V" }
        if {[lrange [lindex $rows 0] 1 end] ne [lrange [lindex $rows end] 1 end]} { lappend bad "the repeated seed differs" }
        dict set mc_test::closed_figures $design [list $build $closed]
        set runs [mc_test::runs_lines $build $design]
        foreach item [mc_test::disagreements $closed $runs] { lappend bad [lindex $item 2] }
        mc_test::print_largest "$design (main job's runs)" $closed $runs $held_off
        list [dict size $closed] $bad
    } -result [list [llength [kosta::mc::listed_seeds]] {}]
}

foreach design [kosta_test::designs] {
    test mc-independent-catches-$design "$design: the comparison with the deck flags runs.txt's figures garbled: every CMRR 6.02 dB up or down (a factor of 2) or negated (Acm/Adm), the least and greatest CMRR seeds swapped; every offset doubled, halved or negated, the least and greatest offset seeds swapped" -body {
        if {![dict exists $mc_test::closed_figures $design]} { error "the closed-loop deck of $design did not run" }
        lassign [dict get $mc_test::closed_figures $design] build closed
        set runs [mc_test::runs_lines $build $design]
        set all [lsort -integer [dict keys $closed]]
        set problems {}
        if {[llength [mc_test::disagreements $closed $runs]]} { lappend problems "the untouched runs are flagged" }
        foreach {figure index label script} {
            cmrr 1 "factor 2 up" {expr {$v + 20 * log10(2)}}
            cmrr 1 "factor 2 down" {expr {$v - 20 * log10(2)}}
            cmrr 1 "negated" {expr {-$v}}
            offset 0 "doubled" {expr {2 * $v}}
            offset 0 "halved" {expr {$v / 2}}
            offset 0 "negated" {expr {-$v}}
        } {
            set flagged [mc_test::flagged $closed [mc_test::garble_all $runs $index $script] $figure]
            if {$flagged ne $all} { lappend problems "$figure $label: flagged [llength $flagged] of [llength $all] seeds" }
        }
        foreach {figure index} {offset 0 cmrr 1} {
            lassign [mc_test::swap_extremes $runs $index] swapped pair
            set flagged [mc_test::flagged $closed $swapped $figure]
            if {$flagged ne $pair} { lappend problems "$figure least and greatest swapped (seeds $pair): flagged $flagged" }
        }
        set problems
    } -result {}
}

# The same garbling of the offsets, judged at the seeds where it can be seen:
# a change of an offset smaller than twice offset_tolerance is below what
# the comparison resolves (line_drive_5p's seed 16 had 0.52 uV with its
# earlier sizes, whose doubling moved it by 0.52 uV against the 2 uV
# tolerance, and the test above stood as a listed miss then). The test above
# keeps asking for every seed.
foreach design [kosta_test::designs] {
    test mc-independent-catches-visible-$design "$design: every offset doubled, halved or negated is flagged at every seed where the change exceeds twice the tolerance; the seeds below it are printed" -body {
        if {![dict exists $mc_test::closed_figures $design]} { error "the closed-loop deck of $design did not run" }
        lassign [dict get $mc_test::closed_figures $design] build closed
        set runs [mc_test::runs_lines $build $design]
        set problems {}
        foreach {label script} {
            "doubled" {expr {2 * $v}}
            "halved" {expr {$v / 2}}
            "negated" {expr {-$v}}
        } {
            set visible {}
            set hidden {}
            dict for {seed figures} $runs {
                set v [lindex $figures 0]
                set change [expr {abs([eval $script] - $v)}]
                if {$change > 2 * $mc_test::offset_tolerance} { lappend visible $seed } else { lappend hidden $seed }
            }
            puts "$design offset $label: [llength $visible] seeds where the change exceeds 2 x [expr {$mc_test::offset_tolerance * 1e6}] uV; below it: [expr {[llength $hidden] ? $hidden : {none}}]"
            set flagged [mc_test::flagged $closed [mc_test::garble_all $runs 0 $script] offset]
            foreach seed $visible {
                if {$seed ni $flagged} { lappend problems "offset $label: seed $seed not flagged" }
            }
            if {![llength $visible]} { lappend problems "offset $label: no seed where the change can be seen" }
        }
        set problems
    } -result {} -output {*} -match glob
}

test mc-summary-copy {an untouched copy of the listed run gives the same summary (the control for the refusals below)} -body {
    set copy [mc_test::copy_listed mc-summary-copy]
    expr {[mc_test::summary_of $copy] eq [list 0 $mc_test::listed_summary]}
} -result 1

test mc-summary-missing {runs.txt without seed 17 fails the summary naming it} -body {
    set copy [mc_test::copy_listed mc-summary-missing]
    mc_test::edit_runs $copy {^17 .*\n} {}
    mc_test::summary_of $copy
} -match regexp -result {^1 {.*runs.txt: seed 17 is missing}$}

test mc-summary-duplicated {runs.txt holding seed 4 twice fails the summary naming it} -body {
    set copy [mc_test::copy_listed mc-summary-duplicated]
    mc_test::edit_runs $copy {^(4 .*)$} "\\1\n\\1"
    mc_test::summary_of $copy
} -match regexp -result {^1 {.*runs.txt line \d+: seed 4 is there twice}$}

test mc-summary-garbled {a garbled offset of seed 9 and a nan CMRR of seed 10 each fail the summary naming the seed} -body {
    set one [mc_test::copy_listed mc-summary-garbled-1]
    mc_test::edit_runs $one {^9 (\S+)e-03 } {9 \1O-03 }
    set two [mc_test::copy_listed mc-summary-garbled-2]
    mc_test::edit_runs $two {^10 (\S+) \S+$} {10 \1 nan}
    list [mc_test::summary_of $one] [mc_test::summary_of $two]
} -match regexp -result {^\{1 \{.*runs.txt line \d+: seed 9: offset is not a number: '[^']+O-03'\}\} \{1 \{.*runs.txt line \d+: seed 10: cmrr is not a number: 'nan'\}\}$}

foreach {tag pattern replacement message} {
    conditions      {^# conditions (\S+) crc \S+$} {# conditions \1 crc 00000000} {*made under spec/conditions.tcl of crc 00000000, not the current one*}
    deck            {^# deck mismatch crc \S+$}    {# deck mismatch crc 00000000}  {*made by benches/mismatch.spice of crc 00000000, not the current one*}
    conditions-line {^# conditions .*\n}           {}                              {*no provenance line of the conditions*}
    deck-line       {^# deck mismatch .*\n}        {}                              {*no provenance line of the deck*}
} {
    test mc-summary-stale-$tag "runs.txt whose provenance shows $tag changed (or missing) since the runs fails the summary" -body {
        set copy [mc_test::copy_listed mc-summary-stale-$tag]
        mc_test::edit_runs $copy $pattern $replacement
        lassign [mc_test::summary_of $copy] code message
        list $code [string match $message_pattern $message]
    } -result {1 1} -setup [list set message_pattern $message]
}

test mc-summary-changed {seed 20's offset changed to another number in runs.txt fails the summary: it is not its log's} -body {
    set copy [mc_test::copy_listed mc-summary-changed]
    mc_test::edit_runs $copy {^20 \S+ } {20 1.0e-03 }
    mc_test::summary_of $copy
} -match regexp -result {^1 {.*runs.txt: seed 20 reads 1.0e-03 \S+, its log .*seed_20.log .*}$}

test mc-summary-failed-log {seed 12's log replaced by the log of a real failed ngspice run fails the summary naming the seed and the failure} -body {
    set copy [mc_test::copy_listed mc-summary-failed-log]
    set broken [mc_test::broken_build mc-summary-failed-run]
    set dir [file join $broken worker]
    kosta::mc::prepare_worker $dir $mc_test::variant [kosta::load_variant $mc_test::variant] \
        [file join $broken $mc_test::variant netlist $mc_test::variant.spice]
    kosta::run_status $dir seed_12.log ngspice -b -D mc_seed=12 mismatch.spice
    set log [lindex [glob -directory [file join $copy $mc_test::variant mc] worker*/seed_12.log] 0]
    file copy -force [file join $dir seed_12.log] $log
    mc_test::summary_of $copy
} -match regexp -result {^1 {seed 12: run log .*seed_12.log reports: Error: unknown subckt: .*sg13_hv_nmos_unknown.*}$}

test mc-summary-no-log {seed 3 without its log fails the summary naming it} -body {
    set copy [mc_test::copy_listed mc-summary-no-log]
    file delete {*}[glob -directory [file join $copy $mc_test::variant mc] worker*/seed_3.log]
    mc_test::summary_of $copy
} -match regexp -result {^1 {seed 3: no run log .*}$}

test mc-summary-foreign {runs.txt with a seed that is not listed (31) fails the summary} -body {
    set copy [mc_test::copy_listed mc-summary-foreign]
    mc_test::edit_runs $copy {^(30 .*)$} "\\1\n31 1.0e-03 7.5e+01"
    mc_test::summary_of $copy
} -match regexp -result {^1 {.*runs.txt: seed 31 is not one of the run's seeds .*}$}

test mc-summary-netlist {runs of a netlist that changed since fail the summary} -body {
    set copy [mc_test::copy_listed mc-summary-netlist]
    set netlist [file join $copy $mc_test::variant netlist $mc_test::variant.spice]
    kosta::write_file $netlist "[kosta::read_file $netlist]* changed\n"
    mc_test::summary_of $copy
} -match regexp -result {^1 {.*runs.txt: made from a netlist of crc [0-9a-f]{8}, not the current .*}$}

test mc-run-failed {runs whose ngspice fails (unknown model in the netlist) fail kosta::mc::run naming each seed; runs.txt keeps none of them and the summary fails} -body {
    set build [mc_test::broken_build mc-run-failed]
    set code [catch {mc_test::run $build 2 2 1} message]
    set lines [mc_test::runs_lines $build]
    set summary [kosta_test::with_build $build { catch {kosta::mc::summary $mc_test::variant {1 2}} m; set m }]
    list $code [regexp {seed 1: run log .* reports: Error: unknown subckt} $message] \
        [regexp {seed 2: run log .* reports: Error: unknown subckt} $message] \
        [regexp {worker1 exited 1: seed 1: ngspice exited 1} $message] [dict size $lines] \
        [regexp {^seed 1: run log .* reports: } $summary]
} -result {1 1 1 1 0 1}

test mc-extremes {least and greatest with their seeds on unequal values in both orders, and ties to the lowest seed in both orders} -body {
    set pairs {3 1.5 8 -2.0 5 0.7 12 4.25}
    set ties {4 1.0 2 1.0 9 0.5 7 0.5}
    set reversed {}
    foreach {s v} $pairs { set reversed [linsert $reversed 0 $s $v] }
    set ties_reversed {}
    foreach {s v} $ties { set ties_reversed [linsert $ties_reversed 0 $s $v] }
    list [kosta::mc::extremes $pairs] [kosta::mc::extremes $reversed] \
        [kosta::mc::extremes $ties] [kosta::mc::extremes $ties_reversed] \
        [catch {kosta::mc::extremes {}}] [catch {kosta::mc::extremes {1 0.5 2 abc}}]
} -result {{-2.0 8 4.25 12} {-2.0 8 4.25 12} {0.5 7 1.0 2} {0.5 7 1.0 2} 1 1}

test mc-printed-extremes {the printed least and greatest of the offset (mV) and the CMRR (dB), with their seeds, read from figures_text of runs written here with unequal figures, in both orders} -body {
    set rows $mc_test::unequal_rows
    set reversed {}
    foreach {seed offset cmrr} $rows { set reversed [linsert $reversed 0 $seed $offset $cmrr] }
    set out {}
    foreach {name written} [list forward $rows reversed $reversed] {
        set build [mc_test::written_runs mc-printed-$name $written]
        set seeds [lmap {seed offset cmrr} $written {set seed}]
        lappend out [mc_test::printed_extremes [mc_test::figures_text_of $build $seeds]]
    }
    set out
} -result {{{-2.0000 8 4.2500 12} {71.00 5 80.25 8}} {{-2.0000 8 4.2500 12} {71.00 5 80.25 8}}}

test mc-printed-extremes-damaged {copies of lib/mc.tcl with least and greatest swapped, in the printed text (figures_text), in the summary (summary) or in the proc (extremes), each print other least and greatest than mc-printed-extremes wants, for the offset and the CMRR, in both orders} -body {
    set rows $mc_test::unequal_rows
    set reversed {}
    foreach {seed offset cmrr} $rows { set reversed [linsert $reversed 0 $seed $offset $cmrr] }
    set want {{-2.0000 8 4.2500 12} {71.00 5 80.25 8}}
    set swap_names {offset_min offset_max offset_max offset_min cmrr_min cmrr_max cmrr_max cmrr_min}
    set swap_compare {{$value < $least} {$value > $least} {$value > $greatest} {$value < $greatest}}
    set before [kosta::build_dir]
    set problems {}
    foreach {name written} [list forward $rows reversed $reversed] {
        set build [mc_test::written_runs mc-printed-damaged-$name $written]
        set seeds [lmap {seed offset cmrr} $written {set seed}]
        foreach {proc map} [list figures_text $swap_names summary $swap_names extremes $swap_compare] {
            set printed [mc_test::printed_extremes [mc_test::damaged_figures_text $build $seeds $proc $map]]
            foreach got $printed wanted $want figure {offset cmrr} {
                if {$got eq $wanted} { lappend problems "$name, $proc swapped: $figure still printed $got" }
            }
        }
    }
    if {[kosta::build_dir] ne $before} { lappend problems "KOSTA_BUILD left at [kosta::build_dir], was $before" }
    set problems
} -result {}

test mc-listed-printed {the listed run's summary.txt prints the least and greatest offset and CMRR of runs.txt, with their seeds (sorted here, at the printed precision)} -body {
    set build $mc_test::listed_build
    set printed [mc_test::printed_extremes [kosta::read_file [file join $build $mc_test::variant mc summary.txt]]]
    set lines [mc_test::runs_lines $build]
    set out {}
    foreach {index scale digits} {0 1e3 4 1 1 2} got $printed {
        set by_value [lsort -real -index 1 [lmap {s f} $lines {list $s [lindex $f $index]}]]
        lassign [lindex $by_value 0] least_seed least
        lassign [lindex $by_value end] greatest_seed greatest
        set want [list [format %.${digits}f [expr {$least * $scale}]] $least_seed \
            [format %.${digits}f [expr {$greatest * $scale}]] $greatest_seed]
        lappend out [expr {$got eq $want}]
    }
    set out
} -result {1 1}

test mc-make {make mc N=3 SEED=40 prints the figures and writes the offset histogram PNG} -body {
    set build [mc_test::build mc-make]
    lassign [mc_test::make_mc $build {} N=3 SEED=40] code output
    set png [file join $build $mc_test::variant mc offset_histogram.png]
    set head ""
    if {[file exists $png]} {
        set fh [open $png rb]
        set head [read $fh 8]
        close $fh
    }
    list $code [regexp {3 mismatch runs, seeds 40 \.\. 42} $output] \
        [regexp {least -?[0-9.]+ mV \(seed 4[012]\), greatest -?[0-9.]+ mV \(seed 4[012]\)} $output] \
        [regexp {DC CMRR} $output] [expr {$head eq "\x89PNG\r\n\x1a\n"}] [expr {[file size $png] > 5000}] \
        [dict keys [mc_test::runs_lines $build]]
} -result {0 1 1 1 1 1 {40 41 42}}

test mc-make-one {make mc N=1 runs one seed: its offset, a sigma named as not defined, and the PNG} -body {
    set build [mc_test::build mc-make-one]
    lassign [mc_test::make_mc $build {} N=1 SEED=41] code output
    list $code [regexp {1 mismatch runs, seeds 41 \.\. 41} $output] \
        [regexp {sigma not defined for one run} $output] \
        [file exists [file join $build $mc_test::variant mc offset_histogram.png]] \
        [dict keys [mc_test::runs_lines $build]]
} -result {0 1 1 1 41}

test mc-make-plot-fails {make mc fails, and leaves no PNG, when the histogram cannot be drawn (a matplotlib that does not import)} -body {
    set build [mc_test::build mc-make-plot-fails]
    set fake [file join $build fake_python]
    file mkdir [file join $fake matplotlib]
    kosta::write_file [file join $fake matplotlib __init__.py] "raise ImportError('matplotlib withheld by tests/mc.test')\n"
    set path $fake
    if {[info exists ::env(PYTHONPATH)] && $::env(PYTHONPATH) ne ""} { append path : $::env(PYTHONPATH) }
    lassign [mc_test::make_mc $build [list PYTHONPATH=$path] N=2 SEED=1] code output
    list [expr {$code != 0}] [regexp {kosta mc sc_buffer_1p: FAIL: offset histogram: lib/mc_histogram.py failed: .*matplotlib withheld} $output] \
        [file exists [file join $build $mc_test::variant mc offset_histogram.png]]
} -result {1 1 0}

test mc-make-half {make mc with N but no SEED fails instead of running something else} -body {
    set build [mc_test::build mc-make-half]
    lassign [mc_test::make_mc $build {} N=3] code output
    list [expr {$code != 0}] [regexp {usage: .*kosta mc VARIANT \?COUNT FIRST_SEED\?} $output] \
        [file exists [file join $build $mc_test::variant mc]]
} -result {1 1 0}

cleanupTests
