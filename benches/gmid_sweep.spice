* KOSTA deck: gm/ID sweep of one hv device type at one temperature.
* One instance per L and VDS, W 10 um, one finger (ng=1), source and bulk at
* 0, each with its own drain source, all on one gate swept by Vgs from 0 to
* vgs_max in vgs_step. For sg13_hv_pmos the gate and drain sources are
* written reversed, so the swept value and the VDS values are magnitudes.
* Run folder (one per device and temperature): setup.spice (the kit's MOS
* section, temperature, sweep range) and devices.spice (Vgs, the instances,
* their drain sources and the .save lines of ids, gm, gds and cgg) are written
* beside this deck by kosta::tables::write (lib/tables.tcl); then
* `PDK=ihp-sg13g2 ngspice -b gmid_sweep.spice` reruns it by hand and writes
* gmid_raw.txt (an ASCII raw file of the saved vectors).

.include setup.spice
.include devices.spice

.control
set num_threads=1
dc vgs 0 $&vgs_max $&vgs_step
set filetype=ascii
write gmid_raw.txt
.endc
.end
