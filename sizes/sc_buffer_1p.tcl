# Sizes of sc_buffer_1p, written by `kosta size sc_buffer_1p` (lib/size.tcl) from
# variants/sc_buffer_1p.tcl, spec/sc_buffer_1p.spec, spec/sizing.tcl, spec/conditions.tcl,
# tables/ and the refinement runs; the steps are in sizes/sc_buffer_1p.txt. Do not edit:
# rerun kosta size. w: total SPICE width in um, l in um, nf gate fingers; Rz
# and Cc: drawn w and l in um.
kosta::sizes sc_buffer_1p {
    M1 {w 46 l 1 nf 4}
    M2 {w 46 l 1 nf 4}
    M3 {w 11.4 l 3 nf 2}
    M4 {w 11.4 l 3 nf 2}
    M5 {w 67.6 l 1.2 nf 4}
    M6 {w 4.4 l 1.5 nf 1}
    M7 {w 44 l 1.5 nf 10}
    M8 {w 206.8 l 1.5 nf 47}
    M9 {w 390.6 l 10 nf 14}
    Rz {w 1 l 21.9}
    Cc {w 16.1 l 16.1}
}
