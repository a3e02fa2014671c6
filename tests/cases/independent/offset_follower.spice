* KOSTA independent check: the input-referred systematic offset, beside
* benches/offset_sys.spice (open loop, inn at vcm, an ideal servo on inp that
* brings out to vcm, v(inp) - v(inn) read there). Here the block is a
* unity-gain follower: out tied straight to inn, no servo, inp driven by
* Vin. A DC sweep of Vin over vcm - 2 mV .. vcm + 2 mV in 1 mV steps (five
* operating points, vcm in the middle). The script takes, at Vin = vcm, the
* follower's error v(inp) - v(out) and divides it by the follower's gain g =
* dVout/dVin (central differences over +-1 and +-2 mV, extrapolated to a
* zero step): with out = vcm + A (Vd - Vos) + Acm (Vc - Vc0) about the
* bench's point, the follower sits at Vd = Vos g, so Vos = (v(inp) -
* v(out)) / g, the common-mode gain included (g = (A + Acm/2) / (1 + A -
* Acm/2)). The follower's out lies about one offset below vcm, the bench's
* at vcm; that is what the division by g takes back (a 1e-4 share at a gain
* of 1e4). Tolerances as dc_servo.spice's setting 2 (reltol 1e-10, vntol
* 1e-13, abstol 1e-16, itl1 and itl2 1000): the difference sought is a few
* hundred uV on nodes near 0.6 V. A 1e15 ohm shunt from every node to ground
* (rshunt, as benches/swing.spice sets it): without it the sweep printed
* "singular matrix" at the Rz-Cc node at 11 of the 22 design/corners of the
* schematic view before gmin stepping recovered; with it there was no such
* line (nor in either view of both designs since) and v(out) moved by at most
* 3.7 pV. Load: the variant's (XLOAD).
* Run folder: setup.spice and dut.spice as written by kosta::sim::prepare_run.

.include setup.spice
.include dut.spice
.options reltol=1e-10 vntol=1e-13 abstol=1e-16 itl1=1000 itl2=1000
.options rshunt=1e15

Vdd   vdd   0   {vsup}
Vss   vss   0   0
Ibias ibias vss {ibias}
Vin   inp   vss {vcm}
XLOAD out   vss load
XDUT  inp out out vdd vss ibias dut

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
set numdgt=15
* The sweep stops half a step past its last point, so that rounding cannot
* drop it.
let lo = vcm - 2e-3
let hi = vcm + 2.5e-3
dc vin $&lo $&hi 1e-3
wrdata indep_offset.txt v(inp) v(out)
.endc
.end
