# The block's size before issue 14 (the layout with a plain row placement,
# before the common-centroid input pair, the load mirror row, dummies and
# guard rings): the outer substrate ring, width and height in um, as the
# layout stage printed it ("KOSTA layout <variant> ring W x H um" in
# build/<variant>/layout/magic.log), measured at commit bf3c5a9 with `make all`
# (and `make all VARIANT=line_drive_5p`).
#
# Read by kosta::layout_figures::read_before (lib/layout_figures.tcl), which
# evaluates this file in a safe interpreter that knows only these two
# commands: `measured COMMIT HOW` once, `ring VARIANT WIDTH HEIGHT` once per
# variant. `kosta check` prints the block's change against these figures,
# gating nothing. A variant not listed here (made after that layout) has no
# change printed.

measured bf3c5a9 {make all}
ring sc_buffer_1p  228.52 72.92
ring line_drive_5p 247.52 81.22
