# Matching check (lib/match.tcl, layout/check_matching.py) on synthetic
# layouts that tests/cases/matching_rows.py draws here, in a scratch
# folder (no GDS is committed): rows of single-finger transistors of the pair
# (M1/M2, dummies on vdd) and the load (M3/M4, dummies on vss).
#
# The true layout passes, with every term of both groups printed; each planted
# variant (AABB order, a dummy removed at one end, one finger with source and
# drain swapped, a row shifted by one grid step in x or in y, a finger count
# other than the one stated) fails, naming the group and the term, while
# every other term passes. A shift that moves a device centroid by less than
# one grid step passes. A GDS of random bytes, a truncated, empty (no cell),
# zero-byte or missing GDS, a top cell that is not there, a needed net
# without a label, a resistor whose body joins two labelled nets and a device
# without any finger fail with the script's own reason. The parser fails on an
# unparsed line, a missing term, a missing group, a second verdict, a verdict
# that contradicts its terms, a group not asked for and an exit code that
# disagrees with the lines. The gate reads build/<v>/layout/<v>.gds with the
# finger counts of sizes/<v>.tcl and logs into build/<v>/match/.
#
# On the real layout of every design (Magic on a repository copy): the true
# layout passes, and four planted patches of the layout code each fail on
# their term in both groups: rows drawn A A B B (centroid_x), each row's left
# dummy left out (dummies), the first B finger's source and drain swapped
# (orientation), and the dummies' source and drain left untied with their
# gate tied (dummies: a check that looked at a dummy's gate alone would pass
# that layout).
source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval match_test {
    variable dir [kosta_test::scratch match]
    variable writer [file join $::kosta_test_root tests cases matching_rows.py]
    # The finger counts the synthetic rows hold: pair D A B B A A B B A D, load D A B B A D.
    variable nf {M1 4 M2 4 M3 2 M4 2}
    variable runs 0
}

# Draws the synthetic layout (writer options in args) into the scratch folder; returns its path.
proc match_test::gds {name args} {
    variable dir
    variable writer
    set path [file join $dir $name.gds]
    exec [kosta::drc::python_exe] $writer --out $path {*}$args
    return $path
}

# Runs kosta::match::check in a fresh run folder; returns {verdict printed log}.
proc match_test::check {gds {top matching_rows} {nf default}} {
    variable dir
    variable runs
    if {$nf eq "default"} { set nf $match_test::nf }
    set rundir [file join $dir run[incr runs]]
    set printed [kosta_test::capture_stdout {
        set verdict [kosta::match::check $gds $top $rundir $nf]
    }]
    return [list $verdict $printed [kosta::read_file [file join $rundir match.log]]]
}

# The printed term lines ("match:   GROUP TERM status ...") whose status is not pass.
proc match_test::failed_terms {printed} {
    set failed {}
    foreach line [split $printed \n] {
        if {[regexp {^match:   (\S+) (fingers|centroid_x|centroid_y|orientation|dummies) +(\S+)} $line -> group term status]
                && $status ne "pass"} {
            lappend failed "$group $term $status"
        }
    }
    return $failed
}

# The printed FAIL reasons ("match:   FAIL: ...").
proc match_test::reasons {printed} {
    return [lmap {- reason} [regexp -all -inline -line {^match:   FAIL: (.*)$} $printed] { set reason }]
}

# What the check of a planted variant gives: the verdict, the failed terms as
# printed, and the printed reasons.
proc match_test::planted {name args} {
    lassign [check [gds $name {*}$args]] verdict printed
    return [list $verdict [failed_terms $printed] [reasons $printed]]
}

# The check on a GDS that cannot be judged: the verdict, the printed group
# lines and the reasons.
proc match_test::cannot_run {gds {top matching_rows}} {
    lassign [check $gds $top] verdict printed
    set groups [regexp -all -inline -line {^match:   (?:pair|load) .*$} $printed]
    return [list $verdict $groups [reasons $printed]]
}

