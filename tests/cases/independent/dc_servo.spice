* KOSTA independent check: DC gain, DC CMRR and DC PSRR+ from DC operating
* points, beside benches/ac_open_loop.spice, ac_cmrr.spice and ac_psrr.spice
* (AC gains at low_freq with out fed back to inn through 1 GH). Here an ideal
* servo closes the loop at DC: Eservo sets inn = inp + 100 (v(out) - v(target)),
* so out sits at the target (vcm) to within v(inp)-v(inn) / 100, and the
* script uses the operating points' own v(out), v(inp), v(inn), v(vdd).
* Three DC sweeps of nine points each, the nominal value in the middle:
*   Vtarget: vcm +- 1, 2, 3, 4 mV       dc_gain = dVout / dVd
*   Vcm (inp, and so inn): +- 10 ... 40 mV    cmrr_dc = |dVcm / dVd|
*   Vdd: vsup +- 10 ... 40 mV           psrr_dc = |dVdd / dVd|
* with Vd = v(inp) - v(inn) (out is held, so Vd moves to cancel the
* disturbance). The script takes central differences over +-1, 2 and 4
* steps and extrapolates the first two to a step of zero (Richardson); the
* second and third give the same at twice the step, printed as *_wide. (With
* the plain central difference over +-10 mV, psrr_dc at line_drive_5p pex/sf,
* 116.4 dB, moved by 0.016 dB between +-10 and +-20 mV: a sweep of 5 mV
* steps to +-40 mV there gave D(h) = D(0) + 5.5e-5 dB/mV^2 h^2 at both
* settings, the curvature of the supply dependence, not solver noise.)
* Vd moves by tens of nV over a supply step, so each sweep runs at two
* tolerance settings, 1: reltol 1e-8, vntol 1e-11, abstol 1e-14 and
* 2: reltol 3e-10, vntol 1e-13, abstol 1e-16, written to separate files; the
* script prints the figures of both. (Setting 2 had reltol 1e-10 until the
* corner set gained sf and fs at -40 and 125 C: at sc_buffer_1p pex/fs_m40
* its target sweep's fourth point failed gmin and source stepping and the
* transient op; at 3e-10 it converged, with dc_gain 13215.6, cmrr_dc 78.129
* dB and psrr_dc 93.555 dB there, against 13259.4, 78.135 and 93.538 at 1e-9
* and 13245.5, 78.133 and 93.542 at setting 1: runs of this deck by hand in
* that run folder.) The iteration limits (itl1, itl2 1000)
* are raised at both: with ngspice's defaults the operating point at a
* sweep's first point did not converge at setting 2 (gmin and source
* stepping and the transient op failed) on sc_buffer_1p pex/tt_125 with the
* earlier five-point sweeps, and at 8 of the 44 design/view/corners with
* these nine-point sweeps; with the raised limits all 44 converged. (Tighter settings were
* tried once on sc_buffer_1p: reltol 1e-11, vntol 1e-14, abstol 1e-17
* converged on the schematic and gave setting 2's figures to 7 digits, and
* did not converge on the extracted netlist; 100 times tighter than 2 did not
* converge on the schematic.) Load: the variant's.
* Run folder: setup.spice and dut.spice as written by kosta::sim::prepare_run.

.include setup.spice
.include dut.spice

Vdd     vdd    0   {vsup}
Vss     vss    0   0
Ibias   ibias  vss {ibias}
Vcm     inp    vss {vcm}
Vtarget target vss {vcm}
Eservo  inn    inp out target 100
XLOAD   out    vss load
XDUT    inp inn out vdd vss ibias dut
* A 1e15 ohm shunt from every node to ground (1 fA at 1 V), as
* benches/swing.spice has: with the unit-device sizes of sc_buffer_1p the
* first operating point at sch/ss_125 met a singular matrix at the Rz-Cc node
* before gmin stepping recovered it, and the test refuses every such line.
* With the shunt none appeared; at sch/tt, ss_125 and ff_m40 the figures moved
* by at most 0.01 % (dc_gain) and 2e-5 dB (cmrr_dc, psrr_dc), the spread the
* two tolerance settings show between themselves.
.options rshunt=1e15
* Starting point near the solution (a first version of this deck, servo gain
* 1e4 and no .nodeset, converged to a false solution with inn near 26 kV).
.nodeset v(out)={vcm} v(inn)={vcm}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
set numdgt=15
* Each sweep starts four steps below the nominal value and stops half a step
* past four steps above it, so that rounding cannot drop its last point.
foreach setting 1 2
  if $setting = 1
    option reltol=1e-8 vntol=1e-11 abstol=1e-14 itl1=1000 itl2=1000
  else
    option reltol=3e-10 vntol=1e-13 abstol=1e-16 itl1=1000 itl2=1000
  end
  let lo = vcm - 4e-3
  let hi = vcm + 4.05e-3
  dc vtarget $&lo $&hi 1e-3
  wrdata indep_dc_target_{$setting}.txt v(out) v(inp) v(inn) v(vdd)
  let lo = vcm - 40e-3
  let hi = vcm + 40.5e-3
  dc vcm $&lo $&hi 10e-3
  wrdata indep_dc_cm_{$setting}.txt v(out) v(inp) v(inn) v(vdd)
  let lo = vsup - 40e-3
  let hi = vsup + 40.5e-3
  dc vdd $&lo $&hi 10e-3
  wrdata indep_dc_vdd_{$setting}.txt v(out) v(inp) v(inn) v(vdd)
end
.endc
.end
