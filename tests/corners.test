# The corner set of spec/conditions.tcl (kosta::conditions::corners): that a
# corner is really loaded, that a corner naming a section the kit lacks is
# refused, and that the set answers the KOSTA requirements.
#
# 1. Loaded: tests/cases/corners_vth.spice (the op bench's circuit, printing
#    the threshold voltages of M5, hv NMOS, and M7, hv PMOS, at the operating
#    point) runs with ngspice in a run folder of kosta::sim::prepare_run per
#    corner: ss, tt, ff, sf, fs (27 C), tt_m40, tt_125. The thresholds must
#    order as the sections and temperatures move them (vth_order_problems).
#    A run folder named ss whose setup.spice is edited to load mos_tt (a
#    corner that silently ran as typical) must fail that ordering; one edited
#    to load the section nokit must fail to run.
# 2. Refused: kosta::sim::check_corner on corners naming the made-up section
#    nokit for mos, res and cap, a section of another library, a temperature
#    that is no number, a missing key; kosta::sim::prepare_view and
#    KOSTA_CORNERS with such corners; a kit library that is missing.
# 3. Against the requirements (KOSTA requirements, section "Release 2": "Run
#    typical and the slow and fast hv sections"), read from
#    ../shared/references/ as tests/requirements.test does: corner_set_diffs
#    compares the text and the corner set; it runs on the real text and set,
#    where it must find nothing, and on edited copies of both, where it must
#    name the edit.
#
# What the kit's RES and CAP sections do (read in cornerRES.lib and
# cornerCAP.lib; kit_param_order below reads them again in a test):
#   res_typ: sheet resistance rppd 260, rhigh 1360, rsil 7.0 ohm/sq; res_rpara
#            1.0 (scales the kit's Rparasitic subcircuit);
#   res_bcs: best case, lower resistance: rppd 234 (0.90x), rhigh 1020
#            (0.75x), rsil 6.02 (0.86x); res_rpara 1.0;
#   res_wcs: worst case, higher resistance: rppd 286 (1.10x), rhigh 1700
#            (1.25x), rsil 7.98 (1.14x); res_rpara 1.0;
#   cap_typ: cap_carea 1.5 fF/um^2 (the cmim area capacitance; its perimeter
#            term CJSW 40 aF/um is fixed in capacitors_mod.lib), cap_cpara
#            1.0 (scales the kit's cparasitic subcircuit);
#   cap_bcs: best case, lower capacitance: cap_carea 0.9x, cap_cpara 0.9;
#   cap_wcs: worst case, higher capacitance: cap_carea 1.1x, cap_cpara 1.1.
# So "worst" is the slower RC (higher R, higher C) and goes with mos_ss,
# "best" with mos_ff. The extracted netlist's wire R and C are plain R and C
# elements, not Rparasitic or cparasitic: res_rpara and cap_cpara do not
# scale them (seen in the pex netlist; not checked here).
source [file join [file dirname [file normalize [info script]]] common.tcl]

set variant_name sc_buffer_1p
set variant [kosta::load_variant $variant_name]
set deck [file join $kosta_test_root tests cases corners_vth.spice]
set requirements_path [file join [file dirname $kosta_test_root] shared references kosta-requirements.md]

# --- 1. the corner is loaded ---------------------------------------------------

# A section that moves a threshold by less than this is taken as not loaded
# (measured on sc_buffer_1p: ss, ff, tt_m40 and tt_125 move vth of M5 and M7
# by 37 to 107 mV from tt; sf and fs each device by 22 to 26 mV).
set vth_step 0.010

# The schematic netlist of the variant, as the netlist stage writes it.
set netlist [kosta::write_file [file join [kosta_test::scratch corners-netlist] $variant_name.spice] \
    [kosta::netlist::subckt_text $variant_name $variant]]

# A run folder for corner (its setup.spice written by kosta::sim::prepare_run),
# edited by the script edit (it sees $dir), with the deck; returns its path.
proc vth_folder {name corner {edit {}}} {
    set dir [kosta_test::scratch corners-$name]
    kosta::sim::prepare_run $dir $::variant_name $::variant $corner $::netlist
    file copy -force $::deck $dir
    eval $edit
    return $dir
}

