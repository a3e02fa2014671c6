* KOSTA deck: measured constants of rppd and cap_cmim at one RES and one CAP
* section (lib/passives.tcl fits them).
* rppd: each resistor sits between hi and lo behind its own 0 V ammeter
* (VR_<tag>), its third (substrate) node at 0; hi and lo are vcm +- vdiff/2,
* so every resistor sees vdiff across it at the common level vcm. An
* operating point gives its current: R = vdiff / i(VR_<tag>).
* cap_cmim: each capacitor is driven at its PLUS (top) node from its own
* source VC_<tag> (DC vcm, AC 1 V), its MINUS node at 0. One AC point at
* freq gives its current; C = -1 / (2 pi freq Im(Z)) with Z = 1 V / current,
* which holds with the model's series resistor too.
* Run folder (one per section pair): setup.spice (the kit's RES and CAP
* sections, temperature, vcm, vdiff, freq) and devices.spice (the ammeters,
* sources and instances) are written beside this deck by
* kosta::passives::measure (lib/passives.tcl); then
* `PDK=ihp-sg13g2 ngspice -b passives.spice` reruns it by hand and writes
* passives_op.txt and passives_ac.txt (ASCII raw files of all vectors).

.include setup.spice

Vhi hi 0 {vcm+vdiff/2}
Vlo lo 0 {vcm-vdiff/2}

.include devices.spice

.control
set num_threads=1
set filetype=ascii
op
write passives_op.txt
ac lin 1 $&freq $&freq
write passives_ac.txt
.endc
.end
