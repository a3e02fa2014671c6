# Netlist stage: the subcircuit line carries the documented pin order and every
# device of the topology, with the variant's sizes.
source [file join [file dirname [file normalize [info script]]] common.tcl]

test netlist-pins-1 {the .subckt line lists inp inn out vdd vss ibias in that order} -body {
    set text [kosta::netlist::subckt_text sc_buffer_1p [kosta::load_variant sc_buffer_1p]]
    regexp -line {^\.subckt sc_buffer_1p (.*)$} $text -> pins
    set pins
} -result {inp inn out vdd vss ibias}

test netlist-devices-1 {every device uses the kit model the requirements name} -body {
    set text [kosta::netlist::subckt_text sc_buffer_1p [kosta::load_variant sc_buffer_1p]]
    lsort -unique [regexp -all -inline {sg13_hv_nmos|sg13_hv_pmos|cap_cmim|rppd} $text]
} -result {cap_cmim rppd sg13_hv_nmos sg13_hv_pmos}

test netlist-size-missing-1 {a variant without a device size is refused} -body {
    set variant [kosta::load_variant sc_buffer_1p]
    dict unset variant devices M5
    kosta::netlist::subckt_text sc_buffer_1p $variant
} -returnCodes error -match glob -result {*no size for device M5*}

test sim-missing-netlist-1 {the sim stage without a schematic netlist fails} -body {
    set copy [kosta_test::copy_repo sim-no-netlist]
    lassign [kosta_test::kosta $copy sim sc_buffer_1p] code output
    list $code [string match {*netlist*missing*} $output]
} -result {1 1}

test sizes-missing-1 {the netlist stage of a variant whose sizes/ file is gone fails, naming the file and kosta size} -body {
    set copy [kosta_test::copy_repo netlist-no-sizes]
    file delete [file join $copy sizes sc_buffer_1p.tcl]
    lassign [kosta_test::kosta $copy netlist sc_buffer_1p] code output
    list $code [string match {*sizes/sc_buffer_1p.tcl is missing (run kosta size sc_buffer_1p)*} $output]
} -result {1 1}

test sizes-garbled-1 {a sizes/ file cut in the middle (unbalanced braces) fails the netlist stage} -body {
    set copy [kosta_test::copy_repo netlist-garbled-sizes]
    set path [file join $copy sizes sc_buffer_1p.tcl]
    set text [kosta::read_file $path]
    kosta::write_file $path [string range $text 0 [expr {[string length $text] / 2}]]
    lassign [kosta_test::kosta $copy netlist sc_buffer_1p] code output
    list $code [file exists [file join $copy build sc_buffer_1p netlist sc_buffer_1p.spice]]
} -result {1 0}

test sizes-other-variant-1 {a sizes/ file that defines another variant's sizes is refused} -body {
    set copy [kosta_test::copy_repo netlist-other-sizes]
    set path [file join $copy sizes sc_buffer_1p.tcl]
    kosta::write_file $path [string map {"kosta::sizes sc_buffer_1p" "kosta::sizes nokit_buffer"} [kosta::read_file $path]]
    lassign [kosta_test::kosta $copy netlist sc_buffer_1p] code output
    list $code [string match {*sizes/sc_buffer_1p.tcl does not define the sizes of sc_buffer_1p*} $output]
} -result {1 1}

test variant-missing-1 {an unknown variant is refused} -body {
    kosta::load_variant nokit_buffer
} -returnCodes error -match glob -result {*has no file*}

cleanupTests
