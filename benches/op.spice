* KOSTA bench: operating point and supply current.
* The op-amp is a unity-gain buffer with its input at the common mode vcm,
* with the variant's load. Supply current is all current drawn from vdd, the
* reference branch (M6 and the bench's 10 uA sink at ibias) included.
* Run folder: setup.spice (corner, temperature, supply, bench conditions, the
* load subcircuit) and dut.spice (the block, schematic or extracted) are
* written beside this deck by `bin/kosta sim VARIANT`; then
* `ngspice -b op.spice` reruns it by hand.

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
op
let supply_current = -i(vdd)
echo KOSTA supply_current $&supply_current
set wr_vecnames
* Raw data for the post-processing check: the vdd source's own branch current.
let vdd_branch = i(vdd)
wrdata op_raw.txt vdd_branch
.endc
.end
