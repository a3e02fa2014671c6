* KOSTA passives test deck (tests/passives.test): the time constant of one
* rppd (w=1u l=20u) charging one cap_cmim (16 x 16 um) at res_typ, cap_typ,
* 27 C, simulated apart from the fitted constants of tables/passives.txt.
* The input steps from 0.95 to 1.05 V (around the 1 V level the resistors
* were measured at); the output crosses 1 - e^-1 and 1 - e^-3 of the step
* at t1 and t3, and tau = (t3 - t1) / 2, which leaves out the edge's timing.
* The resistor's substrate node is at 0 V; its own capacitance to it, in
* the model at both ends, loads the output too.
* Run folder: the kit's .spiceinit beside this deck; then
* `PDK=ihp-sg13g2 ngspice -b passives_rc.spice` prints "KOSTA tau <s>".

.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.options reltol=1e-6

Vin in  0   pulse(0.95 1.05 1n 1p 1p 100n 200n)
XR  in  out 0   rppd w=1u l=20u
XC  out 0   cap_cmim w=16u l=16u

.control
set num_threads=1
tran 1p 12n 0 1p
let v1 = 0.95 + 0.1 * (1 - exp(-1))
let v3 = 0.95 + 0.1 * (1 - exp(-3))
meas tran t1 when v(out)=$&v1 rise=1
meas tran t3 when v(out)=$&v3 rise=1
let tau = (t3 - t1) / 2
echo KOSTA tau $&tau
.endc
.end
