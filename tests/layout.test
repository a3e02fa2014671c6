# Layout stage: the parameters handed to Magic, a real run on a copy of the
# repository, and the failures the stage must not pass over (Magic exiting
# non-zero, Magic writing nothing, a finger width off the generator's grid).
source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval layout_test {}

# A stand-in for magic in its own folder: a shell script with the given body.
proc layout_test::fake_magic {dir body} {
    file mkdir $dir
    set path [kosta::write_file [file join $dir magic] "#!/bin/sh\n$body\n"]
    file attributes $path -permissions 0755
    return $dir
}

# Runs kosta::layout::run in this process with PATH led by $bin_dir and the
# build folder moved to a scratch folder; returns {code message}.
proc layout_test::run_with_path {name bin_dir} {
    set saved_path $::env(PATH)
    set ::env(PATH) "$bin_dir:$saved_path"
    kosta_test::with_build [kosta_test::scratch $name] {
        set code [catch {kosta::layout::run sc_buffer_1p} message]
    }
    set ::env(PATH) $saved_path
    return [list $code $message]
}

test layout-params-1 {params.tcl names every device of the topology with the variant's size, pins in order, the quiet nets} -body {
    set variant [kosta::load_variant sc_buffer_1p]
    set text [kosta::layout::params_text sc_buffer_1p $variant]
    eval $text
    set wrong {}
    foreach {name model nets size} [dict get $kosta_layout devices] {
        if {$model ne [kosta::topology::model_of $name]} { lappend wrong "$name model" }
        if {$size ne [dict get $variant devices $name]} { lappend wrong "$name size" }
    }
    list [dict get $kosta_layout pins] [expr {[llength [dict get $kosta_layout devices]] / 4}] $wrong \
        [dict get $kosta_layout quiet_nets]
} -result {{inp inn out vdd vss ibias} 11 {} ibias}

test layout-real-1 {bin/kosta layout on a copy writes the .mag and the GDS} -body {
    set copy [kosta_test::copy_repo layout_real]
    lassign [kosta_test::kosta $copy layout sc_buffer_1p] code output
    set dir [file join $copy build sc_buffer_1p layout]
    list $code [file size [file join $dir sc_buffer_1p.mag]] [file size [file join $dir sc_buffer_1p.gds]] \
        [regexp {substrate ring [0-9.]+ x [0-9.]+ um} $output]
} -match regexp -result {^0 [1-9][0-9]* [1-9][0-9]* 1$}

test layout-magic-exit-1 {Magic exiting non-zero fails the stage} -body {
    set bin [layout_test::fake_magic [file join [kosta_test::scratch layout_magic_exit_bin] bin] "exit 3"]
    lassign [layout_test::run_with_path layout_magic_exit $bin] code message
    list $code [string match "magic exited 3 in *" $message]
} -result {1 1}

test layout-magic-silent-1 {Magic exiting 0 without writing a layout fails the stage} -body {
    set bin [layout_test::fake_magic [file join [kosta_test::scratch layout_magic_silent_bin] bin] "exit 0"]
    lassign [layout_test::run_with_path layout_magic_silent $bin] code message
    list $code [string match "*did not report a written layout*" $message]
} -result {1 1}

test layout-finger-grid-1 {a width whose per-finger value is off the 0.01 um grid is refused} -body {
    set copy [kosta_test::copy_repo layout_finger_grid]
    set text [kosta::read_file [file join $copy sizes sc_buffer_1p.tcl]]
    set changed [regsub {M1 \{w [0-9.]+ l ([0-9.]+) nf 4\}} $text "M1 \{w 48.02 l \\1 nf 4\}" text]
    if {!$changed} { error "M1's size (4 fingers) was not found in sizes/sc_buffer_1p.tcl" }
    kosta::write_file [file join $copy sizes sc_buffer_1p.tcl] $text
    lassign [kosta_test::kosta $copy layout sc_buffer_1p] code output
    list $code [regexp {M1: w/nf = 12.005 um is not on the 0.01 um grid} $output]
} -result {1 1}

cleanupTests
