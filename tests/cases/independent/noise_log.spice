* KOSTA independent check: integrated output noise on a grid of its own.
* The circuit of benches/noise.spice (inverting gain of -1, input source at
* vcm, the two rnet resistors noiseless, the variant's load); the sweep here is
* logarithmic, 1000 points a decade from 1 kHz to 2 GHz (its last point is
* 1.9999 GHz), past both ends of the 10 kHz to 500 MHz band: about 4700 points
* inside the band, finer than the bench below 43 MHz (the bench: a linear
* sweep of noise_points points, 100 kHz apart, over exactly the band). The
* script integrates the density squared over exactly noise_fstart to
* noise_fstop itself, with its own interpolation at the ends; ngspice's
* integral (noise2) is not used.
* Run folder: setup.spice and dut.spice as written by kosta::sim::prepare_run.

.include setup.spice
.include dut.spice

Vdd   vdd   0   {vsup}
Vss   vss   0   0
Ibias ibias vss {ibias}
Vcm   cm    vss {vcm}
Vin   in    cm  dc 0 ac 1
Cin   in    inn {cnet}
Rin   in    inn {rnet} noisy=0
Cf    inn   out {cnet}
Rf    inn   out {rnet} noisy=0
XLOAD out   vss load
XDUT  cm inn out vdd vss ibias dut

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
set numdgt=15
noise v(out) vin dec 1000 1k 2G
setplot noise1
wrdata indep_noise.txt onoise_spectrum
.endc
.end
