# One worker of kosta::sim::run_views: runs every bench in one prepared run
# folder (view and corner) and writes its figures.tcl. Exits 1 with the
# reasons on its output when a bench failed.
# Usage: tclsh sim_worker.tcl VARIANT VIEW NETLIST CORNER

source [file join [file dirname [file normalize [info script]]] kosta.tcl]

lassign $argv variant_name view netlist corner_name
if {[llength $argv] != 4} {
    puts "usage: sim_worker.tcl VARIANT VIEW NETLIST CORNER"
    exit 2
}
if {[catch {
    kosta::set_tool_env
    kosta::sim::run_prepared $variant_name $view $netlist $corner_name
} message]} {
    puts $message
    exit 1
}
exit 0
