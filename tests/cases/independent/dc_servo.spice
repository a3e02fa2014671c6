* KOSTA independent check: DC gain, DC CMRR and DC PSRR+ from DC operating
* points, beside benches/ac_open_loop.spice, ac_cmrr.spice and ac_psrr.spice
* (AC gains at low_freq with out fed back to inn through 1 GH). Here an ideal
* servo closes the loop at DC: Eservo sets inn = inp + 100 (v(out) - v(target)),
* so out sits at the target (vcm) to within v(inp)-v(inn) / 100, and the
* script uses the operating points' own v(out), v(inp), v(inn), v(vdd).
* Three DC sweeps of five points each, central differences at two step sizes
* (the script prints both):
*   Vtarget: vcm +- 1 mV, +- 2 mV       dc_gain = dVout / dVd
*   Vcm (inp, and so inn): +- 10 mV, +- 20 mV    cmrr_dc = |dVcm / dVd|
*   Vdd: vsup +- 10 mV, +- 20 mV        psrr_dc = |dVdd / dVd|
* with Vd = v(inp) - v(inn) (out is held, so Vd moves to cancel the
* disturbance). Vd moves by tens of nV over a supply step, so each sweep runs
* at two tolerance settings, 1: reltol 1e-8, vntol 1e-11, abstol 1e-14 and
* 2: reltol 1e-10, vntol 1e-13, abstol 1e-16, written to separate files; the
* script prints the figures of both. (Tighter settings were tried once on
* sc_buffer_1p: reltol 1e-11, vntol 1e-14, abstol 1e-17 converged on the
* schematic and gave setting 2's figures to 7 digits, and did not converge on
* the extracted netlist; 100 times tighter than 2 did not converge on the
* schematic.) Load: the variant's.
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
* Starting point near the solution (a first version of this deck, servo gain
* 1e4 and no .nodeset, converged to a false solution with inn near 26 kV).
.nodeset v(out)={vcm} v(inn)={vcm}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
set numdgt=15
* Each sweep starts two steps below the nominal value and stops half a step
* past two steps above it, so that rounding cannot drop its last point.
foreach setting 1 2
  if $setting = 1
    option reltol=1e-8 vntol=1e-11 abstol=1e-14
  else
    option reltol=1e-10 vntol=1e-13 abstol=1e-16
  end
  let lo = vcm - 2e-3
  let hi = vcm + 2.05e-3
  dc vtarget $&lo $&hi 1e-3
  wrdata indep_dc_target_{$setting}.txt v(out) v(inp) v(inn) v(vdd)
  let lo = vcm - 20e-3
  let hi = vcm + 20.5e-3
  dc vcm $&lo $&hi 10e-3
  wrdata indep_dc_cm_{$setting}.txt v(out) v(inp) v(inn) v(vdd)
  let lo = vsup - 20e-3
  let hi = vsup + 20.5e-3
  dc vdd $&lo $&hi 10e-3
  wrdata indep_dc_vdd_{$setting}.txt v(out) v(inp) v(inn) v(vdd)
end
.endc
.end
