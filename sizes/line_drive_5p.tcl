# Sizes of line_drive_5p, written by `kosta size line_drive_5p` (lib/size.tcl) from
# variants/line_drive_5p.tcl, spec/sc_buffer_1p.spec, spec/sizing.tcl, spec/conditions.tcl,
# tables/ and the refinement runs; the steps are in sizes/line_drive_5p.txt. Do not edit:
# rerun kosta size. w: total SPICE width in um, l in um, nf gate fingers; Rz
# and Cc: drawn w and l in um.
kosta::sizes line_drive_5p {
    M1 {w 43.6 l 1 nf 4}
    M2 {w 43.6 l 1 nf 4}
    M3 {w 11 l 3 nf 2}
    M4 {w 11 l 3 nf 2}
    M5 {w 94 l 1 nf 5}
    M6 {w 4.4 l 1.5 nf 1}
    M7 {w 39.6 l 1.5 nf 9}
    M8 {w 259.6 l 1.5 nf 59}
    M9 {w 468.8 l 10 nf 16}
    Rz {w 1 l 18.3}
    Cc {w 18.3 l 18.3}
}
