* KOSTA bench: output swing at the gain-of-1000 points (Two-stage Miller
* op-amp design report, section 6.6). The op-amp open loop with the
* variant's load (XLOAD: a load resistor takes its DC current at every
* level, which a class-A output stage must source), inn at vcm,
* inp = vcm + vd. The two output levels where |dVout/dVin| falls to
* swing_gain are reported as distances from vss (swing_low) and from vdd
* (swing_high). A bounded search of three DC sweeps of vd (numerics in
* spec/conditions.tcl, chosen by the convergence study):
* 1. coarse: swing_coarse_points over -swing_range .. +swing_range; where out
*    passes 3 % and 97 % of the way from its least to its greatest level on
*    that sweep (linear interpolation: each within one coarse step of the
*    true crossing; with a load resistor the greatest level lies well under
*    vdd);
* 2. medium: swing_mid_points from one coarse step below the 3 % point to one
*    above the 97 % point (both gain-of-1000 levels lie between them);
*    |dVout/dVin| on that grid, and where it first rises through swing_gain
*    and last falls through it;
* 3. fine: around each of those two points, swing_fine_points over
*    swing_fine_span medium steps on either side, at reltol swing_reltol; the
*    level of out where the gain passes swing_gain on that grid is the figure.
* A crossing that a sweep does not hold leaves its meas failed and the
* figure missing: the bench fails, it never reports a level off its grid.
* The fine sweeps' own reltol, swing_reltol (spec/conditions.tcl): the
* derivative there needs DC solutions finer than the benches' reltol. The
* coarse and medium sweeps, which only find where to look, run at the
* benches' reltol: at the swing's tighter tolerances they cross the
* high-gain middle of the transfer, where Newton could not always meet the
* tolerance on the extracted netlists (sc_buffer_1p at 1e-9, and at 2.5e-9
* at 5 of 11 corners; line_drive_5p with its load to mid-supply at 4e-8 to
* 1e-7 at pex/ss_m40, pex/tt, pex/sf and pex/sf_m40); ngspice then fell back
* to gmin and source stepping ("stepping failed" in the log, and once a point
* on a wrong solution: sc_buffer_1p pex/ss, out 27 mV off its neighbours).
* The benches fail on such a line.
* rshunt: a 1e15 ohm shunt from every node to ground (1 fA at 1 V; gmin is
* 1e-12 S): a sweep of line_drive_5p at sch/ss_m40 started with a singular
* matrix at the Rz-Cc node (no DC path but the rppd) before gmin stepping
* recovered it, and the benches refuse every such line; with the shunt the
* levels stayed within 1 uV at all 22 view-corners of that design.
* Run folder: see op.spice.

.include setup.spice
.include dut.spice
.options rshunt=1e15

Vdd   vdd   0   {vsup}
Vss   vss   0   0
Ibias ibias vss {ibias}
Vcm   cm    vss {vcm}
Vd    inp   cm  0
XLOAD out   vss load
XDUT  inp cm out vdd vss ibias dut

.control
set num_threads=1
* 1. Coarse sweep. (A vector made before an analysis is empty after it:
* each value a later sweep needs is kept with set.)
* Each sweep ends half a step past its last point: ngspice accumulates the
* step, and a sweep ending exactly on its last point may drop it.
let step1 = 2*swing_range/(swing_coarse_points - 1)
let start1 = -swing_range
let stop1 = start1 + (swing_coarse_points - 0.5)*step1
dc vd $&start1 $&stop1 $&step1
let out_lo = vecmin(v(out)) + 0.03*(vecmax(v(out)) - vecmin(v(out)))
let out_hi = vecmin(v(out)) + 0.97*(vecmax(v(out)) - vecmin(v(out)))
meas dc vd_lo when v(out)=$&out_lo rise=1
meas dc vd_hi when v(out)=$&out_hi rise=1
* 2. Medium sweep.
let start2 = vd_lo - step1
let step2 = (vd_hi + step1 - start2)/(swing_mid_points - 1)
let stop2 = start2 + (swing_mid_points - 0.5)*step2
set half = "$&swing_fine_span*$&step2"
dc vd $&start2 $&stop2 $&step2
let gain = abs(deriv(v(out)))
meas dc vd_low when gain=$&swing_gain rise=1
meas dc vd_high when gain=$&swing_gain fall=last
set low_start = "$&vd_low - $half" high_start = "$&vd_high - $half"
* 3. Fine sweeps around each point, at the deck's own reltol.
option reltol=$&swing_reltol
let step3 = 2*($half)/(swing_fine_points - 1)
set step3 = $&step3
let start3 = $low_start
let stop3 = start3 + (swing_fine_points - 0.5)*$step3
dc vd $&start3 $&stop3 $step3
let gain = abs(deriv(v(out)))
meas dc out_low find v(out) when gain=$&swing_gain rise=1
set out_low = $&out_low
* Raw data for the post-processing check: vd and v(out) of each fine sweep.
wrdata swing_low_raw.txt v(out)
let start3 = $high_start
let stop3 = start3 + (swing_fine_points - 0.5)*$step3
dc vd $&start3 $&stop3 $step3
let gain = abs(deriv(v(out)))
meas dc out_high find v(out) when gain=$&swing_gain fall=last
wrdata swing_high_raw.txt v(out)
let swing_low = $out_low
let swing_high = vsup - out_high
echo KOSTA swing_low $&swing_low
echo KOSTA swing_high $&swing_high
.endc
.end
