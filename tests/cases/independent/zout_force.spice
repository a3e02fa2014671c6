* KOSTA independent check: closed-loop output impedance by the dual
* excitation of benches/zout.spice (which forces a 1 A AC current into out and
* reads the voltage): here an AC voltage source forces out through a 1 F
* capacitor (open at DC, so the operating point is the bench's), and the
* script takes Z = v(out) / (current into out through the source), both
* written raw. Same inverting gain of -1 (cnet, rnet), input at vcm, same load.
* Run folder: setup.spice and dut.spice as written by kosta::sim::prepare_run.

.include setup.spice
.include dut.spice

Vdd    vdd   0   {vsup}
Vss    vss   0   0
Ibias  ibias vss {ibias}
Vcm    cm    vss {vcm}
Cin    cm    inn {cnet}
Rin    cm    inn {rnet}
Cf     inn   out {cnet}
Rf     inn   out {rnet}
Vforce force 0   dc 0 ac 1
Cbig   force out 1
XLOAD  out   vss load
XDUT   cm inn out vdd vss ibias dut

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
set numdgt=15
* Its own grid: 40 points a decade from 300 Hz to 300 MHz (the bench: 20 a
* decade from 100 Hz to 1 GHz).
ac dec 40 300 300Meg
* ngspice's branch current of Vforce flows from its + node (force) through the
* source, so the current that the source drives into out is -i(vforce).
let vo = v(out)
let iin = -i(vforce)
wrdata indep_zout.txt vo iin
.endc
.end
