# Mismatch stage: fixed-seed mismatch runs of the schematic netlist at the
# corner of spec/mismatch.tcl (typical with mismatch, 27 C, 3.3 V).
#
# Each run is one ngspice process of benches/mismatch.spice with one seed
# (-D mc_seed=N); the deck does `setseed N` then `reset`, so the seed alone
# names the draw. It measures:
#   offset: the differential input v(inp)-v(inn), in V, that brings out to the
#           common mode vcm in open loop, inn held at vcm;
#   cmrr:   DC CMRR in dB, the differential gain over the common-mode gain at
#           low_freq (1 Hz) with the operating point held, as ac_cmrr.spice.
# The seeds are split among workers (kosta::pool), each with its own run
# folder build/<variant>/mc/worker<K> and its own slice of seeds; each seed's
# log is seed_<N>.log there. The merge writes build/<variant>/mc/runs.txt
# ("seed offset cmrr" a line, as the logs print them, under a provenance line
# naming the netlist's CRC-32) and summary.txt (the printed figures); seeds.txt
# records the seeds the run was asked for. kosta::mc::summary, for the check,
# reads runs.txt and the logs back: a seed that is missing, twice there, not a
# number or whose log shows an ngspice failure is an error naming it, so a
# run is never dropped from the count.

source [file join [kosta::root] spec mismatch.tcl]

namespace eval kosta::mc {
    # The keys of the dict kosta::mc::summary returns (V, dB, seeds).
    variable summary_keys {runs seeds offset_mean offset_sigma offset_min offset_min_seed
        offset_max offset_max_seed cmrr_min cmrr_min_seed cmrr_max cmrr_max_seed cmrr_mean}
}

# A plain decimal number (Tcl's `string is double` also takes nan, inf,
# 0x10 and 1e999, which no run may report).
proc kosta::mc::number {text} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} { return 0 }
    if {[catch {expr {double($text)}} value]} { return 0 }
    return [expr {$value == $value && abs($value) < 1e300}]
}

# Seeds are positive integers below 2^31 (ngspice's setseed takes an int),
# written plainly, each once. Errors name the seed.
proc kosta::mc::check_seeds {seeds what} {
    if {![llength $seeds]} { error "$what: no seeds" }
    set seen {}
    foreach seed $seeds {
        if {![regexp {^[1-9][0-9]{0,9}$} $seed] || $seed > 2147483647} {
            error "$what: seed '$seed' is not a positive integer below 2^31"
        }
        if {$seed in $seen} { error "$what: seed $seed is listed twice" }
        lappend seen $seed
    }
    return $seeds
}

# The listed seeds of spec/mismatch.tcl, held against the listed count.
proc kosta::mc::listed_seeds {} {
    set seeds [list {*}$kosta::mismatch::seeds]
    check_seeds $seeds "spec/mismatch.tcl"
    if {[llength $seeds] != $kosta::mismatch::count} {
        error "spec/mismatch.tcl lists [llength $seeds] seeds, not the $kosta::mismatch::count it names"
    }
    return $seeds
}

# Seeds first .. first+count-1.
proc kosta::mc::seed_range {count first} {
    if {![regexp {^[1-9][0-9]*$} $count]} { error "mismatch run count '$count' is not a positive integer" }
    if {![regexp {^[1-9][0-9]*$} $first]} { error "first seed '$first' is not a positive integer" }
    set seeds {}
    for {set i 0} {$i < $count} {incr i} { lappend seeds [expr {$first + $i}] }
    return [check_seeds $seeds "seeds $first .. [expr {$first + $count - 1}]"]
}

proc kosta::mc::dir {variant_name} {
    return [kosta::build_dir $variant_name mc]
}

# The seeds split among at most width workers, dealt in turn (seed i to
# worker i mod width), so each worker gets a share and runs them in order.
proc kosta::mc::slices {seeds width} {
    set count [expr {min($width, [llength $seeds])}]
    set slices [lrepeat $count {}]
    set i 0
    foreach seed $seeds {
        lset slices [expr {$i % $count}] end+1 $seed
        incr i
    }
    return $slices
}

