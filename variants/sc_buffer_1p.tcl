# sc_buffer_1p: the variant the KOSTA requirements give a specification for
# (section "Specification for sc_buffer_1p"; spec/sc_buffer_1p.spec).
#
# The generator's parameters only (spec/parameters.tcl: units, defaults,
# ranges). The device sizes are the sizing flow's (lib/size.tcl, `kosta size
# sc_buffer_1p`), written into sizes/sc_buffer_1p.tcl. l_min (the L
# parameter) and load_r take their defaults: the models' shortest common
# length, and no load resistor.

kosta::variant sc_buffer_1p {
    use            "buffer for switched-capacitor stages: 1 pF load, no load resistor"
    load_c         1e-12
    cc             0.39e-12
    current_budget 700e-6
}
