# Measured constants of the op-amp's two passives (KOSTA requirements,
# "Release 1": Rz drawn as rppd, Cc drawn as cap_cmim) and the drawing helpers
# of the sizing flow.
#
# kosta::passives::measure runs benches/passives.spice with ngspice at the
# typical RES and CAP sections (res_typ, cap_typ) and at the sections that
# spec/conditions.tcl pairs with mos_ss and mos_ff, all at 27 C, fits
#   rppd:     R = rsheet * L/W + rend   (least squares, per drawn width W)
#   cap_cmim: C = carea * W*L + cperim * 2*(W+L)   (least squares)
# and writes tables/passives.txt: one record a line, a Tcl list
# `section quantity value unit`:
#   res_* rppd_rsheet_w<W>  ohm/sq   sheet resistance seen at drawn width W um
#   res_* rppd_rend_w<W>    ohm      both ends together, at drawn width W um
#   cap_* cmim_carea        F/m^2    (1e-3 F/m^2 = 1 fF/um^2)
#   cap_* cmim_cperim       F/m      (1e-12 F/m = 1 aF/um)
# The helpers take and return drawn sizes in um, resistance in ohm and
# capacitance in F. rppd has constants only at the measured widths
# (rppd_widths below); another width is an error, not an interpolation.
#
# Kit limits are read from the kit's Magic device generator (the *_defaults
# procs of ihp-sg13g2-res.tcl and ihp-sg13g2-cap.tcl): rppd wmin and lmin
# (it states no maximum width or length, and the kit's rppd model states no
# range either, so no upper limit is checked); cap_cmim wmin, lmin, wmax and
# lmax.

namespace eval kosta::passives {
    # The kit whose models and generator are read; another kit name is
    # looked for under $PDK_ROOT.
    variable kit ihp-sg13g2
    variable temp 27
    # The typical sections; the slow and fast ones come from spec/conditions.tcl.
    variable typical {res res_typ cap cap_typ}
    # rppd operating point: both ends near the op-amp's stage-1 output level,
    # vdiff across the resistor (V); substrate node at 0 V.
    variable vcm 1.0
    variable vdiff 0.01
    # cap_cmim: frequency of the one AC point (Hz).
    variable freq 1e6
    # Drawn sizes measured, in um.
    variable rppd_widths {1 2}
    variable rppd_lengths {5 10 20 40}
    variable cmim_shapes {{8 8} {16 16} {24 24} {10 30} {4 20}}
    # Drawing grid of the helpers (um): lengths and sides are rounded up to
    # it, so the drawn value is at least the one asked for.
    variable grid 0.1
    # units of each quantity (the rppd_* ones by prefix)
    variable units {rppd_rsheet ohm/sq rppd_rend ohm cmim_carea F/m^2 cmim_cperim F/m}
    # The loaded table: its path and a dict section -> quantity -> value.
    variable table_path ""
    variable table {}
    variable limits_cache {}
}

proc kosta::passives::default_path {} {
    return [file join [kosta::root] tables passives.txt]
}

# The kit's folder under $PDK_ROOT; a kit that is not there is an error
# naming it and $PDK_ROOT.
proc kosta::passives::kit_dir {{kit {}}} {
    if {$kit eq ""} { set kit $kosta::passives::kit }
    return [kosta::kit_dir $kit]
}

# The section pairs measured: {label res_section cap_section ...}. Slow and
# fast are the RES and CAP sections spec/conditions.tcl pairs with mos_ss
# and mos_ff; two different pairings of one MOS section are an error.
proc kosta::passives::section_pairs {} {
    variable typical
    if {![info exists kosta::conditions::corners]} {
        source [file join [kosta::root] spec conditions.tcl]
    }
    set pairs [list typical [dict get $typical res] [dict get $typical cap]]
    foreach {label mos} {slow mos_ss fast mos_ff} {
        set found {}
        dict for {name corner} $kosta::conditions::corners {
            if {[dict get $corner mos] ne $mos} continue
            set pair [list [dict get $corner res] [dict get $corner cap]]
            if {$found eq ""} {
                set found $pair
            } elseif {$found ne $pair} {
                error "spec/conditions.tcl pairs $mos with two RES and CAP sections: $found and $pair"
            }
        }
        if {$found eq ""} { error "spec/conditions.tcl has no corner with $mos" }
        lappend pairs $label {*}$found
    }
    return $pairs
}

