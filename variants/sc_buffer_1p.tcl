# sc_buffer_1p: buffer for switched-capacitor stages, 1 pF load, no load resistor.
# Specification: KOSTA requirements, section "Specification for sc_buffer_1p".
#
# The generator's parameters only. The device sizes are the sizing flow's
# (lib/size.tcl, `kosta size sc_buffer_1p`), written into sizes/sc_buffer_1p.tcl.
#   load_c, load_r: the load on out (F, Ohm or none), placed by every bench
#   cc: the Miller capacitor (F), drawn as cap_cmim
#   current_budget: the supply current the sizing may spend (A), reference included

kosta::variant sc_buffer_1p {
    load_c   1e-12
    load_r   none
    cc       0.39e-12
    current_budget 700e-6
}
