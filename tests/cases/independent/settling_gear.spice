* KOSTA independent check: 0.1 % settling of both edges and the signed output
* step of each, from a second transient of the step circuit of
* benches/settling.spice (inverting gain of -1, cnet and rnet, the same input
* steps and the same load), integrated differently: Gear's method
* (.options method=gear), a maximum step of 40 ps and ngspice's default
* solver (the bench: trapezoidal, tran_maxstep and KLU as spec/conditions.tcl
* sets them). The deck measures nothing: it writes time and v(out),
* and tests/independent_figures.py takes, with its own interpolation and the
* bench's definitions, each edge's final value one settle_window after the
* edge starts, the value at the edge start, the band and the last exit from
* it, and the drift of v(out) from one window to two (the end of the hold).
* (Reading the final value at the end of the hold instead moved the last exit
* by a whole ringing lobe at some corners: 28.82 against 24.21 ns on the
* rising edge of sc_buffer_1p pex/ss_m40, both read from one run of this deck
* in the run of tests/independent.test that added the extreme view/corners.)
* Run folder: setup.spice and dut.spice as written by kosta::sim::prepare_run.

.include setup.spice
.include dut.spice
.options method=gear
.param t_rise={step_start}
.param t_fall={step_start + 2*settle_window}

Vdd   vdd   0   {vsup}
Vss   vss   0   0
Ibias ibias vss {ibias}
Vcm   cm    vss {vcm}
Vin   in    vss pwl(0 {step_low} {t_rise} {step_low} {t_rise + step_edge} {step_high}
+                   {t_fall} {step_high} {t_fall + step_edge} {step_low})
Cin   in    inn {cnet}
Rin   in    inn {rnet}
Cf    inn   out {cnet}
Rf    inn   out {rnet}
XLOAD out   vss load
XDUT  cm inn out vdd vss ibias dut

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
set numdgt=15
* Past the end of the second hold by 5 ns, so that its end lies inside the data.
let t_end = step_start + 4*settle_window + 5e-9
tran 5p $&t_end 0 40p
let vout = v(out)
let vin = v(in)
wrdata indep_settling.txt vout vin
.endc
.end