# --- kit limits -------------------------------------------------------------

# Size limits of device (rppd or cap_cmim) in um, a dict with wmin and lmin
# and, where the generator states them, wmax and lmax. Read from the
# device's *_defaults proc in the kit's Magic generator, as data (the proc's
# body is `return {...}`; nothing of the file is evaluated).
proc kosta::passives::limits {device {kit {}}} {
    variable limits_cache
    if {$kit eq ""} { set kit $kosta::passives::kit }
    set files {rppd res cap_cmim cap}
    if {![dict exists $files $device]} { error "no kit limits for device $device (known: rppd cap_cmim)" }
    set path [file join [kit_dir $kit] libs.tech magic $kit-[dict get $files $device].tcl]
    if {[dict exists $limits_cache $path $device]} { return [dict get $limits_cache $path $device] }
    set text ""
    foreach line [split [kosta::read_file $path] \n] {
        if {$text eq "" && ![regexp "^proc\\s+\\S+::${device}_defaults\\s" $line]} continue
        append text $line \n
        if {[info complete $text]} break
    }
    if {$text eq "" || ![info complete $text] || [llength $text] != 4} {
        error "$path: no complete proc ${device}_defaults"
    }
    # Backslash-newline joins lines, as Tcl's parser would.
    regsub -all {\\\n\s*} $text { } text
    set body [lindex $text 3]
    if {[llength $body] != 2 || [lindex $body 0] ne "return"} {
        error "$path: proc ${device}_defaults is not `return {defaults}`"
    }
    set defaults [lindex $body 1]
    set limits {}
    foreach key {wmin lmin wmax lmax} {
        if {![dict exists $defaults $key]} continue
        set value [dict get $defaults $key]
        if {![string is double -strict $value]} { error "$path: ${device}_defaults $key '$value' is not a number" }
        # The generator's checks read a maximum of 0 as no maximum.
        if {$value > 0} { dict set limits $key $value }
    }
    foreach key {wmin lmin} {
        if {![dict exists $limits $key]} { error "$path: ${device}_defaults states no $key" }
    }
    dict set limits_cache $path $device $limits
    return $limits
}

# An error unless size (um) of device lies within the kit's limits for what
# (w or l).
proc kosta::passives::check_size {device what size} {
    if {![string is double -strict $size] || $size <= 0} {
        error "$device $what '$size' is not a positive number of um"
    }
    set limits [limits $device]
    set name [dict get {w width l length} $what]
    if {$size < [dict get $limits ${what}min] - 1e-9} {
        error "$device $name $size um is below the kit's minimum [dict get $limits ${what}min] um"
    }
    if {[dict exists $limits ${what}max] && $size > [dict get $limits ${what}max] + 1e-9} {
        error "$device $name $size um is above the kit's maximum [dict get $limits ${what}max] um"
    }
}

# --- measurement ------------------------------------------------------------

# Name part of a drawn size in um: 1 -> 1, 0.5 -> 0p5.
proc kosta::passives::tag {um} {
    return [string map {. p} [format %g $um]]
}

proc kosta::passives::setup_text {res cap} {
    variable temp
    variable vcm
    variable vdiff
    variable freq
    return [join [list \
        "* Conditions of this run, written by kosta::passives::measure: $res, $cap, $temp C." \
        ".lib cornerRES.lib $res" \
        ".lib cornerCAP.lib $cap" \
        ".temp $temp" \
        ".param vcm=$vcm vdiff=$vdiff freq=$freq" \
        ".csparam vcm=$vcm vdiff=$vdiff freq=$freq" ""] \n]
}