# A worker's run folder: the kit's .spiceinit, setup.spice at the mismatch
# corner, dut.spice around the netlist and the bench.
proc kosta::mc::prepare_worker {dir variant_name variant netlist} {
    set corner $kosta::mismatch::corner
    kosta::sim::check_corner mismatch $corner
    file mkdir $dir
    kosta::sim::prepare_run $dir $variant_name $variant mismatch $netlist $corner
    file copy -force [file join [kosta::root] benches mismatch.spice] [file join $dir mismatch.spice]
}

# The command of one worker: one ngspice per seed, one after another, each
# seed's output to seed_<N>.log. ngspice exits 0 after most failures, so the
# logs are read afterwards (parse_log); a non-zero exit is reported too.
proc kosta::mc::worker_command {seeds} {
    set script {
        status=0
        for seed in "$@"; do
            ngspice -b -D mc_seed="$seed" mismatch.spice > "seed_$seed.log" 2>&1 ||
                { echo "seed $seed: ngspice exited $?"; status=1; }
        done
        exit $status
    }
    return [list sh -c $script mc_worker {*}$seeds]
}

# The one log of a seed under the mc folder; none or more than one is an error.
proc kosta::mc::log_path {variant_name seed} {
    set logs [glob -nocomplain -directory [dir $variant_name] -- worker*/seed_$seed.log]
    if {![llength $logs]} { error "seed $seed: no run log (worker*/seed_$seed.log) under [dir $variant_name]" }
    if {[llength $logs] > 1} { error "seed $seed: [llength $logs] run logs: [join [lsort $logs] {, }]" }
    return [lindex $logs 0]
}

# {offset cmrr} of one seed's log. A failure line, a log of another seed, a
# missing figure or one that is not a number is an error naming the seed.
proc kosta::mc::parse_log {path seed} {
    set text [kosta::read_file $path]
    set failure [kosta::sim::failure_line $text]
    if {$failure ne ""} { error "seed $seed: run log $path reports: $failure" }
    if {![regexp -line {^KOSTA_MC seed (\S+)\s*$} $text -> logged]} {
        error "seed $seed: run log $path has no 'KOSTA_MC seed' line (the run did not reach its operating point)"
    }
    if {$logged ne $seed} { error "seed $seed: run log $path is of seed $logged" }
    set figures {}
    foreach name {mc_offset mc_cmrr} {
        if {![regexp -line "^$name = (\\S+)\\s*\$" $text -> value]} {
            error "seed $seed: run log $path has no $name"
        }
        if {![number $value]} { error "seed $seed: run log $path: $name is not a number: '$value'" }
        lappend figures $value
    }
    return $figures
}

# Writes runs.txt from the seeds' logs, in seed-list order; a seed whose log
# fails is left out of it (the summary then fails naming it). Returns the
# reasons of the seeds left out.
proc kosta::mc::merge {variant_name seeds netlist} {
    set corner $kosta::mismatch::corner
    set lines [list \
        "# KOSTA mismatch runs of $variant_name: [dict get $corner mos] [dict get $corner res] [dict get $corner cap], [dict get $corner temp] C, $kosta::conditions::supply V, schematic netlist" \
        {*}[split [string trimright [kosta::sim::provenance_text $netlist mismatch] \n] \n] \
        "# seed offset_V cmrr_dB (offset: v(inp)-v(inn) that brings out to vcm, inn at vcm, open loop; cmrr at low_freq)"]
    set problems {}
    foreach seed $seeds {
        if {[catch {parse_log [log_path $variant_name $seed] $seed} figures]} {
            lappend problems $figures
            continue
        }
        lappend lines "$seed [join $figures]"
    }
    kosta::write_file [file join [dir $variant_name] runs.txt] "[join $lines \n]\n"
    return $problems
}

