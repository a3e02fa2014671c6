# The measured constants of rppd and cap_cmim (lib/passives.tcl,
# tables/passives.txt) and the drawing helpers of the sizing flow.
#
# 1. Regeneration: kosta::passives::command measures into a scratch folder;
#    every record must match the committed file's within 0.1 % (relative),
#    and the two files must hold the same records.
# 2. The helpers against computations written out here from the committed
#    constants (read by this file's own parser, not by kosta::passives::load),
#    the direction each moves when its input changes, the kit's size limits
#    and the errors at and beyond them.
# 3. Errors: a kit that is not here (the made-up nokit), a missing table, a
#    garbled table.
# 4. Against independent readings: the kit's model parameters (cornerRES.lib
#    rsh_rppd, cornerCAP.lib cap_carea, capacitors_mod.lib CJSW), the figures
#    of the kit and tool notes (earlier measurements), and a second
#    simulation of one resistor and one capacitor: the RC time constant of
#    tests/cases/passives_rc.spice (rppd w=1 l=20 um charging cap_cmim 16 x 16
#    um, res_typ, cap_typ, 27 C) held against the product of
#    rppd_resistance and cmim_capacitance within 1 %. That deck's resistor
#    also loads the output with its own capacitance to the substrate (in the
#    kit's rppd model, about 1.5 fF at each end for this size), so the
#    transient reads tau about 0.4 % above R*C.
source [file join [file dirname [file normalize [info script]]] common.tcl]
if {[info commands kosta::passives::measure] eq ""} {
    source [file join $kosta_test_root lib passives.tcl]
}

set committed_path [file join $kosta_test_root tables passives.txt]
set kit_models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]

# This file's own reading of a table: dict "section quantity" -> {value unit}.
proc table_records {path} {
    set records [dict create]
    set fh [open $path]
    foreach line [split [read $fh] \n] {
        if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "#"} continue
        lassign $line section quantity value unit
        dict set records "$section $quantity" [list $value $unit]
    }
    close $fh
    return $records
}

set committed [table_records $committed_path]

# A committed value.
proc c {section quantity} {
    return [lindex [dict get $::committed "$section $quantity"] 0]
}

# 1 when a and b differ by at most rel of b.
proc near {a b rel} {
    return [expr {abs($a - $b) <= $rel * abs($b)}]
}

# 1 when x (um) lies on the 0.1 um grid.
proc on_grid {x} {
    return [expr {abs($x * 10 - round($x * 10)) < 1e-9}]
}

# --- 1. regeneration ------------------------------------------------------------

set regen_dir [kosta_test::scratch passives-regen]

test passives-regen-1 {kosta::passives::command measures into a scratch folder and prints the path and records it wrote} -body {
    kosta::passives::command $regen_dir
    file exists [file join $regen_dir passives.txt]
} -result 1 -match glob -output "kosta passives: wrote [file join $regen_dir passives.txt]\n  res_typ rppd_rsheet_w1 *  cap_bcs cmim_cperim *"

# The differences between two tables' records: a record missing or extra, a
# unit changed, a value off by more than 0.1 % of the committed one.
proc record_differences {committed regen} {
    set problems {}
    if {[lsort [dict keys $regen]] ne [lsort [dict keys $committed]]} {
        lappend problems "records differ: [lsort [dict keys $regen]] against [lsort [dict keys $committed]]"
    }
    dict for {key record} $committed {
        if {![dict exists $regen $key]} continue
        lassign $record value unit
        lassign [dict get $regen $key] new_value new_unit
        if {$new_unit ne $unit} { lappend problems "$key: unit $new_unit, committed $unit" }
        if {![near $new_value $value 1e-3]} { lappend problems "$key: $new_value, committed $value" }
    }
    return $problems
}

test passives-regen-2 {the regenerated table holds the committed records, each value within 0.1 % (relative) and in the same unit} -body {
    record_differences $committed [table_records [file join $regen_dir passives.txt]]
} -result {}

