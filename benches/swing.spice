* KOSTA bench: output swing at the gain-of-1000 points (Two-stage Miller
* op-amp design report, section 6.6). The unloaded op-amp (no XLOAD), inn at
* vcm, inp = vcm + vd: a DC sweep of vd. A coarse sweep finds the vd range over
* which out runs from 3 % to 97 % of the supply; a fine sweep of 4000 steps
* over it gives dVout/dVin. The two output levels where |dVout/dVin| falls to
* swing_gain are reported as distances from vss (swing_low) and from vdd
* (swing_high). This deck sets reltol 1e-8: the derivative needs DC solutions
* finer than the benches' 1e-5, and rshunt (below). Run folder: see op.spice.

.include setup.spice
.include dut.spice
* reltol 1e-8, not 1e-9: at 1e-9 the fine sweep of the extracted netlists
* (the matched layout's, about 900 parasitic resistors) met points where
* Newton could not meet the tolerance; ngspice then fell back to gmin and
* source stepping ("stepping failed" in the log) and one point came out on
* a wrong solution (sc_buffer_1p pex/ss: out 27 mV off its neighbours, read
* as swing_high 0.170 V against 0.282 V). At 1e-8 no such line appeared at
* the seven view-corners tried (both variants, pex at tt, ss, ff, sf, ss_m40,
* ss_125; sch at tt), and the levels moved by at most 12 uV elsewhere;
* a derivative over a 0.5 uV input step at gain 1000 errs by about 3e-8 V /
* 5e-7 V = 0.06 V/V. The benches now fail on a "stepping failed" line.
.options reltol=1e-8
* A 1e15 ohm shunt from every node to ground (1 fA at 1 V; gmin is 1e-12 S):
* the fine sweep of line_drive_5p at sch/ss_m40 started with a singular
* matrix at the Rz-Cc node (no DC path but the rppd) before gmin stepping
* recovered it, and the benches refuse every such line. With the shunt no
* such line appeared, and the levels of line_drive_5p stayed within 1 uV at
* all 22 view-corners (runs of this deck with and without it).
.options rshunt=1e15

Vdd   vdd   0   {vsup}
Vss   vss   0   0
Ibias ibias vss {ibias}
Vcm   cm    vss {vcm}
Vd    inp   cm  0
XDUT  inp cm out vdd vss ibias dut

.control
set num_threads=1
let out_lo = 0.03*vsup
let out_hi = 0.97*vsup
dc vd -50m 50m 10u
meas dc vd_lo when v(out)=$&out_lo rise=1
meas dc vd_hi when v(out)=$&out_hi rise=1
let vd_step = (vd_hi - vd_lo)/4000
dc vd $&vd_lo $&vd_hi $&vd_step
let gain = abs(deriv(v(out)))
meas dc out_low find v(out) when gain=$&swing_gain rise=1
meas dc out_high find v(out) when gain=$&swing_gain fall=last
let swing_low = out_low
let swing_high = vsup - out_high
echo KOSTA swing_low $&swing_low
echo KOSTA swing_high $&swing_high
* Raw data for the post-processing check: vd and v(out) of the fine sweep.
wrdata swing_raw.txt v(out)
.endc
.end