set match_test::true_log [join {
    {MATCH pair row 1 y=0.5000 um: D M1 M2 M2 M1 M1 M2 M2 M1 D}
    {MATCH pair fingers pass M1 4 M2 4 dummies 2 rows 1 (stated M1 4 M2 4)}
    {MATCH pair centroid_x pass M1 10.7500 M2 10.7500 um}
    {MATCH pair centroid_y pass M1 0.5000 M2 0.5000 um}
    {MATCH pair orientation pass source on the left in all 8 fingers}
    {MATCH pair dummies pass every row (1) starts and ends with a dummy on vdd}
    {MATCH pair verdict pass}
    {MATCH load row 1 y=-29.5000 um: D M3 M4 M4 M3 D}
    {MATCH load fingers pass M3 2 M4 2 dummies 2 rows 1 (stated M3 2 M4 2)}
    {MATCH load centroid_x pass M3 6.3500 M4 6.3500 um}
    {MATCH load centroid_y pass M3 -29.5000 M4 -29.5000 um}
    {MATCH load orientation pass source on the left in all 4 fingers}
    {MATCH load dummies pass every row (1) starts and ends with a dummy on vss}
    {MATCH load verdict pass}
} \n]\n

# ---------------------------------------------------------------------------
# Arguments from the topology

test match-arguments-from-topology {the groups, their devices' drain, gate and source nets and the dummy net come from lib/topology.tcl} -body {
    kosta::match::arguments a.gds top [kosta::match::groups] {M1 4 M2 4 M3 2 M4 2}
} -result [list --gds a.gds --top top \
    --group {pair:M1=mirror,inn,tail;M2=stage1,inp,tail:vdd} --nf pair:M1=4,M2=4 \
    --group {load:M3=mirror,mirror,vss;M4=stage1,mirror,vss:vss} --nf load:M3=2,M4=2]

test match-arguments-without-nf {no finger counts: no --nf} -body {
    kosta::match::arguments a.gds top [kosta::match::groups]
} -result [list --gds a.gds --top top \
    --group {pair:M1=mirror,inn,tail;M2=stage1,inp,tail:vdd} \
    --group {load:M3=mirror,mirror,vss;M4=stage1,mirror,vss:vss}]

# ---------------------------------------------------------------------------
# The true layout

test match-true-passes {the true synthetic layout passes; the script's lines and the printed verdicts, every term of both groups} -body {
    lassign [match_test::check [match_test::gds true]] verdict printed log
    list $verdict $log $printed
} -match glob -result [list pass $match_test::true_log [join {
    {match: matching_rows: matching check of pair, load on */match/true.gds}
    {match:   pair row 1 y=0.5000 um: D M1 M2 M2 M1 M1 M2 M2 M1 D}
    {match:   pair fingers     pass M1 4 M2 4 dummies 2 rows 1 (stated M1 4 M2 4)}
    {match:   pair centroid_x  pass M1 10.7500 M2 10.7500 um}
    {match:   pair centroid_y  pass M1 0.5000 M2 0.5000 um}
    {match:   pair orientation pass source on the left in all 8 fingers}
    {match:   pair dummies     pass every row (1) starts and ends with a dummy on vdd}
    {match:   pair verdict pass}
    {match:   load row 1 y=-29.5000 um: D M3 M4 M4 M3 D}
    {match:   load fingers     pass M3 2 M4 2 dummies 2 rows 1 (stated M3 2 M4 2)}
    {match:   load centroid_x  pass M3 6.3500 M4 6.3500 um}
    {match:   load centroid_y  pass M3 -29.5000 M4 -29.5000 um}
    {match:   load orientation pass source on the left in all 4 fingers}
    {match:   load dummies     pass every row (1) starts and ends with a dummy on vss}
    {match:   load verdict pass}
    {match: matching_rows: PASS (log */match.log)}
} \n]\n]

