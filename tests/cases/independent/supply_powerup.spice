* KOSTA independent check: supply current from power-up, beside
* benches/op.spice (which reads the vdd branch current at the DC operating
* point). The op bench's circuit (unity-gain buffer, input at vcm, the
* variant's load) starts with every node at 0 V (uic: no operating point is
* computed); vdd, the reference current into ibias and the input ramp from 0
* to their values over t_ramp, and the circuit reaches its rest state by time
* integration alone. tests/independent_figures.py averages -i(vdd) over the
* run's last third (20 to 30 us) and fails unless the middle third's mean
* agrees with it within 1e-5 (the run reached rest).
* Slowest approach seen in 44 runs of this deck (every corner, both views,
* both designs, outside tests/independent.test, on the build its head names):
* the mean over 5 to 10 us within 4.4e-4 of the mean over 20 to 30 us, 10 to
* 20 us within 1.1e-7 of it (line_drive_5p at 125 C).
* This circuit has no rnet / cnet network (the bench's op circuit: out tied to
* inn), so no 100 us time constant of the gain-of-(-1) benches is in it.
* Run folder: setup.spice and dut.spice as written by kosta::sim::prepare_run.

.include setup.spice
.include dut.spice
.param t_ramp=100n

Vdd   vdd   0   pwl(0 0 {t_ramp} {vsup})
Vss   vss   0   0
Ibias ibias vss pwl(0 0 {t_ramp} {ibias})
Vin   inp   vss pwl(0 0 {t_ramp} {vcm})
XLOAD out   vss load
XDUT  inp out out vdd vss ibias dut

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
set numdgt=15
* 30 us at most 10 ns a step: about 3100 points.
tran 10n 30u 0 10n uic
let idd = -i(vdd)
wrdata indep_supply.txt idd
.endc
.end
