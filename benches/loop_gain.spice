* KOSTA bench: phase margin, loop crossover and gain margin by a loop probe
* (Tian's double injection: a voltage and a current injection at one break
* point, each in its own AC run, combined by Tian's formula; exact where the
* loop is not unilateral).
* Circuit: inverting gain of -1. The input (cm, held at vcm: AC ground) feeds
* inn through Cin, the output feeds back through Cf; equal resistors rnet
* across each hold the DC point without changing the ratio. inp sits at vcm.
* The loop is broken between the network node fb and the op-amp input inn.
* Load: the variant's (XLOAD). Values: spec/conditions.tcl via setup.spice.
* A second pair of runs repeats it with the resistive network (Cin and Cf
* removed, Rin = Rf = rres): figures *_res, labelled, gating nothing.
* Each AC run has loop_points a decade (spec/conditions.tcl, numerics).
* Run folder: see op.spice.

.include setup.spice
.include dut.spice

Vdd    vdd   0   {vsup}
Vss    vss   0   0
Ibias  ibias vss {ibias}
Vcm    cm    vss {vcm}
Cin    cm    fb  {cnet}
Rin    cm    fb  {rnet}
Cf     fb    out {cnet}
Rf     fb    out {rnet}
Vprobe fb    inn dc 0 ac 0
Iprobe 0     fb  dc 0 ac 0
XLOAD  out   vss load
XDUT   cm inn out vdd vss ibias dut

.control
set num_threads=1
* network 0: the capacitive network; network 1: the resistive one.
foreach network 0 1
  if $network = 1
    alter cin capacitance = 0
    alter cf capacitance = 0
    alter rin resistance = $&rres
    alter rf resistance = $&rres
  end
  * Run 1: voltage injection in series with the loop.
  alter @vprobe[acmag] = 1
  alter @iprobe[acmag] = 0
  ac dec $&loop_points 1k 100G
  let vx = v(fb)
  let iv = i(vprobe)
  set voltage_run = $curplot
  * Run 2: current injection into fb.
  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec $&loop_points 1k 100G
  * Tian: T = -1 / (1 - 1 / (2 (iv1 vx2 - vx1 iv2) + vx1 + iv2)), positive at DC
  * for negative feedback (1 = voltage run, 2 = current run).
  let t = -1/(1 - 1/(2*({$voltage_run}.iv*v(fb) - {$voltage_run}.vx*i(vprobe)) + {$voltage_run}.vx + i(vprobe)))
  let tmag = mag(t)
  let tphase = cph(t)*180/pi
  meas ac fc when tmag=1 fall=1
  meas ac phase_fc find tphase when tmag=1 fall=1
  meas ac f180 when tphase=-180 fall=1
  meas ac tmag180 find tmag at=f180
  let pm = 180 + phase_fc
  let gm = -20*log10(tmag180)
  * Raw data for the post-processing check: frequency, real and imaginary T.
  if $network = 0
    echo KOSTA phase_margin $&pm
    echo KOSTA loop_crossover $&fc
    echo KOSTA gain_margin $&gm
    wrdata loop_gain_raw.txt t
  else
    echo KOSTA phase_margin_res $&pm
    echo KOSTA loop_crossover_res $&fc
    echo KOSTA gain_margin_res $&gm
    wrdata loop_gain_res_raw.txt t
  end
end
.endc
.end
