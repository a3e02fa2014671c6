* KOSTA bench: drain currents of the PMOS devices whose source is vdd.
* Schematic view only (the extracted netlist has one device per finger under
* other names). It measures no figure: tests/recompute_figures.py sums these
* currents (KCL at vdd) as a second method for the supply current.
* Run folder: see op.spice.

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
let id_m6 = @n.xdut.x1.xm6.nsg13_hv_pmos[ids]
let id_m7 = @n.xdut.x1.xm7.nsg13_hv_pmos[ids]
let id_m8 = @n.xdut.x1.xm8.nsg13_hv_pmos[ids]
set wr_vecnames
wrdata op_devices_raw.txt id_m6 id_m7 id_m8
.endc
.end