# Reads runs.txt: returns {crc runs} with runs a dict seed -> {offset cmrr}.
# An unparsed line, a seed twice or a figure that is not a number is an error
# naming the line and seed.
proc kosta::mc::read_runs {path} {
    set runs [dict create]
    set crc ""
    set number 0
    set source [dict create]
    foreach line [split [kosta::read_file $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} continue
        if {[regexp {^# netlist \S+ crc ([0-9a-f]{8})$} $line -> crc]} continue
        if {[regexp {^# conditions spec/conditions\.tcl crc ([0-9a-f]{8})$} $line -> conditions]} { dict set source conditions $conditions; continue }
        if {[regexp {^# deck mismatch crc ([0-9a-f]{8})$} $line -> deck]} { dict set source deck $deck; continue }
        if {[string index $line 0] eq "#"} continue
        set fields [regexp -all -inline {\S+} $line]
        set seed [lindex $fields 0]
        if {[llength $fields] != 3} {
            error "$path line $number (seed $seed): unparsed line '$line' (want: seed offset cmrr)"
        }
        if {![regexp {^[1-9][0-9]*$} $seed]} { error "$path line $number: seed '$seed' is not a positive integer" }
        lassign $fields - offset cmrr
        if {![number $offset]} { error "$path line $number: seed $seed: offset is not a number: '$offset'" }
        if {![number $cmrr]} { error "$path line $number: seed $seed: cmrr is not a number: '$cmrr'" }
        if {[dict exists $runs $seed]} { error "$path line $number: seed $seed is there twice" }
        dict set runs $seed [list $offset $cmrr]
    }
    if {$crc eq ""} { error "$path: no provenance line (# netlist PATH crc CRC)" }
    foreach {key what} {conditions "# conditions spec/conditions.tcl crc CRC" deck "# deck mismatch crc CRC"} {
        if {![dict exists $source $key]} { error "$path: no provenance line of the $key ($what)" }
    }
    return [list $crc $runs $source]
}

# The least and greatest of a list {seed value seed value ...}: returns
# {least least_seed greatest greatest_seed}. Equal values go to the lowest
# seed, so the result does not depend on the order of the list.
proc kosta::mc::extremes {pairs} {
    if {![llength $pairs] || [llength $pairs] % 2} { error "extremes: want seed value pairs, got '$pairs'" }
    set least ""
    set greatest ""
    foreach {seed value} $pairs {
        # A value that is no number would be compared as a string.
        if {![string is double -strict $value]} { error "extremes: seed $seed: '$value' is not a number" }
        if {$least eq "" || $value < $least || ($value == $least && $seed < $least_seed)} {
            set least $value
            set least_seed $seed
        }
        if {$greatest eq "" || $value > $greatest || ($value == $greatest && $seed < $greatest_seed)} {
            set greatest $value
            set greatest_seed $seed
        }
    }
    return [list $least $least_seed $greatest $greatest_seed]
}

# Mean and sample standard deviation (n-1) of a list of numbers; one value
# has no sample deviation: its sigma is "" (printed as not defined).
proc kosta::mc::mean_sigma {values} {
    set n [llength $values]
    if {$n < 1} { error "no runs to take a mean of" }
    if {$n == 1} { return [list [expr {double([lindex $values 0])}] ""] }
    set sum 0.0
    foreach v $values { set sum [expr {$sum + $v}] }
    set mean [expr {$sum / $n}]
    set squares 0.0
    foreach v $values { set squares [expr {$squares + ($v - $mean) ** 2}] }
    return [list $mean [expr {sqrt($squares / ($n - 1))}]]
}

# The figures of the mismatch runs of a variant, from build/<variant>/mc/:
# a dict with the keys of summary_keys (V and dB). seeds: the seeds the runs
# must cover, exactly (default: the listed seeds of spec/mismatch.tcl, as the
# gate wants). Errors, each naming its seed: a seed with no log, two logs or
# a log that shows an ngspice failure; a seed missing from runs.txt, there
# twice, with a figure that is no number or not its log's, or not among the
# seeds. Also an error: runs.txt made from another netlist than the current
# schematic one.
proc kosta::mc::summary {variant_name {seeds ""}} {
    if {$seeds eq ""} { set seeds [listed_seeds] } else { check_seeds $seeds "summary of $variant_name" }
    set path [file join [dir $variant_name] runs.txt]
    lassign [read_runs $path] crc runs source
    set netlist [kosta::sim::view_netlist $variant_name sch]
    if {![file readable $netlist]} { error "$path: the schematic netlist $netlist is gone" }
    if {[kosta::sim::file_crc $netlist] ne $crc} {
        error "$path: made from a netlist of crc $crc, not the current $netlist (crc [kosta::sim::file_crc $netlist]): rerun kosta mc"
    }
    if {[kosta::sim::file_crc [kosta::sim::conditions_path]] ne [dict get $source conditions]} {
        error "$path: made under spec/conditions.tcl of crc [dict get $source conditions], not the current one: rerun kosta mc"
    }
    if {[kosta::sim::file_crc [kosta::sim::deck_path mismatch]] ne [dict get $source deck]} {
        error "$path: made by benches/mismatch.spice of crc [dict get $source deck], not the current one: rerun kosta mc"
    }
    foreach seed [dict keys $runs] {
        if {$seed ni $seeds} { error "$path: seed $seed is not one of the run's seeds ($seeds)" }
    }
    set offsets {}
    set cmrrs {}
    foreach seed $seeds {
        set log [log_path $variant_name $seed]
        lassign [parse_log $log $seed] log_offset log_cmrr
        if {![dict exists $runs $seed]} { error "$path: seed $seed is missing" }
        lassign [dict get $runs $seed] offset cmrr
        # runs.txt is a copy of the logs' figures: a line that differs was changed.
        if {$offset != $log_offset || $cmrr != $log_cmrr} {
            error "$path: seed $seed reads $offset $cmrr, its log $log $log_offset $log_cmrr"
        }
        lappend offsets $seed $offset
        lappend cmrrs $seed $cmrr
    }
    lassign [mean_sigma [dict values $offsets]] offset_mean offset_sigma
    lassign [extremes $offsets] offset_min offset_min_seed offset_max offset_max_seed
    lassign [mean_sigma [dict values $cmrrs]] cmrr_mean
    lassign [extremes $cmrrs] cmrr_min cmrr_min_seed cmrr_max cmrr_max_seed
    set runs [llength $seeds]
    set result [dict create]
    variable summary_keys
    foreach key $summary_keys { dict set result $key [set $key] }
    return $result
}

# A sigma in V as printed: mV, or why there is none.
proc kosta::mc::sigma_text {sigma} {
    if {$sigma eq ""} { return "not defined for one run" }
    return [format "%.4f mV (sample, n-1)" [expr {$sigma * 1e3}]]
}

# The figures as printed by kosta mc and written to summary.txt.
proc kosta::mc::figures_text {variant_name summary} {
    set corner $kosta::mismatch::corner
    dict with summary {
        set lines [list \
            "mc: $variant_name: $runs mismatch runs, seeds [lindex $seeds 0] .. [lindex $seeds end] ($runs listed in runs.txt)" \
            "    corner [dict get $corner mos] [dict get $corner res] [dict get $corner cap], [dict get $corner temp] C, $kosta::conditions::supply V, schematic netlist" \
            "  offset (v(inp)-v(inn) that brings out to vcm, inn at vcm, open loop):" \
            [format "    mean %.4f mV, sigma %s" [expr {$offset_mean * 1e3}] [sigma_text $offset_sigma]] \
            [format "    least %.4f mV (seed %s), greatest %.4f mV (seed %s)" \
                [expr {$offset_min * 1e3}] $offset_min_seed [expr {$offset_max * 1e3}] $offset_max_seed] \
            "  DC CMRR (at low_freq, operating point held):" \
            [format "    least %.2f dB (seed %s), greatest %.2f dB (seed %s), mean %.2f dB (of the dB values)" \
                $cmrr_min $cmrr_min_seed $cmrr_max $cmrr_max_seed $cmrr_mean]]
    }
    return "[join $lines \n]\n"
}

# Runs the mismatch seeds of a variant: no count, the listed seeds of
# spec/mismatch.tcl; count and first, seeds first .. first+count-1. Workers
# (kosta::pool, KOSTA_JOBS wide) each run a slice of the seeds in a run folder
# of their own. Writes runs.txt and summary.txt, prints the figures and
# returns the summary; any seed that did not give its figures is an error.
proc kosta::mc::run {variant_name {count ""} {first ""}} {
    if {$count eq "" && $first eq ""} {
        set seeds [listed_seeds]
    } elseif {$count eq "" || $first eq ""} {
        error "kosta::mc::run: give both a count and a first seed, or neither (the listed seeds)"
    } else {
        set seeds [seed_range $count $first]
    }
    kosta::require_tool ngspice
    set variant [kosta::load_variant $variant_name]
    set netlist [kosta::sim::view_netlist $variant_name sch]
    if {![file readable $netlist]} { error "schematic netlist $netlist is missing: run kosta netlist first" }
    set started [clock milliseconds]
    set mc_dir [kosta::fresh_dir [dir $variant_name]]
    kosta::write_file [file join $mc_dir seeds.txt] "[join $seeds \n]\n"
    set jobs {}
    set k 0
    foreach slice [slices $seeds [kosta::pool::width]] {
        incr k
        set worker_dir [file join $mc_dir worker$k]
        prepare_worker $worker_dir $variant_name $variant $netlist
        lappend jobs [list worker$k $worker_dir worker.log {*}[worker_command $slice]]
    }
    set codes [kosta::pool::run $jobs]
    set problems {}
    dict for {name code} $codes {
        if {$code != 0} {
            set text [string trim [kosta::read_file [file join $mc_dir $name worker.log]]]
            lappend problems "$name exited $code: $text"
        }
    }
    set problems [concat $problems [merge $variant_name $seeds $netlist]]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    if {[llength $problems]} {
        error "mismatch runs of $variant_name failed (runs.txt holds the others):\n[join $problems \n]"
    }
    set summary [summary $variant_name $seeds]
    set text [figures_text $variant_name $summary]
    append text [format "  %d runs in %.1f s, %d worker(s) at once; per run: %s\n" \
        [llength $seeds] $seconds [llength $jobs] [file join $mc_dir runs.txt]]
    kosta::write_file [file join $mc_dir summary.txt] $text
    puts -nonewline $text
    return $summary
}

# Draws the histogram of the offsets in runs.txt as offset_histogram.png
# (lib/mc_histogram.py, matplotlib). A plot that cannot be made is an error.
proc kosta::mc::histogram {variant_name} {
    set runs [file join [dir $variant_name] runs.txt]
    set png [file join [dir $variant_name] offset_histogram.png]
    file delete -force $png
    kosta::require_tool python3
    set script [file join [kosta::root] lib mc_histogram.py]
    if {[catch {exec python3 $script $runs $png $variant_name 2>@1} output]} {
        error "offset histogram: lib/mc_histogram.py failed: $output"
    }
    if {![file exists $png]} { error "offset histogram: $png was not written" }
    set fh [open $png rb]
    set head [read $fh 8]
    close $fh
    if {$head ne "\x89PNG\r\n\x1a\n"} { error "offset histogram: $png is not a PNG" }
    puts "  offset histogram: $png"
    return $png
}

# kosta mc VARIANT ?COUNT FIRST_SEED?: the runs, their figures and the histogram.
proc kosta::mc::command {variant_name args} {
    run $variant_name {*}$args
    histogram $variant_name
}