proc kosta::passives::devices_text {} {
    variable rppd_widths
    variable rppd_lengths
    variable cmim_shapes
    set lines [list \
        "* Devices of this run, written by kosta::passives::measure." \
        "* rppd: 0 V ammeter VR_<tag> from hi, resistor to lo, substrate node at 0."]
    foreach w $rppd_widths {
        foreach l $rppd_lengths {
            set t w[tag $w]_l[tag $l]
            lappend lines "VR_$t hi r_$t 0" "XR_$t r_$t lo 0 rppd w=${w}u l=${l}u"
        }
    }
    lappend lines "* cap_cmim: source VC_<tag> (DC vcm, AC 1 V) on PLUS, MINUS at 0."
    foreach shape $cmim_shapes {
        lassign $shape w l
        set t w[tag $w]_l[tag $l]
        lappend lines "VC_$t c_$t 0 dc {vcm} ac 1" "XC_$t c_$t 0 cap_cmim w=${w}u l=${l}u"
    }
    return "[join $lines \n]\n"
}

# The one point of an ASCII raw file of ngspice (kosta::read_raw): dict
# vector -> value, a complex value as {re im}.
proc kosta::passives::read_raw {path} {
    set result {}
    dict for {name values} [kosta::read_raw $path] {
        if {[llength $values] != 1} { error "$path holds [llength $values] points, not 1" }
        dict set result $name [split [lindex $values 0] ,]
    }
    return $result
}

# Least squares y = slope * x + intercept; returns {slope intercept
# worst_abs worst_rel} (worst residual, absolute and relative to y).
proc kosta::passives::fit_line {xs ys} {
    set n [llength $xs]
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]; set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]; set sxy [expr {$sxy + $x * $y}]
    }
    set det [expr {$n * $sxx - $sx * $sx}]
    if {$n < 3 || $det == 0} { error "fit_line: need three points at two or more x values" }
    set slope [expr {($n * $sxy - $sx * $sy) / $det}]
    set intercept [expr {($sy - $slope * $sx) / $n}]
    lassign [worst $ys [lmap x $xs { expr {$slope * $x + $intercept} }]] abs rel
    return [list $slope $intercept $abs $rel]
}

# Least squares y = a * u + b * v (no constant term); returns {a b
# worst_abs worst_rel}.
proc kosta::passives::fit_two {us vs ys} {
    set suu 0.0; set suv 0.0; set svv 0.0; set suy 0.0; set svy 0.0
    foreach u $us v $vs y $ys {
        set suu [expr {$suu + $u * $u}]; set suv [expr {$suv + $u * $v}]; set svv [expr {$svv + $v * $v}]
        set suy [expr {$suy + $u * $y}]; set svy [expr {$svy + $v * $y}]
    }
    set det [expr {$suu * $svv - $suv * $suv}]
    if {[llength $ys] < 3 || $det == 0} { error "fit_two: need three points that set both terms apart" }
    set a [expr {($suy * $svv - $svy * $suv) / $det}]
    set b [expr {($svy * $suu - $suy * $suv) / $det}]
    lassign [worst $ys [lmap u $us v $vs { expr {$a * $u + $b * $v} }]] abs rel
    return [list $a $b $abs $rel]
}

proc kosta::passives::worst {measured fitted} {
    set abs 0.0
    set rel 0.0
    foreach y $measured f $fitted {
        set d [expr {abs($y - $f)}]
        if {$d > $abs} { set abs $d }
        if {$d / abs($y) > $rel} { set rel [expr {$d / abs($y)}] }
    }
    return [list $abs $rel]
}

