* KOSTA independent check: output swing from the small-signal gain at output
* levels held by a servo, beside benches/swing.spice (a DC sweep of the input
* and the derivative of v(out)). The circuit is the bench's unloaded op-amp
* (no XLOAD), inn at vcm. A DC-only servo holds out at the level of source
* Vlevel: Eservo drives inp through a 1 GH inductor with vcm + 100 (v(level) -
* v(out)), and a 1 F capacitor ties inp to the AC source Vac. At 1 Hz the
* inductor is 6.3 GOhm and the capacitor 0.16 Ohm, so inp follows Vac and the
* open-loop gain is v(out)/v(inp). One operating point and one AC point at
* 1 Hz per level: 31 levels from 0.15 V to 0.45 V above vss and 31 from
* 0.15 V to 0.45 V below vdd, 10 mV apart. The script interpolates the level
* where |gain| = swing_gain on each side, from the operating point's own
* v(out) (not the level asked for).
* This deck sets reltol 1e-9 as the bench does.
* Run folder: setup.spice and dut.spice as written by kosta::sim::prepare_run.

.include setup.spice
.include dut.spice
.options reltol=1e-9

Vdd    vdd   0   {vsup}
Vss    vss   0   0
Ibias  ibias vss {ibias}
Vcm    cm    vss {vcm}
Vlevel level vss {vcm}
Eservo drive cm  level out 100
Lhold  drive inp 1G
Chold  inp   acin 1
Vac    acin  vss dc 0 ac 1
XDUT   inp cm out vdd vss ibias dut

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
set numdgt=15
* A plot of its own for the results; its first vector, level_index, is the scale.
setplot new
let nlev = 31
let level_index = vector(2*nlev)
setscale level_index
let lo = vector(nlev)*0.01 + 0.15
let hi = vsup - 0.45 + vector(nlev)*0.01
let levels = vector(2*nlev)
let k = 0
while k < nlev
  let levels[k] = lo[k]
  let levels[k + nlev] = hi[k]
  let k = k + 1
end
let out_dc = vector(2*nlev)
let gain_re = vector(2*nlev)
let gain_im = vector(2*nlev)
set base = $curplot
let k = 0
while k < 2*nlev
  alter vlevel dc = {$base}.levels[{$base}.k]
  op
  let {$base}.out_dc[{$base}.k] = v(out)
  ac lin 1 1 1
  let {$base}.gain_re[{$base}.k] = real(v(out)/v(inp))
  let {$base}.gain_im[{$base}.k] = imag(v(out)/v(inp))
  setplot $base
  let k = k + 1
end
wrdata indep_swing.txt out_dc gain_re gain_im
.endc
.end