test passives-regen-3 {one value 0.11 % above or below the committed one is caught, 0.09 % is within tolerance; a unit changed or a record dropped is caught} -body {
    set key [lindex [dict keys $committed] 0]
    lassign [dict get $committed $key] value unit
    set results {}
    foreach factor {1.0011 1.0009 0.9989 0.9991} {
        set copy $committed
        dict set copy $key [list [expr {$value * $factor}] $unit]
        lappend results [llength [record_differences $committed $copy]]
    }
    set copy $committed
    dict set copy $key [list $value other]
    lappend results [llength [record_differences $committed $copy]]
    lappend results [llength [record_differences $committed [dict remove $committed $key]]]
} -result {1 0 1 0 1 1}

test passives-sections-1 {the table holds res_typ and cap_typ and the sections spec/conditions.tcl pairs with mos_ss and mos_ff} -body {
    list [kosta::passives::section_pairs] \
        [lsort -unique [lmap key [dict keys $committed] { lindex $key 0 }]]
} -result {{typical res_typ cap_typ slow res_wcs cap_wcs fast res_bcs cap_bcs} {cap_bcs cap_typ cap_wcs res_bcs res_typ res_wcs}}

test passives-sections-2 {a MOS section paired with two RES and CAP sections in the corner set is an error} -setup {
    set saved $kosta::conditions::corners
    dict set kosta::conditions::corners ss_odd {mos mos_ss res res_typ cap cap_wcs temp 27}
} -body {
    kosta::passives::section_pairs
} -cleanup {
    set kosta::conditions::corners $saved
} -returnCodes error -result {spec/conditions.tcl pairs mos_ss with two RES and CAP sections: res_wcs cap_wcs and res_typ cap_wcs}

test passives-load-1 {kosta::passives::load reads the committed table: 18 values, the units it states} -body {
    set table [kosta::passives::load $committed_path]
    set count 0
    dict for {section values} $table { incr count [dict size $values] }
    list $count [kosta::passives::value res_typ rppd_rsheet_w1] [kosta::passives::value cap_typ cmim_carea]
} -result [list 18 [c res_typ rppd_rsheet_w1] [c cap_typ cmim_carea]]

test passives-value-missing-1 {a quantity the table lacks is an error naming the table, section and quantity} -body {
    kosta::passives::value res_typ rppd_rsheet_w3
} -returnCodes error -match glob -result "$committed_path has no rppd_rsheet_w3 at section res_typ (it holds: *)"

# --- 2. the helpers -------------------------------------------------------------

test passives-rppd-resistance-1 {rppd_resistance 1 20 and 2 20 = rsheet * L/W + rend of the committed res_typ constants} -body {
    list [near [kosta::passives::rppd_resistance 1 20] [expr {[c res_typ rppd_rsheet_w1] * 20 / 1.0 + [c res_typ rppd_rend_w1]}] 1e-12] \
        [near [kosta::passives::rppd_resistance 2 20] [expr {[c res_typ rppd_rsheet_w2] * 20 / 2.0 + [c res_typ rppd_rend_w2]}] 1e-12] \
        [near [kosta::passives::rppd_resistance 1 20 res_wcs] [expr {[c res_wcs rppd_rsheet_w1] * 20 + [c res_wcs rppd_rend_w1]}] 1e-12]
} -result {1 1 1}

# rppd_length rounds the exact length (R - rend) * W / rsheet up to the
# 0.1 um grid: the result is on the grid, at least the exact length, and
# less than one step above it.
test passives-rppd-length-1 {rppd_length of 5 kOhm at widths 1 and 2 um (res_typ) and at 1 um (res_bcs): the exact length rounded up to 0.1 um} -body {
    set problems {}
    foreach {r w section} {5000 1 res_typ 5000 2 res_typ 5000 1 res_bcs 1234.5 2 res_typ} {
        set exact [expr {($r - [c $section rppd_rend_w$w]) * $w / [c $section rppd_rsheet_w$w]}]
        set got [kosta::passives::rppd_length $r $w $section]
        if {![on_grid $got] || $got < $exact - 1e-9 || $got >= $exact + 0.1} {
            lappend problems "$r ohm, w=$w, $section: $got um for exact $exact um"
        }
    }
    set problems
} -result {}