# Runs the deck in a fresh folder for one section pair and fits; returns
# {records notes}: the table records and the residual lines of the header.
proc kosta::passives::measure_pair {kit_dir res cap} {
    variable rppd_widths
    variable rppd_lengths
    variable cmim_shapes
    variable vdiff
    variable freq
    set dir [kosta::fresh_dir [kosta::build_dir passives $res-$cap]]
    file copy -force [file join $kit_dir libs.tech ngspice .spiceinit] [file join $dir .spiceinit]
    kosta::write_file [file join $dir setup.spice] [setup_text $res $cap]
    kosta::write_file [file join $dir devices.spice] [devices_text]
    file copy -force [file join [kosta::root] benches passives.spice] [file join $dir passives.spice]
    set log [kosta::run_logged $dir passives.log ngspice -b passives.spice]
    set failure [kosta::sim::failure_line [kosta::read_file $log]]
    if {$failure ne ""} { error "ngspice log $log reports: $failure" }
    set op [read_raw [file join $dir passives_op.txt]]
    set ac [read_raw [file join $dir passives_ac.txt]]
    set records {}
    set notes {}
    foreach w $rppd_widths {
        set xs {}
        set rs {}
        foreach l $rppd_lengths {
            set name "i(vr_w[tag $w]_l[tag $l])"
            if {![dict exists $op $name]} { error "[file join $dir passives_op.txt]: no vector $name" }
            lappend xs [expr {double($l) / $w}]
            lappend rs [expr {$vdiff / [lindex [dict get $op $name] 0]}]
        }
        lassign [fit_line $xs $rs] rsheet rend abs rel
        lappend records [list $res rppd_rsheet_w[tag $w] [format %.6g $rsheet] ohm/sq] \
            [list $res rppd_rend_w[tag $w] [format %.6g $rend] ohm]
        lappend notes [format "%s rppd w=%g um: worst residual %.3g ohm (%.2g of R)" $res $w $abs $rel]
    }
    set areas {}
    set perims {}
    set cs {}
    foreach shape $cmim_shapes {
        lassign $shape w l
        set name "i(vc_w[tag $w]_l[tag $l])"
        if {![dict exists $ac $name]} { error "[file join $dir passives_ac.txt]: no vector $name" }
        # Current into PLUS is -i(VC); Z = 1 V / current; C = -1 / (w Im Z).
        lassign [dict get $ac $name] re im
        set re [expr {-$re}]
        set im [expr {-$im}]
        set im_z [expr {-$im / ($re * $re + $im * $im)}]
        lappend cs [expr {-1.0 / (2 * acos(-1) * $freq * $im_z)}]
        lappend areas [expr {$w * $l * 1e-12}]
        lappend perims [expr {2 * ($w + $l) * 1e-6}]
    }
    # Fitted in um units (better conditioned), recorded in SI.
    lassign [fit_two [lmap a $areas { expr {$a * 1e12} }] [lmap p $perims { expr {$p * 1e6} }] $cs] ca_um cp_um abs rel
    lappend records [list $cap cmim_carea [format %.6g [expr {$ca_um * 1e12}]] F/m^2] \
        [list $cap cmim_cperim [format %.6g [expr {$cp_um * 1e6}]] F/m]
    lappend notes [format "%s cap_cmim: worst residual %.3g F (%.2g of C)" $cap $abs $rel]
    return [list $records $notes]
}

proc kosta::passives::header {notes} {
    variable temp
    variable vcm
    variable vdiff
    variable freq
    variable rppd_widths
    variable rppd_lengths
    variable cmim_shapes
    set pairs [section_pairs]
    set sections {}
    foreach {label res cap} $pairs { lappend sections "$res and $cap ($label)" }
    set shapes [join [lmap s $cmim_shapes { join $s x }] ", "]
    set lines [list \
        "Constants of rppd and cap_cmim, measured with ngspice on the kit's models and fitted by least squares;" \
        "written by `make tables` (kosta::passives::measure, lib/passives.tcl; deck benches/passives.spice)." \
        "Sections of cornerRES.lib and cornerCAP.lib: [join $sections {; }];" \
        "slow and fast are the sections spec/conditions.tcl pairs with mos_ss and mos_ff. Temperature $temp C." \
        "rppd: XR a b 0 rppd w=W l=L, W [join $rppd_widths {, }] um, L [join $rppd_lengths {, }] um; b (bends) 0 and" \
        "ps, m, trise, sw_et (self-heating off) and postsim (0: pre-layout form) left at the model's defaults." \
        [format "DC operating point: a at %g V, b at %g V (%g mV across, common level %g V), substrate node 0 V." \
            [expr {$vcm + $vdiff / 2}] [expr {$vcm - $vdiff / 2}] [expr {$vdiff * 1e3}] $vcm] \
        "Fitted per width: R = rsheet * L/W + rend; rppd_rsheet_wW in ohm/sq, rppd_rend_wW in ohm (both ends" \
        "together), W in um. Other widths have no constants here." \
        "cap_cmim: XC a 0 cap_cmim w=W l=L, W x L = $shapes um; one AC point at [format %g [expr {$freq / 1e6}]] MHz," \
        "C = -1 / (2 pi f Im(Z)). Fitted: C = carea * W*L + cperim * 2*(W+L); cmim_carea in F/m^2" \
        "(1e-3 F/m^2 = 1 fF/um^2), cmim_cperim in F/m (1e-12 F/m = 1 aF/um)." \
        "Worst fit residuals:"]
    foreach note $notes { lappend lines "  $note" }
    lappend lines "Records: section quantity value unit"
    return [join [lmap line $lines { string cat "# " $line }] \n]
}