test match-true-two-rows-passes {the pair in two rows D A B B A D passes: centroids over both rows, a dummy at each end of each row} -body {
    lassign [match_test::check [match_test::gds two_rows --pattern pair:DABBAD,DABBAD]] verdict printed
    list $verdict [regexp -all -inline -line {^match:   pair (?:row|centroid|dummies|verdict).*$} $printed]
} -result {pass {{match:   pair row 1 y=12.5000 um: D M1 M2 M2 M1 D} {match:   pair row 2 y=0.5000 um: D M1 M2 M2 M1 D} {match:   pair centroid_x  pass M1 6.3500 M2 6.3500 um} {match:   pair centroid_y  pass M1 6.5000 M2 6.5000 um} {match:   pair dummies     pass every row (2) starts and ends with a dummy on vdd} {match:   pair verdict pass}}}

test match-true-without-nf {no stated finger counts: the fingers term counts and passes} -body {
    lassign [match_test::check [match_test::gds true_nonf] matching_rows {}] verdict printed
    list $verdict [regexp -all -inline -line {^match:   \S+ fingers .*$} $printed]
} -result {pass {{match:   pair fingers     pass M1 4 M2 4 dummies 2 rows 1} {match:   load fingers     pass M3 2 M4 2 dummies 2 rows 1}}}

# ---------------------------------------------------------------------------
# Planted variants: each fails, naming its group and term; the others pass.

test match-planted-aabb-pair {pair in AABB order: pair centroid_x fails} -body {
    match_test::planted aabb_pair --order-aabb pair
} -result {fail {{pair centroid_x FAIL}} {{group pair: centroid_x FAIL: M1 8.5500 M2 12.9500 um: the centroids differ by 4.4000 um; they must differ by less than one grid step (0.0050 um)} {check_matching.py exited 1}}}

test match-planted-aabb-load {load in AABB order: load centroid_x fails} -body {
    match_test::planted aabb_load --order-aabb load
} -result {fail {{load centroid_x FAIL}} {{group load: centroid_x FAIL: M3 4.1500 M4 8.5500 um: the centroids differ by 4.4000 um; they must differ by less than one grid step (0.0050 um)} {check_matching.py exited 1}}}

test match-planted-no-dummy-pair {the pair's right-end dummy removed: pair dummies fails (the bias-like dummy three pitches on does not close the row)} -body {
    match_test::planted no_dummy_pair --drop-dummy pair
} -result {fail {{pair dummies FAIL}} {{group pair: dummies FAIL: row 1: the last finger is M1 at x=18.4500 y=0.5000 um, not a dummy} {check_matching.py exited 1}}}

test match-planted-no-dummy-load {the load's right-end dummy removed: load dummies fails} -body {
    match_test::planted no_dummy_load --drop-dummy load
} -result {fail {{load dummies FAIL}} {{group load: dummies FAIL: row 1: the last finger is M3 at x=9.6500 y=-29.5000 um, not a dummy} {check_matching.py exited 1}}}

test match-planted-flip-pair {one M2 finger with source and drain swapped: pair orientation fails, naming the finger} -body {
    match_test::planted flip_pair --flip pair
} -result {fail {{pair orientation FAIL}} {{group pair: orientation FAIL: M2 finger at x=5.2500 y=0.5000 um has its source on the right; the other 7 fingers have it on the left} {check_matching.py exited 1}}}

test match-planted-flip-load {one M4 finger with source and drain swapped: load orientation fails} -body {
    match_test::planted flip_load --flip load
} -result {fail {{load orientation FAIL}} {{group load: orientation FAIL: M4 finger at x=5.2500 y=-29.5000 um has its source on the right; the other 3 fingers have it on the left} {check_matching.py exited 1}}}

test match-planted-offset-x-load {the load row's M4 fingers one grid step (5 nm) right: load centroid_x fails} -body {
    match_test::planted offset_x_load --shift load:x:5
} -result {fail {{load centroid_x FAIL}} {{group load: centroid_x FAIL: M3 6.3500 M4 6.3550 um: the centroids differ by 0.0050 um; they must differ by less than one grid step (0.0050 um)} {check_matching.py exited 1}}}

