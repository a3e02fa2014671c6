* KOSTA bench: DC CMRR, the differential gain over the common-mode gain at
* low_freq. The operating point is held as in ac_open_loop.spice (out fed back
* to inn through 1 GH; inn held at AC by 1 F). Run 1 drives inp alone (the
* differential gain); run 2 drives the common mode: the same AC on cm (so on
* inp) and on the far end of the 1 F (so on inn), and nothing else.
* Sweep: cmrr_points a decade (spec/conditions.tcl, numerics); low_freq is
* its first point. Load: the variant's (XLOAD). Run folder: see op.spice.

.include setup.spice
.include dut.spice

Vdd   vdd   0   {vsup}
Vss   vss   0   0
Ibias ibias vss {ibias}
Vcm   cm    vss dc {vcm} ac 0
Vin   inp   cm  dc 0 ac 1
Lfb   out   inn 1G
Cfb   inn   cmac 1
Vcmac cmac  vss dc 0 ac 0
XLOAD out   vss load
XDUT  inp inn out vdd vss ibias dut

.control
set num_threads=1
ac dec $&cmrr_points 1 1k
let adm = mag(v(out))
set dm_run = $curplot
alter @vin[acmag] = 0
alter @vcm[acmag] = 1
alter @vcmac[acmag] = 1
ac dec $&cmrr_points 1 1k
let acm = mag(v(out))
let ratio = {$dm_run}.adm/acm
meas ac ratio_low find ratio at=$&low_freq
let cmrr_dc = 20*log10(ratio_low)
echo KOSTA cmrr_dc $&cmrr_dc
* Raw data for the post-processing check: frequency, |Adm|, |Acm|.
let adm = {$dm_run}.adm
wrdata cmrr_raw.txt adm acm
.endc
.end