# Runs the decks under kosta::build_dir passives/, writes out_dir/passives.txt
# (tables/passives.txt without out_dir) and returns its path.
proc kosta::passives::measure {{out_dir {}} {kit {}}} {
    if {$kit eq ""} { set kit $kosta::passives::kit }
    set dir [kit_dir $kit]
    kosta::require_tool ngspice
    set ::env(PDK) $kit
    set records {}
    set notes {}
    foreach {label res cap} [section_pairs] {
        lassign [measure_pair $dir $res $cap] r n
        lappend records {*}$r
        lappend notes {*}$n
    }
    if {$out_dir eq ""} {
        set path [default_path]
    } else {
        set path [file join $out_dir passives.txt]
    }
    file mkdir [file dirname $path]
    kosta::write_file $path "[header $notes]\n[join $records \n]\n"
    return $path
}

# measure, then prints the path and the records it wrote.
proc kosta::passives::command {{out_dir {}}} {
    set path [measure $out_dir]
    puts "kosta passives: wrote $path"
    foreach line [split [string trimright [kosta::read_file $path] \n] \n] {
        if {[string index $line 0] ne "#"} { puts "  $line" }
    }
    return $path
}

# --- the table --------------------------------------------------------------

proc kosta::passives::unit_of {quantity} {
    variable units
    foreach {prefix unit} $units {
        if {$quantity eq $prefix || [string match ${prefix}_w* $quantity]} { return $unit }
    }
    return ""
}

# Parses a table (tables/passives.txt by default) and makes it the one the
# helpers read; returns a dict section -> quantity -> value. A line that is
# not `section quantity number unit` with the quantity's unit, or a record
# given twice, is an error naming the file and line; so is a missing file.
proc kosta::passives::load {{path {}}} {
    variable table_path
    variable table
    if {$path eq ""} { set path [default_path] }
    if {![file exists $path]} { error "passives table $path is missing (written by `make tables`)" }
    set parsed {}
    set number 0
    foreach line [split [kosta::read_file $path] \n] {
        incr number
        set trimmed [string trim $line]
        if {$trimmed eq "" || [string index $trimmed 0] eq "#"} continue
        if {[catch {llength $trimmed} count] || $count != 4} {
            error "$path line $number: unparsed line '$trimmed' (want: section quantity value unit)"
        }
        lassign $trimmed section quantity value unit
        set want [unit_of $quantity]
        if {$want eq ""} { error "$path line $number: unknown quantity '$quantity'" }
        if {![string is double -strict $value]} { error "$path line $number: value '$value' is not a number" }
        if {$unit ne $want} { error "$path line $number: unit '$unit' of $quantity is not $want" }
        if {[dict exists $parsed $section $quantity]} { error "$path line $number: $section $quantity given twice" }
        dict set parsed $section $quantity $value
    }
    if {![dict size $parsed]} { error "$path holds no records" }
    set table $parsed
    set table_path $path
    return $parsed
}

# A value of the loaded table (tables/passives.txt is loaded on first use).
proc kosta::passives::value {section quantity} {
    variable table_path
    variable table
    if {$table_path eq ""} { load }
    if {![dict exists $table $section $quantity]} {
        set held [expr {[dict exists $table $section] ? [dict keys [dict get $table $section]] : "no records of that section"}]
        error "$table_path has no $quantity at section $section (it holds: $held)"
    }
    return [dict get $table $section $quantity]
}