test match-planted-offset-y-load {the load row's M4 fingers one grid step up: load centroid_y fails (still one row)} -body {
    match_test::planted offset_y_load --shift load:y:5
} -result {fail {{load centroid_y FAIL}} {{group load: centroid_y FAIL: M3 -29.5000 M4 -29.4950 um: the centroids differ by 0.0050 um; they must differ by less than one grid step (0.0050 um)} {check_matching.py exited 1}}}

test match-planted-offset-x-pair-two-rows {the pair in two rows, the second row's M2 fingers 10 nm right (M2's centroid one grid step off): pair centroid_x fails} -body {
    match_test::planted offset_x_pair --pattern pair:DABBAD,DABBAD --shift pair:x:10
} -result {fail {{pair centroid_x FAIL}} {{group pair: centroid_x FAIL: M1 6.3500 M2 6.3550 um: the centroids differ by 0.0050 um; they must differ by less than one grid step (0.0050 um)} {check_matching.py exited 1}}}

test match-planted-finger-count {the load drawn with 4 fingers each where 2 are stated: load fingers fails} -body {
    match_test::planted fingers_load --pattern load:DABBAABBAD
} -result {fail {{load fingers FAIL}} {{group load: fingers FAIL: M3 4 M4 4 dummies 2 rows 1 (stated M3 2 M4 2): M3 has 4 fingers, 2 stated; M4 has 4 fingers, 2 stated} {check_matching.py exited 1}}}

test match-below-one-step-passes {centroids less than one grid step apart pass: the load's M4 4 nm right; the pair's second of two rows 5 nm right (M2 2.5 nm off)} -body {
    lassign [match_test::check [match_test::gds below_load --shift load:x:4]] load
    lassign [match_test::check [match_test::gds below_pair --pattern pair:DABBAD,DABBAD --shift pair:x:5]] pair printed
    list $load $pair [regexp -inline -line {^match:   pair centroid_x .*$} $printed]
} -result {pass pass {{match:   pair centroid_x  pass M1 6.3500 M2 6.3525 um}}}

# ---------------------------------------------------------------------------
# GDS that cannot be judged: the check fails with the script's reason.

test match-garbled-gds {a GDS of random bytes fails: not a GDSII stream} -body {
    set path [file join $match_test::dir garbled.gds]
    expr {srand(14)}
    set bytes [binary format c* [lmap i [lrepeat 4096 0] { expr {int(rand() * 256) - 128} }]]
    # random bytes that happen to start like a GDS HEADER record would test something else
    if {[string range $bytes 0 3] eq "\x00\x06\x00\x02"} { set bytes "x$bytes" }
    set fh [open $path wb]; puts -nonewline $fh $bytes; close $fh
    match_test::cannot_run $path
} -match glob -result {fail {{match:   pair no result} {match:   load no result}} {{the check could not run: GDS */garbled.gds is not a GDSII stream (no HEADER record at its start)} {check_matching.py exited 2}}}

test match-truncated-gds {the true GDS cut after 3000 bytes fails: KLayout's read error} -body {
    set whole [match_test::gds truncated_whole]
    set path [file join $match_test::dir truncated.gds]
    set fh [open $whole rb]; set bytes [read $fh 3000]; close $fh
    set fh [open $path wb]; puts -nonewline $fh $bytes; close $fh
    match_test::cannot_run $path
} -match glob -result {fail {{match:   pair no result} {match:   load no result}} {{the check could not run: GDS */truncated.gds cannot be read: Unexpected end-of-file*} {check_matching.py exited 2}}}

test match-missing-gds {a GDS that is not there fails} -body {
    match_test::cannot_run [file join $match_test::dir not_written.gds]
} -match glob -result {fail {{match:   pair no result} {match:   load no result}} {{the check could not run: GDS */not_written.gds is missing} {check_matching.py exited 2}}}

