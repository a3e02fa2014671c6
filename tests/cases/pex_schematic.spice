* Test input for tests/pex.test, kept apart from the build folder: output of
* `bin/kosta netlist|layout|pex sc_buffer_1p` (Magic 8.3.629, kit ihp-sg13g2), so that
* a planted case is judged beside the unplanted file it was made from.
* This file: the schematic netlist (`bin/kosta netlist sc_buffer_1p`) that pex_extracted.spice was compared with,
* unchanged below this header.
* sc_buffer_1p: two-stage Miller op-amp on IHP SG13G2, 3.3 V hv devices.
* Written by: bin/kosta netlist sc_buffer_1p (from variants/sc_buffer_1p.tcl and lib/topology.tcl).
* Pins: inp, inn inputs; out output; vdd, vss supply; ibias sinks the 10 uA reference
* (the PMOS diode M6 sources it; the bias block of a later release supplies it).
.subckt sc_buffer_1p inp inn out vdd vss ibias
XM1 mirror inn tail vdd sg13_hv_pmos w=48u l=1u ng=4
XM2 stage1 inp tail vdd sg13_hv_pmos w=48u l=1u ng=4
XM3 mirror mirror vss vss sg13_hv_nmos w=12u l=3u ng=2
XM4 stage1 mirror vss vss sg13_hv_nmos w=12u l=3u ng=2
XM5 out stage1 vss vss sg13_hv_nmos w=84u l=1.2u ng=6
XM6 ibias ibias vdd vdd sg13_hv_pmos w=4u l=2u ng=1
XM7 tail ibias vdd vdd sg13_hv_pmos w=40u l=2u ng=4
XM8 out ibias vdd vdd sg13_hv_pmos w=240u l=2u ng=12
XM9 vdd ibias vdd vdd sg13_hv_pmos w=300u l=10u ng=10
XRz stage1 rzcc vss rppd w=1u l=20u
XCc rzcc out cap_cmim w=16u l=16u
.ends sc_buffer_1p
