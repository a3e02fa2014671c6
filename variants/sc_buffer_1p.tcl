# sc_buffer_1p: buffer for switched-capacitor stages, 1 pF load, no load resistor.
# Specification: KOSTA requirements, section "Specification for sc_buffer_1p".
#
# Sizing as code (KOSTA requirements, "Release 1") is not built yet: these
# sizes were chosen from ngspice runs of this project's benches at
# mos_tt/res_typ/cap_typ, 27 C, 3.3 V (README, "How the sizes were chosen").
# w is the total SPICE width in um, nf the number of gate fingers (the layout
# draws w/nf per finger), l in um. Rz and Cc: drawn w and l in um.

kosta::variant sc_buffer_1p {
    load_c   1e-12
    load_r   none
    current_budget 700e-6
    devices {
        M1 {w 48  l 1   nf 4}
        M2 {w 48  l 1   nf 4}
        M3 {w 12  l 3   nf 2}
        M4 {w 12  l 3   nf 2}
        M5 {w 84  l 1.2 nf 6}
        M6 {w 4   l 2   nf 1}
        M7 {w 40  l 2   nf 4}
        M8 {w 240 l 2   nf 12}
        M9 {w 300 l 10  nf 10}
        Rz {w 1   l 20}
        Cc {w 16  l 16}
    }
}