test match-zero-byte-gds {a zero-byte GDS fails} -body {
    set path [file join $match_test::dir zero.gds]
    close [open $path w]
    match_test::cannot_run $path
} -match glob -result {fail * {{the check could not run: GDS */zero.gds is empty (0 bytes)} {check_matching.py exited 2}}}

test match-empty-gds {a GDS with no cell (no top cell) fails} -body {
    match_test::cannot_run [match_test::gds empty --empty]
} -match glob -result {fail * {{the check could not run: GDS */empty.gds holds no cell (an empty layout)} {check_matching.py exited 2}}}

test match-wrong-top-cell {a top cell that the GDS does not hold fails, naming the cells it has} -body {
    match_test::cannot_run [match_test::gds other_top --top other] matching_rows
} -match glob -result {fail * {{the check could not run: GDS */other_top.gds has no cell matching_rows (its top cells: other)} {check_matching.py exited 2}}}

test match-unlabelled-net {a net the check needs without a label fails, naming it} -body {
    match_test::cannot_run [match_test::gds no_tail --drop-label tail]
} -result {fail {{match:   pair no result} {match:   load no result}} {{the check could not run: net(s) tail have no label on any metal of top cell matching_rows: the check names nets by labels} {check_matching.py exited 2}}}

test match-resistor-body-not-a-conductor {GatPoly under PolyRes is no conductor; without the mark the rppd body joins stage1 and rzcc, which fails as a short} -body {
    match_test::cannot_run [match_test::gds no_polyres --drop-polyres]
} -result {fail {{match:   pair no result} {match:   load no result}} {{the check could not run: one net carries the labels rzcc, stage1 (a short, or two names on one net)} {check_matching.py exited 2}}}

test match-device-without-fingers {a device with no finger (load D A A D: no M4) fails its group, naming the device; the pair is judged} -body {
    lassign [match_test::check [match_test::gds no_m4 --pattern load:DAAD]] verdict printed
    list $verdict [regexp -all -inline -line {^match:   (?:load .*|pair verdict.*)$} $printed] [match_test::reasons $printed]
} -result {fail {{match:   pair verdict pass} {match:   load error no finger of M4 (gate mirror, drain stage1, source vss) was found in the layout} {match:   load verdict FAIL}} {{group load: no finger of M4 (gate mirror, drain stage1, source vss) was found in the layout} {check_matching.py exited 1}}}

# ---------------------------------------------------------------------------
# The parser, fed text

namespace eval match_test {
    # The script's lines of the true layout without one line (matched by glob).
    proc without {pattern} {
        return [join [lsearch -all -inline -not -glob [split $::match_test::true_log \n] $pattern] \n]
    }
    proc judged {text {exit_code 0}} {
        set result [kosta::match::judge $text $exit_code {pair load}]
        return [list [dict get $result verdict] [dict get $result reasons]]
    }
}

test match-parse-true {the true layout's lines, exit 0: PASS} -body {
    match_test::judged $match_test::true_log
} -result {PASS {}}