test passives-rppd-length-2 {rppd_length of 5 kOhm at 1 um, res_typ: 19.2 um; drawn, it has at least 5 kOhm and less than one grid step more} -body {
    set length [kosta::passives::rppd_length 5000 1]
    set drawn [expr {[c res_typ rppd_rsheet_w1] * $length + [c res_typ rppd_rend_w1]}]
    list $length [expr {$drawn >= 5000 && $drawn < 5000 + 0.1 * [c res_typ rppd_rsheet_w1]}]
} -result {19.2 1}

test passives-rppd-direction-1 {more resistance -> longer; wider -> longer for the same resistance; res_wcs (higher rsheet) -> shorter} -body {
    set base [kosta::passives::rppd_length 5000 1]
    list [expr {[kosta::passives::rppd_length 6000 1] > $base}] \
        [expr {[kosta::passives::rppd_length 5000 2] > $base}] \
        [expr {[kosta::passives::rppd_length 5000 1 res_wcs] < $base}] \
        [expr {[kosta::passives::rppd_resistance 1 21] > [kosta::passives::rppd_resistance 1 20]}]
} -result {1 1 1 1}

test passives-cmim-capacitance-1 {cmim_capacitance 16 16 and 10 30 = carea * W*L + cperim * 2*(W+L) of the committed cap_typ constants} -body {
    list [near [kosta::passives::cmim_capacitance 16 16] [expr {[c cap_typ cmim_carea] * 16e-6 * 16e-6 + [c cap_typ cmim_cperim] * 2 * 32e-6}] 1e-12] \
        [near [kosta::passives::cmim_capacitance 10 30] [expr {[c cap_typ cmim_carea] * 10e-6 * 30e-6 + [c cap_typ cmim_cperim] * 2 * 40e-6}] 1e-12] \
        [near [kosta::passives::cmim_capacitance 16 16 cap_wcs] [expr {[c cap_wcs cmim_carea] * 256e-12 + [c cap_wcs cmim_cperim] * 64e-6}] 1e-12]
} -result {1 1 1}

# cmim_side solves carea * s^2 + 4 * cperim * s = C (s in m) and rounds the
# side up to the 0.1 um grid.
test passives-cmim-side-1 {cmim_side of 0.5, 1 and 1.2 pF (cap_typ) and 1 pF (cap_wcs): the exact square side rounded up to 0.1 um} -body {
    set problems {}
    foreach {cap section} {0.5e-12 cap_typ 1e-12 cap_typ 1.2e-12 cap_typ 1e-12 cap_wcs} {
        set a [c $section cmim_carea]
        set b [expr {4 * [c $section cmim_cperim]}]
        set exact [expr {(-$b + sqrt($b * $b + 4 * $a * $cap)) / (2 * $a) * 1e6}]
        set got [kosta::passives::cmim_side $cap $section]
        if {![on_grid $got] || $got < $exact - 1e-9 || $got >= $exact + 0.1} {
            lappend problems "$cap F, $section: $got um for exact $exact um"
        }
    }
    set problems
} -result {}

test passives-cmim-side-2 {cmim_side of 1 pF, cap_typ: 25.8 um; drawn, it has at least 1 pF} -body {
    set side [kosta::passives::cmim_side 1e-12]
    list $side [expr {[c cap_typ cmim_carea] * ($side * 1e-6) ** 2 + [c cap_typ cmim_cperim] * 4 * $side * 1e-6 >= 1e-12}]
} -result {25.8 1}

test passives-cmim-direction-1 {more capacitance -> bigger side; cap_wcs (higher carea) -> smaller side} -body {
    set base [kosta::passives::cmim_side 1e-12]
    list [expr {[kosta::passives::cmim_side 1.2e-12] > $base}] \
        [expr {[kosta::passives::cmim_side 1e-12 cap_wcs] < $base}] \
        [expr {[kosta::passives::cmim_capacitance 17 16] > [kosta::passives::cmim_capacitance 16 16]}]
} -result {1 1 1}

# The kit's Magic device generator: rppd wmin 0.50 and lmin 0.50 um and no
# maximum; cap_cmim 2.00 to 30.0 um both ways.
test passives-limits-1 {the kit's limits read from its Magic device generator} -body {
    list [kosta::passives::limits rppd] [kosta::passives::limits cap_cmim]
} -result {{wmin 0.50 lmin 0.50} {wmin 2.00 lmin 2.00 wmax 30.0 lmax 30.0}}

