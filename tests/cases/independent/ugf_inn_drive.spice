* KOSTA independent check: unity-gain frequency of the open-loop gain with
* another hold and another drive than benches/ac_open_loop.spice (there: out
* fed back to inn through 1 GH, inn held at AC ground by 1 F, AC on inp).
* Here the AC source drives inn (in series from vcm), and inp is the output of
* a DC-only servo: Eservo sets inp = vcm + 100 (vcm - v(slow)), where slow is
* v(out) through a 1 GOhm / 1 F low-pass (a buffered copy, so that out carries
* no extra load). At DC the servo holds out at vcm; at 10 kHz, where the sweep
* starts, what it feeds back to inp is 100 / (2 pi 10 kHz 1e9 s), about 2e-12,
* times v(out), so -v(out)/v(inn) is the open-loop gain from inn. The script
* finds |v(out)/v(inn)| = 1 with its own interpolation. (Driving inn instead of
* inp moves the crossing by about 1 % on sc_buffer_1p: at a few hundred MHz
* the two inputs' paths differ.)
* Load: the variant's (XLOAD).
* Run folder: setup.spice and dut.spice as written by kosta::sim::prepare_run.

.include setup.spice
.include dut.spice

Vdd    vdd   0   {vsup}
Vss    vss   0   0
Ibias  ibias vss {ibias}
Vcm    cm    vss {vcm}
Vin    inn   cm  dc 0 ac 1
Ecopy  copy  0   out 0 1
Rslow  copy  slow 1G
Cslow  slow  0   1
Eservo inp   cm  cm slow 100
XLOAD  out   vss load
XDUT   inp inn out vdd vss ibias dut

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
set numdgt=15
* Its own grid: 30 points a decade from 10 kHz to 10 GHz (the bench: 100 a
* decade from 1 Hz).
ac dec 30 10k 10G
let h = v(out)/v(inn)
wrdata indep_ugf.txt h
.endc
.end