test match-parse-unparsed-line {a line the parser does not know fails, naming the line} -body {
    match_test::judged "Warning: something\n$match_test::true_log"
} -result {FAIL {{unparsed line 1 of the check's output: 'Warning: something'} {check_matching.py exited 0 although its output shows a failure}}}

test match-parse-unknown-term {a term line with a term the parser does not know is unparsed} -body {
    match_test::judged "$match_test::true_log\nMATCH pair symmetry pass yes"
} -result {FAIL {{unparsed line 16 of the check's output: 'MATCH pair symmetry pass yes'} {check_matching.py exited 0 although its output shows a failure}}}

test match-parse-bad-status {a term whose status is neither pass nor FAIL is unparsed} -body {
    match_test::judged [string map {{pair dummies pass} {pair dummies ok}} $match_test::true_log]
} -result {FAIL {{unparsed line 6 of the check's output: 'MATCH pair dummies ok every row (1) starts and ends with a dummy on vdd'} {group pair: term dummies is missing from the check's output} {check_matching.py exited 0 although its output shows a failure}}}

test match-parse-missing-term {a missing term fails, naming group and term} -body {
    match_test::judged [match_test::without {MATCH load centroid_y *}]
} -result {FAIL {{group load: term centroid_y is missing from the check's output} {check_matching.py exited 0 although its output shows a failure}}}

test match-parse-missing-group {a group with no line fails} -body {
    match_test::judged [match_test::without {MATCH load *}]
} -result {FAIL {{group load: no result in the check's output} {check_matching.py exited 0 although its output shows a failure}}}

test match-parse-missing-verdict {a group without its verdict line fails} -body {
    match_test::judged [match_test::without {MATCH pair verdict *}]
} -result {FAIL {{group pair: no verdict line in the check's output} {check_matching.py exited 0 although its output shows a failure}}}

test match-parse-second-verdict {a second verdict line of a group fails} -body {
    match_test::judged "$match_test::true_log\nMATCH pair verdict pass"
} -result {FAIL {{group pair: a second verdict line (line 16)} {check_matching.py exited 0 although its output shows a failure}}}

test match-parse-verdict-contradicts-term {a verdict pass over a failed term fails on both} -body {
    match_test::judged [string map {{MATCH load dummies pass} {MATCH load dummies FAIL}} $match_test::true_log]
} -result {FAIL {{group load: dummies FAIL: every row (1) starts and ends with a dummy on vss} {group load: the verdict pass contradicts its failed terms or errors} {check_matching.py exited 0 although its output shows a failure}}}

test match-parse-verdict-fail-all-pass {a verdict FAIL over passing terms fails} -body {
    match_test::judged [string map {{MATCH pair verdict pass} {MATCH pair verdict FAIL}} $match_test::true_log] 1
} -result {FAIL {{group pair: verdict FAIL with every term passing} {check_matching.py exited 1}}}

test match-parse-group-not-asked {a line of a group the check was not asked for fails} -body {
    match_test::judged "$match_test::true_log\nMATCH bias verdict pass"
} -result {FAIL {{line 16 names group bias, which the check was not asked for: 'MATCH bias verdict pass'} {check_matching.py exited 0 although its output shows a failure}}}

test match-parse-nonzero-exit {all lines pass but the script exited 1: FAIL} -body {
    match_test::judged $match_test::true_log 1
} -result {FAIL {{check_matching.py exited 1}}}

test match-parse-error-line {a fatal error line fails, and no group is then asked for} -body {
    match_test::judged "MATCH error GDS x.gds is missing" 2
} -result {FAIL {{the check could not run: GDS x.gds is missing} {check_matching.py exited 2}}}

test match-parse-empty-output {no output at all fails on every group} -body {
    match_test::judged "" 0
} -result {FAIL {{group pair: no result in the check's output} {group load: no result in the check's output} {check_matching.py exited 0 although its output shows a failure}}}

# ---------------------------------------------------------------------------
# The gate on a variant's build folder

namespace eval match_test {
    # A pattern D (A B B A)... D for n fingers of each device (n even).
    proc pattern {n} {
        if {$n % 2} { error "odd finger count $n: no single ABBA row" }
        return "D[string repeat ABBA [expr {$n / 2}]]D"
    }
    # Draws build/<v>/layout/<v>.gds with the variant's stated finger counts.
    proc variant_gds {variant args} {
        set sizes [kosta::load_sizes $variant]
        set path [kosta::drc::gds_path $variant]
        file mkdir [file dirname $path]
        exec [kosta::drc::python_exe] $::match_test::writer --out $path --top $variant \
            --pattern pair:[pattern [dict get $sizes M1 nf]] --pattern load:[pattern [dict get $sizes M3 nf]] {*}$args
        return $path
    }
}

test match-gate-passes {the gate reads build/<v>/layout/<v>.gds (top cell <v>), states the sizes' finger counts, logs into build/<v>/match/ and returns 0} -body {
    kosta_test::with_build [file join $match_test::dir gate_build] {
        set sizes [kosta::load_sizes sc_buffer_1p]
        match_test::variant_gds sc_buffer_1p
        set printed [kosta_test::capture_stdout { set code [kosta::match::gate sc_buffer_1p] }]
        set log [kosta::build_dir sc_buffer_1p match match.log]
        list $code [file exists $log] \
            [string match "*(stated M1 [dict get $sizes M1 nf] M2 [dict get $sizes M2 nf])*" $printed] \
            [regexp -all -line {^match:   \S+ verdict pass$} $printed] [lindex [split [string trim $printed] \n] end]
    }
} -match glob -result {0 1 1 2 {match: sc_buffer_1p: PASS (log */gate_build/sc_buffer_1p/match/match.log)}}

test match-gate-fails {a planted flip in the variant's GDS: the gate returns 1 and names pair orientation} -body {
    kosta_test::with_build [file join $match_test::dir gate_build_flip] {
        match_test::variant_gds sc_buffer_1p --flip pair
        set printed [kosta_test::capture_stdout { set code [kosta::match::gate sc_buffer_1p] }]
        list $code [match_test::failed_terms $printed] [lindex [split [string trim $printed] \n] end]
    }
} -match glob -result {1 {{pair orientation FAIL}} {match: sc_buffer_1p: FAIL (log *)}}

test match-gate-missing-gds {no layout in the build folder: the gate returns 1, naming the missing GDS} -body {
    kosta_test::with_build [file join $match_test::dir gate_build_none] {
        set printed [kosta_test::capture_stdout { set code [kosta::match::gate sc_buffer_1p] }]
        list $code [match_test::reasons $printed]
    }
} -match glob -result {1 {{the check could not run: GDS */gate_build_none/sc_buffer_1p/layout/sc_buffer_1p.gds is missing} {check_matching.py exited 2}}}

# ---------------------------------------------------------------- the real layout

# The planted patches of the layout code (tests/faults/match_*.patch) on a
# copy of the repository, every design: Magic draws the copy's layout and the
# matching check must fail, naming each group and the term the patch aims
# at; the unpatched copy passes. patch -> the term it breaks.
set match_test::layout_faults {
    {}                         {}
    match_aabb.patch           centroid_x
    match_dummy_removed.patch  dummies
    match_finger_flipped.patch orientation
    match_dummy_untied.patch   dummies
}

# Layout and matching check of design on a copy with patch ("": none);
# returns {match_exit_code failed_terms output}.
proc match_test::real_copy {name design patch} {
    set copy [kosta_test::copy_repo $name]
    if {$patch ne ""} { kosta_test::apply_fault $copy $patch }
    lassign [kosta_test::kosta $copy layout $design] code output
    if {$code} { error "layout of $design on the copy failed: $output" }
    lassign [kosta_test::kosta $copy match $design] code output
    return [list $code [failed_terms $output] $output]
}

foreach design [kosta_test::designs] {
    foreach {patch term} $match_test::layout_faults {
        if {$patch eq ""} {
            test match-real-true-$design "$design: the true layout drawn by Magic passes the matching check (both groups)" -body {
                lassign [match_test::real_copy match_real_true_$design $design ""] code failed output
                list $code $failed [regexp -all -line {^match:   (pair|load) verdict pass$} $output]
            } -result {0 {} 2}
        } else {
            test match-real-[file rootname $patch]-$design "$design: planted patch $patch fails the matching check on $term in both groups" -body {
                lassign [match_test::real_copy match_real_[file rootname $patch]_$design $design $patch] code failed output
                list $code [lsort $failed] [regexp -line "^match: $design: FAIL" $output]
            } -result [list 1 [lsort [list "load $term FAIL" "pair $term FAIL"]] 1]
        }
    }
}

cleanupTests
