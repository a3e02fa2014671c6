* KOSTA independent check: supply current from a transient, beside
* benches/op.spice (which reads the vdd branch current at the operating point).
* The op bench's circuit (unity-gain buffer, input at vcm, the variant's load)
* is left at rest for 1 us; tests/independent_figures.py averages -i(vdd) over
* the run by trapezoidal integration in time.
* Run folder: setup.spice and dut.spice as written by kosta::sim::prepare_run.

.include setup.spice
.include dut.spice

Vdd   vdd   0   {vsup}
Vss   vss   0   0
Ibias ibias vss {ibias}
Vin   inp   vss {vcm}
XLOAD out   vss load
XDUT  inp out out vdd vss ibias dut

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
set numdgt=15
tran 10n 1u 0 10n
let idd = -i(vdd)
wrdata indep_supply.txt idd
.endc
.end