# The rppd widths with constants at section (um).
proc kosta::passives::rppd_widths_of {section} {
    variable table_path
    variable table
    if {$table_path eq ""} { load }
    set widths {}
    if {[dict exists $table $section]} {
        foreach quantity [dict keys [dict get $table $section]] {
            if {[regexp {^rppd_rsheet_w(.+)$} $quantity -> t]} { lappend widths [string map {p .} $t] }
        }
    }
    return $widths
}

# rsheet and rend at width (um) and section; a width outside the kit's
# limits or without measured constants is an error.
proc kosta::passives::rppd_constants {width section} {
    variable table_path
    check_size rppd w $width
    set key w[tag $width]
    set widths [rppd_widths_of $section]
    if {[lsearch -exact [lmap w $widths { tag $w }] [tag $width]] < 0} {
        error "rppd width $width um has no measured constants at section $section in $table_path (measured widths: $widths um)"
    }
    return [list [value $section rppd_rsheet_$key] [value $section rppd_rend_$key]]
}

# x (um) rounded up to the grid; 1e-6 of a grid step is forgiven, so that an
# exact multiple computed in floating point is not moved a step up.
proc kosta::passives::round_up {x} {
    variable grid
    set steps [expr {int(ceil($x / $grid - 1e-6))}]
    return [expr {double([format %.6f [expr {$steps * $grid}]])}]
}

# --- drawing helpers --------------------------------------------------------

# Drawn length (um) of an rppd of resistance (ohm) at width (um), rounded
# up to the 0.1 um grid (so its resistance is at least the one asked for).
proc kosta::passives::rppd_length {resistance width {section res_typ}} {
    if {![string is double -strict $resistance] || $resistance <= 0} {
        error "rppd resistance '$resistance' is not a positive number of ohm"
    }
    lassign [rppd_constants $width $section] rsheet rend
    if {$resistance <= $rend} {
        error "rppd resistance $resistance ohm is not above the ends' own resistance $rend ohm (width $width um, $section)"
    }
    set length [round_up [expr {($resistance - $rend) * $width / $rsheet}]]
    if {[catch {check_size rppd l $length} message]} {
        error "rppd of $resistance ohm at width $width um ($section): $message"
    }
    return $length
}

# Resistance (ohm) of an rppd of width and length (um).
proc kosta::passives::rppd_resistance {width length {section res_typ}} {
    lassign [rppd_constants $width $section] rsheet rend
    check_size rppd l $length
    return [expr {$rsheet * $length / $width + $rend}]
}

# Side (um) of a square cap_cmim of capacitance (F), rounded up to the
# 0.1 um grid (so its capacitance is at least the one asked for).
proc kosta::passives::cmim_side {capacitance {section cap_typ}} {
    if {![string is double -strict $capacitance] || $capacitance <= 0} {
        error "cap_cmim capacitance '$capacitance' is not a positive number of F"
    }
    # In um: carea * s^2 + 4 * cperim * s = C.
    set ca [expr {[value $section cmim_carea] * 1e-12}]
    set cp [expr {[value $section cmim_cperim] * 1e-6}]
    set side [expr {(-4 * $cp + sqrt(16 * $cp * $cp + 4 * $ca * $capacitance)) / (2 * $ca)}]
    set side [round_up $side]
    foreach what {w l} {
        if {[catch {check_size cap_cmim $what $side} message]} {
            error "cap_cmim of $capacitance F ($section) needs a side of $side um: $message"
        }
    }
    return $side
}

# Capacitance (F) of a cap_cmim of w and l (um).
proc kosta::passives::cmim_capacitance {w l {section cap_typ}} {
    check_size cap_cmim w $w
    check_size cap_cmim l $l
    return [expr {[value $section cmim_carea] * $w * $l * 1e-12 + [value $section cmim_cperim] * 2 * ($w + $l) * 1e-6}]
}
