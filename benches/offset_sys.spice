* KOSTA bench: input-referred systematic offset, offset_sys: v(inp) - v(inn)
* at which v(out) equals vcm, inn held at vcm, open loop, at the corner's own
* sections (no mismatch: what the design and, in the extracted view, the
* layout's asymmetry leave). Signed: positive when inp must sit above inn.
* It is benches/mismatch.spice's offset without the mismatch draw. An ideal
* servo (Esv) sets inp = vcm - 100 (v(out) - vcm), so out sits at vcm within
* offset/100 and the figure is the offset to 1/(100 x DC gain) of itself
* (2e-6 at a gain of 5000). DC only: one operating point.
* Servo gain 100, not mismatch.spice's 1000: with 1000 wired straight to out
* the operating point failed gmin stepping at ss_m40 on both designs (no
* figure) and at sc_buffer_1p sch/ss reached a figure 2.4e-4 off by source
* stepping; with 100 every corner of both designs converged in both views
* without a stepping warning, and on the schematics reltol 1e-10 (vntol
* 1e-13, abstol 1e-16) instead of setup.spice's 1e-5 left all 22 figures
* unchanged in their 6 printed digits.
* The bench fails (an ERROR line) when out is left more than 1 mV from vcm.
* Load: the variant's (XLOAD; line_drive_5p's RL draws its current at vcm).
* Run folder: see op.spice.

.include setup.spice
.include dut.spice

Vdd   vdd   0   {vsup}
Vss   vss   0   0
Ibias ibias vss {ibias}
Vcm   cm    vss {vcm}
Vref  vref  vss {vcm}
Esv   inp   cm  out vref -100
Vinn  inn   vss {vcm}
XLOAD out   vss load
XDUT  inp inn out vdd vss ibias dut

.control
set num_threads=1
op
let offset_sys = v(inp) - v(inn)
* The servo leaves out offset/100 from vcm; more than 1 mV (an offset over
* 100 mV, a rail, an operating point that is no solution) fails the bench.
let out_error = v(out) - vcm
if abs(out_error) > 1e-3
  echo ERROR: out sits $&out_error V from vcm: the servo did not bring it there
end
echo KOSTA offset_sys $&offset_sys
.endc
.end
