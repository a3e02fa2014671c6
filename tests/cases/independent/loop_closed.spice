* KOSTA independent check: phase margin, loop crossover and gain margin from
* closed-loop runs (tests/independent_figures.py), a second method beside
* benches/loop_gain.spice (Tian's double injection at a break point).
* Circuit: the same inverting gain of -1 (Cin = Cf = cnet, Rin = Rf = rnet,
* inp at vcm), the same load, no break in the loop. Zero-volt sources measure
* the currents into the amplifier's inn pin (Vi1) and out pin (Vi2) and into
* the load (Vil). Two runs per network:
*   run a: the input node in driven with AC 1 (the closed-loop gain
*          H = v(out)/v(in));
*   run b: in at AC ground, AC 1 A forced into out (Iinj).
* The script takes, from run a alone, T = -H/(1+H) (exact for an ideal
* closed-loop gain of -1 with no feed-forward from in to out), and, from both
* runs, the amplifier's 2-port admittances (inn and out, inp and the supplies
* at AC ground) and from them Bode's return ratio of the loop with the network
* (cnet, rnet from setup.spice) and the measured load admittance.
* The same two runs are repeated with the resistive network (Cin = Cf = 0,
* Rin = Rf = rres).
* Run folder: setup.spice and dut.spice as written by kosta::sim::prepare_run.

.include setup.spice
.include dut.spice

Vdd   vdd   0    {vsup}
Vss   vss   0    0
Ibias ibias vss  {ibias}
Vcm   cm    vss  {vcm}
Vin   in    cm   dc 0 ac 1
Cin   in    inn  {cnet}
Rin   in    inn  {rnet}
Cf    inn   out  {cnet}
Rf    inn   out  {rnet}
Iinj  vss   out  dc 0 ac 0
Vi1   inn   innp 0
Vi2   out   outp 0
Vil   out   loadp 0
XLOAD loadp vss  load
XDUT  cm innp outp vdd vss ibias dut

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
set numdgt=15
* A grid of its own: 64 points a decade from 10 kHz to 50 GHz (the bench: 50
* a decade from 1 kHz to 100 GHz).
foreach network 0 1
  set name = cap
  if $network = 1
    set name = res
    alter cin capacitance = 0
    alter cf capacitance = 0
    alter rin resistance = $&rres
    alter rf resistance = $&rres
  end
  alter @vin[acmag] = 1
  alter @iinj[acmag] = 0
  ac dec 64 10k 50G
  let vi = v(in)
  let v1 = v(inn)
  let v2 = v(out)
  let i1 = i(vi1)
  let i2 = i(vi2)
  let il = i(vil)
  wrdata indep_loop_{$name}_a.txt vi v1 v2 i1 i2 il
  alter @vin[acmag] = 0
  alter @iinj[acmag] = 1
  ac dec 64 10k 50G
  let vi = v(in)
  let v1 = v(inn)
  let v2 = v(out)
  let i1 = i(vi1)
  let i2 = i(vi2)
  let il = i(vil)
  wrdata indep_loop_{$name}_b.txt vi v1 v2 i1 i2 il
end
.endc
.end
