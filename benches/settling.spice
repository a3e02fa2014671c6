* KOSTA bench: 0.1 % settling in the inverting gain of -1 (the circuit of
* loop_gain.spice, without the probe). The input steps from step_low to
* step_high and back (Two-stage Miller op-amp design report, section 6.1);
* both edges are judged and the worse one is the figure settling_0p1.
* Each edge: the final value vf is v(out) one settle_window after the edge
* starts; the band is settle_band times the output step |vf - v(out) at the
* edge start|; the settling time is the last time |v(out) - vf| crosses the
* band, counted from the start of the input edge. vf is trusted only if v(out)
* at twice the window lies within trust_band times the band of it; otherwise
* the deck prints an Error line and no figure for that edge.
* Integration: ngspice's default (trapezoidal), the benches' reltol
* (setup.spice), maximum step tran_maxstep; the solver is KLU where
* settling_klu is 1, else ngspice's default. These numerics were chosen by
* the convergence study (spec/conditions.tcl, numerics; docs/VARIANT/
* numerics.md). Values: spec/conditions.tcl via setup.spice.
* Run folder: see op.spice.

.include setup.spice
.include dut.spice
.param t_rise={step_start}
.param t_fall={step_start + 2*settle_window}

Vdd   vdd   0   {vsup}
Vss   vss   0   0
Ibias ibias vss {ibias}
Vcm   cm    vss {vcm}
Vin   in    vss pwl(0 {step_low} {t_rise} {step_low} {t_rise + step_edge} {step_high}
+                   {t_fall} {step_high} {t_fall + step_edge} {step_low})
Cin   in    inn {cnet}
Rin   in    inn {rnet}
Cf    inn   out {cnet}
Rf    inn   out {rnet}
XLOAD out   vss load
XDUT  cm inn out vdd vss ibias dut

.control
set num_threads=1
if settling_klu = 1
  option klu
end
let t_rise = step_start
let t_fall = step_start + 2*settle_window
let t_end = step_start + 4*settle_window
tran 1p $&t_end 0 $&tran_maxstep
* A meas result keeps 7 significant digits (0.1 uV at 0.5 V): enough for the
* band (0.2 mV) and the times, not for the drift of the final value between
* one and two windows (a few uV, a quantum of 0.0005 bands). So each final
* value is read in two parts: v(out) at the window (7 digits), then the rest
* of v(out) from that value at one and at two windows, whose 7 digits are of
* the small difference itself.
* Rising input edge (the output falls).
let t_vf = t_rise + settle_window
let t_vf2 = t_rise + 2*settle_window
meas tran before_rise find v(out) at=$&t_rise
meas tran near_rise find v(out) at=$&t_vf
let rest_rise = v(out) - near_rise
meas tran vf_rest_rise find rest_rise at=$&t_vf
meas tran vf2_rest_rise find rest_rise at=$&t_vf2
let vf_rise = near_rise + vf_rest_rise
let vf2_rise = near_rise + vf2_rest_rise
let band_rise = settle_band*abs(vf_rise - before_rise)
let dev_rise = abs(v(out) - vf_rise)
meas tran last_rise when dev_rise=band_rise cross=last from=$&t_rise to=$&t_vf
* Falling input edge (the output rises).
let t_vf = t_fall + settle_window
let t_vf2 = t_fall + 2*settle_window
meas tran before_fall find v(out) at=$&t_fall
meas tran near_fall find v(out) at=$&t_vf
let rest_fall = v(out) - near_fall
meas tran vf_rest_fall find rest_fall at=$&t_vf
meas tran vf2_rest_fall find rest_fall at=$&t_vf2
let vf_fall = near_fall + vf_rest_fall
let vf2_fall = near_fall + vf2_rest_fall
let band_fall = settle_band*abs(vf_fall - before_fall)
let dev_fall = abs(v(out) - vf_fall)
meas tran last_fall when dev_fall=band_fall cross=last from=$&t_fall to=$&t_vf
let settling_rise = last_rise - t_rise
let settling_fall = last_fall - t_fall
let step_rise = vf_rise - before_rise
let step_fall = vf_fall - before_fall
let drift_rise = abs(vf2_rise - vf_rise)/band_rise
let drift_fall = abs(vf2_fall - vf_fall)/band_fall
echo KOSTA output_step_rise $&step_rise
echo KOSTA output_step_fall $&step_fall
echo KOSTA settle_drift_rise $&drift_rise
echo KOSTA settle_drift_fall $&drift_fall
if drift_rise < trust_band
  echo KOSTA settling_rise $&settling_rise
else
  echo Error: rising edge: v(out) moved by $&drift_rise bands between one and two windows: final value not trusted
end
if drift_fall < trust_band
  echo KOSTA settling_fall $&settling_fall
else
  echo Error: falling edge: v(out) moved by $&drift_fall bands between one and two windows: final value not trusted
end
* The figure is the worse (longer) of the two edges.
if settling_rise > settling_fall
  echo KOSTA settling_0p1 $&settling_rise
else
  echo KOSTA settling_0p1 $&settling_fall
end
* Raw data for the post-processing check: time and v(out).
wrdata settling_raw.txt v(out)
.endc
.end