# Runs the deck in dir; returns {vth_m5 V vth_m7 V}. An exit other than 0, a
# failure line in the log or a missing or non-numeric figure is an error.
proc vth_of {dir} {
    kosta::run_logged $dir corners_vth.log ngspice -b corners_vth.spice
    return [kosta::sim::parse_figures [file join $dir corners_vth.log] {vth_m5 vth_m7}]
}

# "" when a is above b by at least vth_step, else why not.
proc above {what a_name a b_name b} {
    if {$a - $b >= $::vth_step} { return "" }
    return "$what: $a_name $a not above $b_name $b by $::vth_step V"
}

# The orderings a loaded corner must show, from a dict corner -> {vth_m5 V
# vth_m7 V} (ngspice reports both as positive numbers here): slow above
# typical above fast for both devices; sf slow NMOS, fast PMOS and fs the
# reverse; the thresholds fall as the temperature rises (-40, 27, 125 C).
# Returns the list of problems.
proc vth_order_problems {vth} {
    set problems {}
    foreach device {vth_m5 vth_m7} {
        set v [dict create]
        dict for {corner values} $vth { dict set v $corner [dict get $values $device] }
        foreach {a b} {ss tt tt ff tt_m40 tt tt tt_125} {
            lappend problems [above $device $a [dict get $v $a] $b [dict get $v $b]]
        }
        # sf: slow NMOS (M5), fast PMOS (M7); fs the reverse.
        if {$device eq "vth_m5"} {
            lappend problems [above $device sf [dict get $v sf] tt [dict get $v tt]]
            lappend problems [above $device tt [dict get $v tt] fs [dict get $v fs]]
        } else {
            lappend problems [above $device tt [dict get $v tt] sf [dict get $v sf]]
            lappend problems [above $device fs [dict get $v fs] tt [dict get $v tt]]
        }
    }
    return [lsearch -all -inline -not -exact $problems ""]
}

set vth_corners {ss tt ff sf fs tt_m40 tt_125}
set vth [dict create]
set vth_errors {}
foreach corner $vth_corners {
    if {[catch {vth_of [vth_folder vth-$corner $corner]} values]} {
        lappend vth_errors "$corner: $values"
    } else {
        dict set vth $corner $values
    }
}
puts "corners: vth of M5 and M7: $vth"

test corners-vth-run-1 "the threshold deck runs at $vth_corners and prints both thresholds" -body {
    set vth_errors
} -result {}

test corners-vth-order-1 {thresholds order as the corners' sections and temperatures move them: ss > tt > ff, sf and fs skewed, tt_m40 > tt > tt_125} -body {
    vth_order_problems $vth
} -result {}

test corners-vth-setup-1 {each run folder's setup.spice loads its corner's sections and temperature} -body {
    set problems {}
    foreach corner $vth_corners {
        set text [kosta::read_file [file join [kosta::build_dir tests corners-vth-$corner] setup.spice]]
        set sections [kosta::sim::corner $corner]
        foreach {key library} {mos cornerMOShv.lib res cornerRES.lib cap cornerCAP.lib} {
            set line ".lib $library [dict get $sections $key]"
            if {[lsearch -exact [split $text \n] $line] < 0} { lappend problems "$corner: no line '$line'" }
        }
        if {[lsearch -exact [split $text \n] ".temp [dict get $sections temp]"] < 0} { lappend problems "$corner: no .temp line" }
    }
    set problems
} -result {}

# A run folder named ss whose setup.spice loads mos_tt: it runs, and the
# ordering fails on ss against tt for both devices (the expected failure).
set typical_as_ss [vth_folder vth-ss-as-tt ss {
    set path [file join $dir setup.spice]
    set text [kosta::read_file $path]
    if {[regexp -all -line {^\.lib cornerMOShv\.lib mos_ss$} $text] != 1} { error "setup.spice: no single mos_ss line to edit" }
    kosta::write_file $path [regsub -line {^\.lib cornerMOShv\.lib mos_ss$} $text {.lib cornerMOShv.lib mos_tt}]
}]