test passives-limits-rppd-ends-1 {a resistance not above the ends' own resistance is an error} -body {
    kosta::passives::rppd_length [expr {[c res_typ rppd_rend_w1] - 1}] 1
} -returnCodes error -match glob -result {rppd resistance * ohm is not above the ends' own resistance * ohm (width 1 um, res_typ)}

test passives-limits-rppd-length-1 {a resistance whose length falls below the kit's 0.5 um is an error; 0.5 um itself is not} -body {
    set short [expr {[c res_typ rppd_rend_w1] + 0.3 * [c res_typ rppd_rsheet_w1]}]
    set at_min [expr {[c res_typ rppd_rend_w1] + 0.5 * [c res_typ rppd_rsheet_w1]}]
    list [catch {kosta::passives::rppd_length $short 1} message] $message [kosta::passives::rppd_length $at_min 1]
} -match glob -result {1 {rppd of * ohm at width 1 um (res_typ): rppd length 0.3 um is below the kit's minimum 0.50 um} 0.5}

test passives-limits-rppd-width-1 {a width below the kit's 0.5 um is an error} -body {
    kosta::passives::rppd_length 5000 0.4
} -returnCodes error -result {rppd width 0.4 um is below the kit's minimum 0.50 um}

test passives-limits-rppd-width-2 {a width without measured constants is an error naming the measured widths} -body {
    kosta::passives::rppd_resistance 1.5 20
} -returnCodes error -result "rppd width 1.5 um has no measured constants at section res_typ in $committed_path (measured widths: 1 2 um)"

test passives-limits-rppd-length-2 {rppd_resistance of a length below 0.5 um is an error} -body {
    kosta::passives::rppd_resistance 1 0.3
} -returnCodes error -result {rppd length 0.3 um is below the kit's minimum 0.50 um}

test passives-limits-cmim-1 {a capacitance that needs a side above 30 um is an error} -body {
    kosta::passives::cmim_side 2e-12
} -returnCodes error -match glob -result {cap_cmim of 2e-12 F (cap_typ) needs a side of * um: cap_cmim width * um is above the kit's maximum 30.0 um}

test passives-limits-cmim-2 {a capacitance that needs a side below 2 um is an error} -body {
    kosta::passives::cmim_side 5e-15
} -returnCodes error -match glob -result {cap_cmim of 5e-15 F (cap_typ) needs a side of 1.* um: cap_cmim width 1.* um is below the kit's minimum 2.00 um}

test passives-limits-cmim-3 {cmim_capacitance outside 2 to 30 um is an error; 30 x 2 um is not} -body {
    list [catch {kosta::passives::cmim_capacitance 31 10} m1] $m1 \
        [catch {kosta::passives::cmim_capacitance 10 1.5} m2] $m2 \
        [catch {kosta::passives::cmim_capacitance 30 2}]
} -result {1 {cap_cmim width 31 um is above the kit's maximum 30.0 um} 1 {cap_cmim length 1.5 um is below the kit's minimum 2.00 um} 0}

# --- 3. errors ------------------------------------------------------------------

test passives-nokit-1 {measuring with the made-up kit nokit is an error naming the kit and $PDK_ROOT} -body {
    kosta::passives::measure [kosta_test::scratch passives-nokit] nokit
} -returnCodes error -result "kit nokit is not under \$PDK_ROOT ($::env(PDK_ROOT)): no folder [file join $::env(PDK_ROOT) nokit]"

test passives-nokit-2 {reading the limits of the made-up kit nokit is the same error} -body {
    kosta::passives::limits rppd nokit
} -returnCodes error -result "kit nokit is not under \$PDK_ROOT ($::env(PDK_ROOT)): no folder [file join $::env(PDK_ROOT) nokit]"

test passives-missing-1 {a missing table is an error naming it} -body {
    kosta::passives::load [file join [kosta_test::scratch passives-missing] passives.txt]
} -returnCodes error -result "passives table [file join [kosta::build_dir tests passives-missing] passives.txt] is missing (written by `make tables`)"

# A copy of the committed table with one record edited; returns {path line}
# (the edited line's number).
proc garbled {name from to} {
    set lines [split [kosta::read_file $::committed_path] \n]
    set index [lsearch -exact $lines $from]
    if {$index < 0} { error "no line '$from' in the committed table" }
    set path [file join [kosta_test::scratch passives-$name] passives.txt]
    kosta::write_file $path [join [lreplace $lines $index $index $to] \n]
    return [list $path [expr {$index + 1}]]
}

set typ_line "res_typ rppd_rsheet_w1 [c res_typ rppd_rsheet_w1] ohm/sq"

test passives-garbled-1 {a value that is no number is an error naming the file and line} -body {
    lassign [garbled garbled-value $typ_line "res_typ rppd_rsheet_w1 2x56 ohm/sq"] path line
    list [catch {kosta::passives::load $path} message] [expr {$message eq "$path line $line: value '2x56' is not a number"}]
} -result {1 1}

test passives-garbled-2 {a line of three words is an error naming the file and line} -body {
    lassign [garbled garbled-words $typ_line "res_typ rppd_rsheet_w1 256.9"] path line
    list [catch {kosta::passives::load $path} message] [string match "$path line $line: unparsed line *" $message]
} -result {1 1}

test passives-garbled-3 {a wrong unit, an unknown quantity and an unbalanced brace are errors naming the file and line} -body {
    set results {}
    foreach {name to pattern} {
        unit    "res_typ rppd_rsheet_w1 256.9 ohm"     "unit 'ohm' of rppd_rsheet_w1 is not ohm/sq"
        name    "res_typ rppd_sheet_w1 256.9 ohm/sq"   "unknown quantity 'rppd_sheet_w1'"
        brace   "res_typ \{rppd_rsheet_w1 256.9 ohm/sq" "unparsed line *"
    } {
        lassign [garbled garbled-$name $typ_line $to] path line
        lappend results [expr {[catch {kosta::passives::load $path} message] && [string match "$path line $line: $pattern" $message]}]
    }
    set results
} -result {1 1 1}

test passives-garbled-4 {a garbled table leaves the loaded table as it was} -body {
    lassign [garbled garbled-keep $typ_line "res_typ rppd_rsheet_w1 1 ohm/sq junk"] path line
    catch {kosta::passives::load $path}
    list [expr {$kosta::passives::table_path eq $committed_path}] [kosta::passives::value res_typ rppd_rsheet_w1]
} -result [list 1 [c res_typ rppd_rsheet_w1]]

# --- 4. independent readings ----------------------------------------------------

# A .param of a section of a kit corner library, evaluated (values such as
# 0.9*1.5E-15).
proc kit_param {library section name} {
    set text [kosta::read_file [file join $::kit_models $library]]
    if {![regexp -nocase "\\.lib\\s+$section\\s*\\n(.*?)\\.endl" $text -> body]} { error "$library: no section $section" }
    if {![regexp -nocase "\\.param\\s+$name\\s*=\\s*(\\S+)" $body -> value]} { error "$library $section: no .param $name" }
    return [expr $value]
}

# The kit's rppd model puts a wider effective width than drawn, so the sheet
# resistance seen at a drawn width lies a little below rsh_rppd: by 1.2 %
# at 1 um and 0.6 % at 2 um (this table).
test passives-kit-model-rppd-1 {rsheet at widths 1 and 2 um lies within 2 % below the section's rsh_rppd (cornerRES.lib), for res_typ, res_wcs, res_bcs} -body {
    set problems {}
    foreach section {res_typ res_wcs res_bcs} {
        set rsh [kit_param cornerRES.lib $section rsh_rppd]
        foreach w {1 2} {
            set ratio [expr {[c $section rppd_rsheet_w$w] / $rsh}]
            if {$ratio > 1 || $ratio < 0.98} { lappend problems "$section w$w: rsheet/rsh_rppd $ratio" }
        }
    }
    set problems
} -result {}

test passives-kit-model-cmim-1 {carea equals the section's cap_carea (per um^2, cornerCAP.lib) and cperim the model's CJSW (per um, capacitors_mod.lib) within 0.1 %} -body {
    regexp {CJSW=(\S+)\)} [kosta::read_file [file join $kit_models capacitors_mod.lib]] -> cjsw
    set problems {}
    foreach section {cap_typ cap_wcs cap_bcs} {
        set carea [expr {[kit_param cornerCAP.lib $section cap_carea] * 1e12}]
        if {![near [c $section cmim_carea] $carea 1e-3]} { lappend problems "$section carea [c $section cmim_carea] against $carea" }
        if {![near [c $section cmim_cperim] [expr {$cjsw * 1e6}] 1e-3]} { lappend problems "$section cperim [c $section cmim_cperim] against $cjsw per um" }
    }
    set problems
} -result {}

test passives-spread-1 {the slow sections (res_wcs, cap_wcs) hold the highest and the fast (res_bcs, cap_bcs) the lowest rsheet and carea} -body {
    list [expr {[c res_bcs rppd_rsheet_w1] < [c res_typ rppd_rsheet_w1] && [c res_typ rppd_rsheet_w1] < [c res_wcs rppd_rsheet_w1]}] \
        [expr {[c res_bcs rppd_rsheet_w2] < [c res_typ rppd_rsheet_w2] && [c res_typ rppd_rsheet_w2] < [c res_wcs rppd_rsheet_w2]}] \
        [expr {[c cap_bcs cmim_carea] < [c cap_typ cmim_carea] && [c cap_typ cmim_carea] < [c cap_wcs cmim_carea]}]
} -result {1 1 1}

# 258 ohm/sq and 1.5 fF/um^2 are earlier measurements (Kit and tool notes for
# IHP SG13G2 on this machine, section "ngspice with the kit"), not the kit's
# numbers.
test passives-notes-1 {res_typ rsheet (widths 1 and 2 um) within 10 % of 258 ohm/sq, cap_typ carea within 10 % of 1.5 fF/um^2} -body {
    list [near [c res_typ rppd_rsheet_w1] 258 0.1] [near [c res_typ rppd_rsheet_w2] 258 0.1] \
        [near [c cap_typ cmim_carea] 1.5e-3 0.1]
} -result {1 1 1}

set rc_dir [kosta_test::scratch passives-rc]
file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] [file join $rc_dir .spiceinit]
file copy -force [file join $kosta_test_root tests cases passives_rc.spice] [file join $rc_dir passives_rc.spice]

# The worst fit residual (absolute and relative) that the table's header
# prints: on residuals that differ, in both orders, and with the largest
# absolute and the largest relative residual at different points; a min
# taken for the max fails each.
foreach {order measured fitted} {
    1 {100.0 1.0 50.0} {101.0 1.5 50.2}
    2 {50.0 1.0 100.0} {50.2 1.5 101.0}
    3 {1.0 100.0 50.0} {1.5 101.0 50.2}
} {
    test passives-worst-residual-$order "the worst residual is the largest absolute (1 at y 100) and the largest relative (0.5 at y 1) residual, order $order" -body {
        lmap value [kosta::passives::worst $measured $fitted] { format %.6g $value }
    } -result {1 0.5}
}

test passives-worst-residual-fit-1 {fit_line returns the largest residual of a line fit, in both orders of the points} -body {
    set a [kosta::passives::fit_line {1 2 3 4} {1.0 2.0 3.3 4.0}]
    set b [kosta::passives::fit_line {4 3 2 1} {4.0 3.3 2.0 1.0}]
    list [format %.6g [lindex $a 2]] [format %.6g [lindex $b 2]] [expr {[lindex $a 2] > 0.1}]
} -result {0.21 0.21 1}

test passives-rc-1 {a transient of rppd 1 x 20 um charging cap_cmim 16 x 16 um gives tau within 1 % of rppd_resistance 1 20 * cmim_capacitance 16 16} -body {
    kosta::run_logged $rc_dir passives_rc.log ngspice -b passives_rc.spice
    set tau [dict get [kosta::sim::parse_figures [file join $rc_dir passives_rc.log] {tau}] tau]
    set product [expr {[kosta::passives::rppd_resistance 1 20] * [kosta::passives::cmim_capacitance 16 16]}]
    puts "passives: RC transient tau $tau s, R*C of the helpers $product s, ratio [format %.5f [expr {$tau / $product}]]"
    near $tau $product 0.01
} -result 1

cleanupTests
