* KOSTA bench: open-loop AC, DC gain and unity-gain frequency.
* The output is fed back to inn through a 1 GH inductor, which holds the DC
* operating point (out at the common mode), and inn is held at AC ground by
* 1 F; the AC source drives inp. So v(out) is the open-loop gain from about
* 1 mHz up. DC gain is read at low_freq (spec/conditions.tcl); the sweep has
* ac_points a decade (spec/conditions.tcl, numerics).
* Load: the variant's (XLOAD). Run folder: see op.spice.

.include setup.spice
.include dut.spice

Vdd   vdd   0   {vsup}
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
ac dec $&ac_points 1 10G
let gain = mag(v(out))
meas ac dc_gain find gain at=$&low_freq
meas ac ugf when gain=1 fall=1
echo KOSTA dc_gain $&dc_gain
echo KOSTA ugf $&ugf
* Raw data for the post-processing check: frequency, real and imaginary v(out).
wrdata ac_raw.txt v(out)
.endc
.end