test corners-vth-silent-typical-1 {a run folder named ss that loads mos_tt fails the ordering, on ss against tt for both devices and nothing else} -body {
    set setup [kosta::read_file [file join $typical_as_ss setup.spice]]
    set named_ss [string match "*corner ss.*" $setup]
    set problems [vth_order_problems [dict replace $vth ss [vth_of $typical_as_ss]]]
    list $named_ss [llength $problems] [lmap p $problems { lrange [split $p :] 0 0 }] \
        [llength [lsearch -all $problems "*: ss * not above tt *"]]
} -result {1 2 {vth_m5 vth_m7} 2}

# The same run folder with a section the kit lacks: ngspice must stop (it
# exits 1: "section definition nokit not found"), and no threshold is read.
test corners-vth-nokit-run-1 {a run folder whose setup.spice loads MOS section nokit fails to run, naming the section} -body {
    set dir [vth_folder vth-nokit tt {
        set path [file join $dir setup.spice]
        kosta::write_file $path [regsub -line {^\.lib cornerMOShv\.lib mos_tt$} [kosta::read_file $path] {.lib cornerMOShv.lib nokit}]
    }]
    set code [catch {vth_of $dir} message]
    list $code [string match "*ngspice exited*" $message] \
        [string match "*section definition nokit not found*" [kosta::read_file [file join $dir corners_vth.log]]]
} -result {1 1 1}

# A log without the figures (the deck's echo lines cut) is an error, not a pass.
test corners-vth-log-cut-1 {a threshold log without its KOSTA lines is refused} -body {
    set dir [kosta_test::scratch corners-vth-cut]
    kosta::write_file [file join $dir corners_vth.log] "Note: no figures here\n"
    kosta::sim::parse_figures [file join $dir corners_vth.log] {vth_m5 vth_m7}
} -returnCodes error -match glob -result {*figure vth_m5 is missing*}

# The ordering itself on unequal inputs in both orders: ss and ff swapped,
# tt_m40 and tt_125 swapped, sf and fs swapped.
test corners-vth-swapped-1 {ss and ff thresholds swapped fail the ordering} -body {
    llength [vth_order_problems [dict replace $vth ss [dict get $vth ff] ff [dict get $vth ss]]]
} -result 4

test corners-vth-swapped-2 {tt_m40 and tt_125 thresholds swapped fail the ordering} -body {
    llength [vth_order_problems [dict replace $vth tt_m40 [dict get $vth tt_125] tt_125 [dict get $vth tt_m40]]]
} -result 4

test corners-vth-swapped-3 {sf and fs thresholds swapped fail the ordering} -body {
    llength [vth_order_problems [dict replace $vth sf [dict get $vth fs] fs [dict get $vth sf]]]
} -result 4

# --- 2. a section the kit lacks ------------------------------------------------

test corners-kit-sections-1 {every corner of spec/conditions.tcl names sections the kit holds and a numeric temperature} -body {
    set problems {}
    dict for {name sections} $kosta::conditions::corners {
        if {[catch {kosta::sim::check_corner $name $sections} message]} { lappend problems $message }
    }
    set problems
} -result {}

