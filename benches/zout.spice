* KOSTA bench: closed-loop output impedance of the inverting gain of -1 (the
* circuit of settling.spice, input held at vcm), with the variant's load: a
* 1 A AC current into out, so |v(out)| is |Zout| in ohms, read at zout_f1,
* zout_f2 and zout_f3 (1 kHz, 1 MHz, 10 MHz). No specification row: a
* datasheet figure. Sweep: zout_points a decade (spec/conditions.tcl,
* numerics). Run folder: see op.spice.

.include setup.spice
.include dut.spice

Vdd   vdd   0   {vsup}
Vss   vss   0   0
Ibias ibias vss {ibias}
Vcm   cm    vss {vcm}
Cin   cm    inn {cnet}
Rin   cm    inn {rnet}
Cf    inn   out {cnet}
Rf    inn   out {rnet}
Iout  vss   out dc 0 ac 1
XLOAD out   vss load
XDUT  cm inn out vdd vss ibias dut

.control
set num_threads=1
ac dec $&zout_points 100 1G
let zmag = mag(v(out))
meas ac zout_f1 find zmag at=$&zout_f1
meas ac zout_f2 find zmag at=$&zout_f2
meas ac zout_f3 find zmag at=$&zout_f3
echo KOSTA zout_1k $&zout_f1
echo KOSTA zout_1meg $&zout_f2
echo KOSTA zout_10meg $&zout_f3
* Raw data for the post-processing check: frequency, real and imaginary v(out).
wrdata zout_raw.txt v(out)
.endc
.end
