* KOSTA bench: PSRR+, the differential gain over the gain from vdd to out, at
* low_freq (DC) and at psrr_freq (50 kHz). The operating point is held as in
* ac_open_loop.spice. Run 1 drives inp alone (the differential gain); run 2
* drives vdd alone.
* Sweep: psrr_points a decade (spec/conditions.tcl, numerics); low_freq is
* its first point. Load: the variant's (XLOAD). Run folder: see op.spice.

.include setup.spice
.include dut.spice

Vdd   vdd   0   dc {vsup} ac 0
Vss   vss   0   0
Ibias ibias vss {ibias}
Vcm   cm    vss {vcm}
Vin   inp   cm  dc 0 ac 1
Lfb   out   inn 1G
Cfb   inn   vss 1
XLOAD out   vss load
XDUT  inp inn out vdd vss ibias dut

.control
set num_threads=1
ac dec $&psrr_points 1 1Meg
let adm = mag(v(out))
set dm_run = $curplot
alter @vin[acmag] = 0
alter @vdd[acmag] = 1
ac dec $&psrr_points 1 1Meg
let avdd = mag(v(out))
let ratio = {$dm_run}.adm/avdd
meas ac ratio_low find ratio at=$&low_freq
meas ac ratio_mid find ratio at=$&psrr_freq
let psrr_dc = 20*log10(ratio_low)
let psrr_50k = 20*log10(ratio_mid)
echo KOSTA psrr_dc $&psrr_dc
echo KOSTA psrr_50k $&psrr_50k
* Raw data for the post-processing check: frequency, |Adm|, |Avdd|.
let adm = {$dm_run}.adm
wrdata psrr_raw.txt adm avdd
.endc
.end