test corners-nokit-mos-1 {a corner with MOS section nokit is refused, naming the section and cornerMOShv.lib} -body {
    kosta::sim::check_corner nokit_corner {mos nokit res res_typ cap cap_typ temp 27}
} -returnCodes error -match glob -result {corner nokit_corner: section nokit is not in the kit's cornerMOShv.lib (it holds: *mos_tt*)}

test corners-nokit-res-1 {a corner with RES section nokit is refused, naming the section and cornerRES.lib} -body {
    kosta::sim::check_corner nokit_corner {mos mos_tt res nokit cap cap_typ temp 27}
} -returnCodes error -match glob -result {corner nokit_corner: section nokit is not in the kit's cornerRES.lib (it holds: *res_typ*)}

test corners-nokit-cap-1 {a corner with CAP section nokit is refused, naming the section and cornerCAP.lib} -body {
    kosta::sim::check_corner nokit_corner {mos mos_tt res res_typ cap nokit temp 27}
} -returnCodes error -match glob -result {corner nokit_corner: section nokit is not in the kit's cornerCAP.lib (it holds: *cap_typ*)}

test corners-other-library-1 {a section of another corner library (res_typ as the MOS section) is refused} -body {
    kosta::sim::check_corner mixed {mos res_typ res res_typ cap cap_typ temp 27}
} -returnCodes error -match glob -result {corner mixed: section res_typ is not in the kit's cornerMOShv.lib*}

test corners-temp-text-1 {a corner whose temperature is no number is refused} -body {
    kosta::sim::check_corner warm {mos mos_tt res res_typ cap cap_typ temp hot}
} -returnCodes error -result {corner warm: temperature 'hot' is not a number of degrees C}

test corners-temp-missing-1 {a corner without a temperature is refused} -body {
    kosta::sim::check_corner cold {mos mos_tt res res_typ cap cap_typ}
} -returnCodes error -result {corner cold has no temperature (temp, in degrees C)}

test corners-key-missing-1 {a corner without a CAP section is refused} -body {
    kosta::sim::check_corner open {mos mos_tt res res_typ temp 27}
} -returnCodes error -result {corner open names no cap section}

# The corner set holds one more corner naming nokit for the duration of the
# test (put back afterwards): the sim stage's preparation of a run folder
# refuses it before any ngspice run.
test corners-nokit-prepare-1 {kosta::sim::prepare_view refuses a corner of the set whose MOS section is nokit} -body {
    set saved $kosta::conditions::corners
    dict set kosta::conditions::corners nokit_corner {mos nokit res res_typ cap cap_typ temp 27}
    set code [catch {
        kosta::sim::prepare_view $variant_name sch $netlist nokit_corner
    } message]
    set kosta::conditions::corners $saved
    list $code $message
} -match glob -result {1 {corner nokit_corner: section nokit is not in the kit's cornerMOShv.lib*}}

test corners-env-unknown-1 {KOSTA_CORNERS naming a corner the set does not hold is refused} -body {
    set had [info exists ::env(KOSTA_CORNERS)]
    if {$had} { set saved $::env(KOSTA_CORNERS) }
    set ::env(KOSTA_CORNERS) "tt nokit"
    set code [catch {kosta::sim::corner_names} message]
    if {$had} { set ::env(KOSTA_CORNERS) $saved } else { unset ::env(KOSTA_CORNERS) }
    list $code $message
} -match glob -result {1 {KOSTA_CORNERS names corner nokit, which spec/conditions.tcl does not hold*}}

# A kit folder whose cornerRES.lib is missing: the check cannot run, and fails.
test corners-kit-file-missing-1 {a kit without cornerRES.lib makes check_corner fail, not pass} -body {
    set fake [kosta_test::scratch corners-fake-kit]
    set models [file join $fake ihp-sg13g2 libs.tech ngspice models]
    file mkdir $models
    set kit_models [file join [kosta::kit_dir] libs.tech ngspice models]
    foreach library {cornerMOShv.lib cornerCAP.lib} { file copy [file join $kit_models $library] $models }
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) $fake
    set code [catch {kosta::sim::check_corner tt [kosta::sim::corner tt]} message]
    set ::env(PDK_ROOT) $saved
    list $code [string match "*cornerRES.lib is missing or unreadable*" $message]
} -result {1 1}

# --- 3. the corner set against the requirements ---------------------------------

namespace eval corner {
    # The kit's MOS section for each word of the requirements' sentence
    # (tt, ss, ff: typical, slow, fast NMOS and PMOS).
    variable section_of_word {typical mos_tt slow mos_ss fast mos_ff}
    # The RES and CAP sections of the same kind as each MOS section: slow with
    # worst case (higher R and C), fast with best case, typical and the
    # skewed sections with typical.
    variable pairing {
        mos_tt {res_typ cap_typ}
        mos_ss {res_wcs cap_wcs}
        mos_ff {res_bcs cap_bcs}
        mos_sf {res_typ cap_typ}
        mos_fs {res_typ cap_typ}
    }
    # The requirements name no temperature: each required section at -40, 27
    # and 125 C is the project's choice (spec/conditions.tcl); 27 C is where
    # the requirements' sections must stand at least.
    variable temperatures {-40 27 125}
    variable nominal_temp 27
}

proc corner::real_text {} {
    return [kosta::read_file $::requirements_path]
}

# A copy of text with the one occurrence of from replaced by to (an edit that
# does not find exactly one occurrence is an error).
proc corner::edit {text from to} {
    set count 0
    set at -1
    while {[set at [string first $from $text [expr {$at + 1}]]] >= 0} { incr count }
    if {$count != 1} { error "edit: '$from' occurs $count times in the requirements, not once" }
    return [string map [list $from $to] $text]
}

# The MOS sections the requirements ask for, from KOSTA requirements, section
# "Release 2": "Run <words> hv sections". Returns {library sections} (the
# library word, e.g. hv, and the sections in the sentence's order); an
# unknown word or a missing sentence is an error.
proc corner::required_sections {text} {
    variable section_of_word
    if {![regexp {Release 2:(.*?)\n\s*\n} $text -> release]} {
        error "the KOSTA requirements have no section 'Release 2'"
    }
    if {![regexp {Run ([a-z ]+?) (\w+) sections} $release -> words library]} {
        error "KOSTA requirements, Release 2: no sentence 'Run ... sections'"
    }
    set sections {}
    foreach word [regsub -all { and (the )?} $words { }] {
        if {![dict exists $section_of_word $word]} {
            error "KOSTA requirements, Release 2: section word '$word' names no kit section"
        }
        lappend sections [dict get $section_of_word $word]
    }
    return [list $library $sections]
}

# The requirements' supply: "a fast Miller op-amp at N V".
proc corner::required_supply {text} {
    if {![regexp {op-amp at ([0-9.]+) V} $text -> volts]} { error "the KOSTA requirements name no op-amp supply" }
    return $volts
}

# Every difference between the requirements (text) and a corner set (dict
# name -> {mos res cap temp}) run at supply volts; the list is empty when
# they agree. A text the procs above cannot read is reported as a difference.
proc corner::set_diffs {text corners supply} {
    variable pairing
    variable temperatures
    variable nominal_temp
    set diffs {}
    if {[catch {required_sections $text} required]} { return [list $required] }
    lassign $required library sections
    if {"cornerMOS$library.lib" ne "cornerMOShv.lib"} {
        lappend diffs "the requirements ask for $library sections; the benches load cornerMOShv.lib"
    }
    if {[catch {required_supply $text} volts]} {
        lappend diffs $volts
    } elseif {abs($volts - $supply) > 1e-9 * $volts} {
        lappend diffs "supply: corners run at $supply V, the requirements' op-amp at $volts V"
    }
    dict for {name c} $corners {
        set mos [dict get $c mos]
        if {![dict exists $pairing $mos]} {
            lappend diffs "corner $name: MOS section $mos has no pairing"
            continue
        }
        lassign [dict get $pairing $mos] res cap
        foreach {key want} [list res $res cap $cap] {
            if {[dict get $c $key] ne $want} {
                lappend diffs "corner $name: $mos goes with $want, not [dict get $c $key]"
            }
        }
    }
    # Every section of the set, the required ones and the skewed ones, at
    # every temperature of the project's set: the set never narrows.
    set in_set {}
    dict for {name c} $corners { lappend in_set [dict get $c mos] }
    foreach mos [lsort -unique [concat $sections $in_set]] {
        set temps {}
        dict for {name c} $corners {
            if {[dict get $c mos] eq $mos} { lappend temps [dict get $c temp] }
        }
        set temps [lsort -real -unique $temps]
        if {$mos in $sections && $nominal_temp ni $temps} {
            lappend diffs "the requirements' section $mos: no corner at $nominal_temp C"
        }
        if {$temps ne [lsort -real $temperatures]} {
            lappend diffs "$mos: temperatures {$temps}, the project's set is {$temperatures}"
        }
    }
    return $diffs
}

test corners-requirements-read-1 {the requirements ask for the typical, slow and fast hv sections} -body {
    corner::required_sections [corner::real_text]
} -result {hv {mos_tt mos_ss mos_ff}}

test corners-requirements-1 {the corner set of spec/conditions.tcl answers the requirements: mos_tt, mos_ss, mos_ff at 27 C and 3.3 V, each section of the set (mos_sf and mos_fs too) paired with RES and CAP of its kind, each at -40, 27 and 125 C} -body {
    corner::set_diffs [corner::real_text] $kosta::conditions::corners $kosta::conditions::supply
} -result {}

test corners-requirements-setup-1 {the benches' setup.spice of each corner loads the corner's sections, its temperature and vsup 3.3} -body {
    set problems {}
    dict for {name set} $kosta::conditions::corners {
        set lines [split [kosta::sim::setup_text $variant_name $variant $name $set] \n]
        foreach want [list ".lib cornerMOShv.lib [dict get $set mos]" ".lib cornerRES.lib [dict get $set res]" \
                ".lib cornerCAP.lib [dict get $set cap]" ".temp [dict get $set temp]"] {
            if {$want ni $lines} { lappend problems "$name: no line '$want'" }
        }
        if {[lsearch -glob $lines ".param vsup=3.3 *"] < 0} { lappend problems "$name: no vsup=3.3" }
    }
    set problems
} -result {}

# Edited copies of the corner set.
test corners-requirements-edit-pairing-1 {ss paired with res_bcs is reported} -body {
    set c $kosta::conditions::corners
    dict set c ss res res_bcs
    corner::set_diffs [corner::real_text] $c 3.3
} -result {{corner ss: mos_ss goes with res_wcs, not res_bcs}}

test corners-requirements-edit-pairing-2 {the CAP sections of ff and ss swapped are reported for both} -body {
    set c $kosta::conditions::corners
    dict set c ss cap cap_bcs
    dict set c ff cap cap_wcs
    corner::set_diffs [corner::real_text] $c 3.3
} -result {{corner ss: mos_ss goes with cap_wcs, not cap_bcs} {corner ff: mos_ff goes with cap_bcs, not cap_wcs}}

test corners-requirements-edit-pairing-3 {sf paired with the worst-case sections is reported} -body {
    set c $kosta::conditions::corners
    dict set c sf res res_wcs
    dict set c sf cap cap_wcs
    corner::set_diffs [corner::real_text] $c 3.3
} -result {{corner sf: mos_sf goes with res_typ, not res_wcs} {corner sf: mos_sf goes with cap_typ, not cap_wcs}}

foreach {name mos} {sf_125 mos_sf fs_m40 mos_fs} {
    test corners-requirements-edit-skewed-$name "the skewed corner $name removed (one temperature of $mos missing) is reported" -body {
        set c $kosta::conditions::corners
        dict unset c $name
        llength [lsearch -all -glob [corner::set_diffs [corner::real_text] $c 3.3] "$mos: temperatures *"]
    } -result 1
}

test corners-requirements-edit-temp-1 {ff_m40 removed (one temperature missing) is reported} -body {
    set c $kosta::conditions::corners
    dict unset c ff_m40
    corner::set_diffs [corner::real_text] $c 3.3
} -result {{mos_ff: temperatures {27 125}, the project's set is {-40 27 125}}}

test corners-requirements-edit-temp-2 {ss at 25 C instead of 27 C is reported} -body {
    set c $kosta::conditions::corners
    dict set c ss temp 25
    corner::set_diffs [corner::real_text] $c 3.3
} -result {{the requirements' section mos_ss: no corner at 27 C} {mos_ss: temperatures {-40 25 125}, the project's set is {-40 27 125}}}

test corners-requirements-edit-drop-1 {ss dropped is reported} -body {
    set c $kosta::conditions::corners
    dict unset c ss
    corner::set_diffs [corner::real_text] $c 3.3
} -result {{the requirements' section mos_ss: no corner at 27 C} {mos_ss: temperatures {-40 125}, the project's set is {-40 27 125}}}

test corners-requirements-edit-drop-2 {every mos_ss corner dropped is reported} -body {
    set c $kosta::conditions::corners
    foreach name {ss ss_m40 ss_125} { dict unset c $name }
    corner::set_diffs [corner::real_text] $c 3.3
} -result {{the requirements' section mos_ss: no corner at 27 C} {mos_ss: temperatures {}, the project's set is {-40 27 125}}}

test corners-requirements-edit-supply-1 {corners run at 3.0 V are reported} -body {
    corner::set_diffs [corner::real_text] $kosta::conditions::corners 3.0
} -result {{supply: corners run at 3.0 V, the requirements' op-amp at 3.3 V}}

# Edited copies of the requirements.
test corners-requirements-edit-text-1 {"lv sections" in a copy of the requirements is reported} -body {
    corner::set_diffs [corner::edit [corner::real_text] "fast hv sections" "fast lv sections"] $kosta::conditions::corners 3.3
} -result {{the requirements ask for lv sections; the benches load cornerMOShv.lib}}

test corners-requirements-edit-text-2 {a section word the kit has no section for is reported} -body {
    corner::set_diffs [corner::edit [corner::real_text] "slow and fast hv" "slow and hot hv"] $kosta::conditions::corners 3.3
} -result {{KOSTA requirements, Release 2: section word 'hot' names no kit section}}

test corners-requirements-edit-text-3 {requirements without the sentence are reported, not passed} -body {
    corner::set_diffs [corner::edit [corner::real_text] "Run typical and the slow and fast hv sections, plus" "Plus"] $kosta::conditions::corners 3.3
} -result {{KOSTA requirements, Release 2: no sentence 'Run ... sections'}}

test corners-requirements-edit-text-4 {an op-amp supply of 3.0 V in a copy of the requirements is reported} -body {
    corner::set_diffs [corner::edit [corner::real_text] "op-amp at 3.3 V" "op-amp at 3.0 V"] $kosta::conditions::corners 3.3
} -result {{supply: corners run at 3.3 V, the requirements' op-amp at 3.0 V}}

# --- the kit's best and worst case, read from its files -----------------------

# The sections of a kit corner library ordered by a parameter's value (the
# value of ".param NAME = EXPR" inside each ".LIB section" block; EXPR of
# numbers and * only), smallest first. A section without the parameter, or an
# expression of anything else, is an error.
proc kit_param_order {text sections name} {
    set values {}
    foreach section $sections {
        if {![regexp -nocase "\\.LIB $section\\s*\\n(.*?)\\.ENDL $section" $text -> block]} {
            error "section $section not found"
        }
        if {![regexp -line "^\\s*\\.param\\s+$name\\s*=\\s*(\\S+)\\s*$" $block -> value]} {
            error "section $section: no .param $name"
        }
        if {![regexp {^[0-9.eE+*-]+$} $value]} { error "section $section: $name = $value is not a product of numbers" }
        lappend values [list $section [expr $value]]
    }
    return [lmap pair [lsort -real -index 1 $values] { lindex $pair 0 }]
}

set kit_models [file join [kosta::kit_dir] libs.tech ngspice models]

test corners-kit-res-order-1 {cornerRES.lib: res_bcs has the lowest and res_wcs the highest sheet resistance, for rppd, rhigh and rsil} -body {
    set text [kosta::read_file [file join $kit_models cornerRES.lib]]
    lmap name {rsh_rppd rsh_rhigh rsh_rsil} { kit_param_order $text {res_typ res_wcs res_bcs} $name }
} -result {{res_bcs res_typ res_wcs} {res_bcs res_typ res_wcs} {res_bcs res_typ res_wcs}}

test corners-kit-cap-order-1 {cornerCAP.lib: cap_bcs has the lowest and cap_wcs the highest cap_carea and cap_cpara} -body {
    set text [kosta::read_file [file join $kit_models cornerCAP.lib]]
    lmap name {cap_carea cap_cpara} { kit_param_order $text {cap_wcs cap_typ cap_bcs} $name }
} -result {{cap_bcs cap_typ cap_wcs} {cap_bcs cap_typ cap_wcs}}

# The same reading on a copy of cornerCAP.lib with the bcs and wcs area values
# swapped: the order follows the values, so a kit whose "worst case" were the
# lower capacitance would fail the test above.
test corners-kit-cap-order-swapped-1 {with cap_bcs and cap_wcs area values swapped in a copy, the order flips} -body {
    set text [kosta::read_file [file join $kit_models cornerCAP.lib]]
    set text [string map {{cap_carea = 0.9*1.5E-15} {cap_carea = SWAP} {cap_carea = 1.1*1.5E-15} {cap_carea = 0.9*1.5E-15}} $text]
    set text [string map {{cap_carea = SWAP} {cap_carea = 1.1*1.5E-15}} $text]
    kit_param_order $text {cap_wcs cap_typ cap_bcs} cap_carea
} -result {cap_wcs cap_typ cap_bcs}

test corners-kit-param-missing-1 {a section without the parameter is an error, not an order} -body {
    kit_param_order [kosta::read_file [file join $kit_models cornerCAP.lib]] {cap_typ} rsh_rppd
} -returnCodes error -result {section cap_typ: no .param rsh_rppd}

cleanupTests
