# Mismatch runs (lib/mc.tcl, benches/mismatch.spice, spec/mismatch.tcl,
# `make mc`): the listed seeds, the 30 listed runs and their summary, bit for
# bit repeatability of a seed across build folders, worker counts and run
# order, the summary's refusals (missing, duplicated, garbled, changed or
# failed run, run of another netlist), the least/greatest proc, `make mc` and
# its histogram, and an independent simulation of every seed's offset and CMRR.
#
# The independent deck (tests/cases/mc_closed_loop.spice) shares with the
# bench the run folder's setup.spice (corner sections, 27 C, supply, bench
# conditions, load), dut.spice around the same netlist, the kit and ngspice.
# It does not share the circuit (a unity-gain follower held through 1 GH, as
# ac_cmrr.spice, against the bench's open-loop servo that holds out at vcm),
# the offset's definition (v(inp)-v(out) of the follower against the v(inp)-
# v(inn) that brings out to vcm), or the process: its seeds run in one ngspice,
# in reverse order, the first seed again at the end.
source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval mc_test {
    variable variant sc_buffer_1p
    # The follower's and the open-loop operating points differ by about one
    # offset at the output and half an offset in common mode, which moves the
    # input-referred offset by about offset/gain + offset/CMRR: 0.6 uV at the
    # largest offset (3.7 mV) of the listed seeds. 2 uV holds that with margin
    # and is far below a factor of 2 or a swapped sign (offsets of 0.05-4 mV).
    variable offset_tolerance 2e-6
    # CMRR: the same op points moved it by up to 0.031 dB over the listed seeds.
    variable cmrr_tolerance 0.1
    # Offset sigma of the two methods over the same seeds, relative.
    variable sigma_tolerance 0.01
    # The build folder of the listed run, set by test mc-listed-run.
    variable listed_build ""
    variable listed_summary ""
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
proc mc_test::runs_lines {build} {
    variable variant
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

test mc-independent {every listed seed's offset and CMRR from the closed-loop deck (reverse order, one process, first seed again at the end) agree with the runs; the repeated seed is identical} -body {
    set dir [kosta_test::scratch mc-independent]
    set build $mc_test::listed_build
    set netlist [file join $build $mc_test::variant netlist $mc_test::variant.spice]
    kosta::mc::prepare_worker $dir $mc_test::variant [kosta::load_variant $mc_test::variant] $netlist
    set seeds [lreverse [kosta::mc::listed_seeds]]
    lappend seeds [lindex $seeds 0]
    set deck [kosta::read_file [file join $::kosta_test_root tests cases mc_closed_loop.spice]]
    if {![regsub -line {^set mc_seeds = .*$} $deck "set mc_seeds = ( $seeds )" deck]} { error "no seed line in the deck" }
    kosta::write_file [file join $dir mc_closed_loop.spice] $deck
    kosta::run_logged $dir mc_closed_loop.log ngspice -b mc_closed_loop.spice
    set text [kosta::read_file [file join $dir mc_closed_loop.log]]
    set failure [kosta::sim::failure_line $text]
    if {$failure ne ""} { error "closed-loop deck: $failure" }
    # One row per "KOSTA_CL seed N" line: {seed offset cmrr}, both figures owed.
    set closed {}
    foreach line [split $text \n] {
        if {[regexp {^KOSTA_CL seed (\d+)$} $line -> seed]} { lappend closed [list $seed] }
        if {[regexp {^cl_(offset|cmrr) = (\S+)$} $line -> name value]} {
            if {![llength $closed] || [llength [lindex $closed end]] != ($name eq "offset" ? 1 : 2)} {
                error "closed-loop deck: cl_$name out of place: '$line'"
            }
            lset closed end end+1 $value
        }
    }
    foreach row $closed {
        if {[llength $row] != 3} { error "closed-loop deck: seed [lindex $row 0] has no offset or no CMRR" }
    }
    set runs [mc_test::runs_lines $build]
    set bad {}
    foreach row [lrange $closed 0 end-1] {
        lassign $row seed offset cmrr
        lassign [dict get $runs $seed] run_offset run_cmrr
        if {abs($offset - $run_offset) > $mc_test::offset_tolerance} { lappend bad "seed $seed offset $offset, runs $run_offset" }
        if {abs($cmrr - $run_cmrr) > $mc_test::cmrr_tolerance} { lappend bad "seed $seed cmrr $cmrr, runs $run_cmrr" }
    }
    lassign [mc_test::mean_sigma [lmap row [lrange $closed 0 end-1] {lindex $row 1}]] - closed_sigma
    set sigma [dict get $mc_test::listed_summary offset_sigma]
    puts [format "mc-independent: offset sigma %.4f mV (runs), %.4f mV (closed loop)" [expr {$sigma * 1e3}] [expr {$closed_sigma * 1e3}]]
    if {abs($closed_sigma - $sigma) > $mc_test::sigma_tolerance * $sigma} { lappend bad "sigma $closed_sigma, runs $sigma" }
    list [llength $closed] [lmap row $closed {lindex $row 0}] $bad \
        [expr {[lrange [lindex $closed 0] 1 end] eq [lrange [lindex $closed end] 1 end]}]
} -result [list 31 [concat [lreverse [kosta::mc::listed_seeds]] 30] {} 1]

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
