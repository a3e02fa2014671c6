* KOSTA independent check: phase margin, loop crossover and gain margin from
* the closed-loop response (tests/independent_figures.py), a second method
* beside benches/loop_gain.spice (Tian's double injection at a break point).
* Circuit: the same inverting gain of -1 (Cin = Cf = cnet, Rin = Rf = rnet,
* inp at vcm), the same load, no loop probe: the input node in is driven with
* AC 1 and H = v(out)/v(in) is written. The script takes the loop gain as
* T = -H/(1+H), which holds for an ideal closed-loop gain of exactly -1 and no
* direct feed-forward from in to out. A second run repeats it with the
* resistive network (Cin = Cf = 0, Rin = Rf = rres).
* Run folder: setup.spice and dut.spice as written by kosta::sim::prepare_run.

.include setup.spice
.include dut.spice

Vdd   vdd   0   {vsup}
Vss   vss   0   0
Ibias ibias vss {ibias}
Vcm   cm    vss {vcm}
Vin   in    cm  dc 0 ac 1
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
* A grid of its own: 64 points a decade from 10 kHz to 50 GHz (the bench: 50
* a decade from 1 kHz to 100 GHz).
ac dec 64 10k 50G
let h = v(out)/v(in)
wrdata indep_loop_cap.txt h
alter cin capacitance = 0
alter cf capacitance = 0
alter rin resistance = $&rres
alter rf resistance = $&rres
ac dec 64 10k 50G
let h = v(out)/v(in)
wrdata indep_loop_res.txt h
.endc
.end
