* KOSTA bench: output noise of the inverting gain of -1 (the circuit of
* settling.spice, input source at vcm), referred to the output (Two-stage
* Miller op-amp design report, section 6.4), integrated over exactly
* noise_fstart to noise_fstop (10 kHz to 500 MHz): a linear sweep of
* noise_points points has both ends on its grid (a decade sweep would stop at
* its last point below 500 MHz). The two rnet resistors only
* hold the DC point: they are noiseless (noisy=0), so the figure is the
* amplifier's and the network's (the capacitors are noiseless). The variant's
* load is in place. Run folder: see op.spice.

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
noise v(out) vin lin $&noise_points $&noise_fstart $&noise_fstop
* The noise2 plot holds the integral over the sweep (meas does not work on noise plots).
setplot noise2
let noise_rms = onoise_total
echo KOSTA noise_rms $&noise_rms
* Raw data for the post-processing check: frequency and the output noise density (V/sqrt(Hz)).
setplot noise1
wrdata noise_raw.txt onoise_spectrum
.endc
.end
