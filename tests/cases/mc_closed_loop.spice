* Independent deck for tests/mc.test: offset and DC CMRR of fixed-seed
* mismatch draws by other circuits and another analysis than
* benches/mismatch.spice (an ideal servo on inp, then two AC sweeps read at
* low_freq). This deck runs DC operating points only and prints node
* voltages into mc_closed_loop.out (not into the log, where ngspice's notes
* on stderr were seen to split a printed line); tests/mc.test computes the
* figures from them in Tcl.
*
* inn is driven by Efb, an ideal VCVS: v(inn) = v(hold) + g (v(out) - v(cm)),
* with v(hold) = v(cm) + Vhold; inp = v(cm) + Vdp.
* 1. Follower (g = 1, Vhold = 0, Vdp = 0, cm at vcm): inn = out, inp at vcm.
*    Offset: v(inp) - v(out) (the follower's output sits one offset below its
*    input, so this has the sign of the bench's figure). Printed: cl_offset.
* 2. The loop opened (g = 0): inn = cm + Vhold, set by sources alone. Vhold =
*    -cl_offset and cm at vcm + cl_offset put inn at vcm and inp at vcm +
*    cl_offset, the bench's inputs up to the follower's offset against the
*    bench's. Printed: v(out) there as cl_out_held.
* 3. Four operating points about that one: inp alone moved by +cl_hd and
*    -cl_hd (Vdp), then both inputs by +cl_hc and -cl_hc (cm). Printed: v(out)
*    of each as cl_out_dp, cl_out_dm, cl_out_cp, cl_out_cm. tests/mc.test
*    takes Adm = dVout/dVinp and Acm = dVout/dVcm by central differences and
*    DC CMRR = 20 log10 |Adm / Acm|.
* Step sizes: at the gain (9.9e3 to 1.03e4) and the common-mode gain (1.1 to
* 2.9) of the 30 listed draws (mc-independent in tests/mc.test), each step
* moves out by 1 to 3 mV; steps ten times smaller or twice as large moved no
* seed's CMRR by more than 0.0001 dB (tests/mc.test, cmrr_tolerance).
* Seeds: the line "set mc_seeds = ( ... )" below is replaced by the test; the
* seeds run in one ngspice process, one after another, each as `setseed N`
* then `reset`. reset also undoes every alter of the seed before: the
* follower offset of every seed after the first (run after those alters)
* agrees with the bench's in mc-independent.

.include setup.spice
.include dut.spice

.csparam cl_hd=1e-7
.csparam cl_hc=1e-3

Vdd   vdd   0    {vsup}
Vss   vss   0    0
Ibias ibias vss  {ibias}
Vcm   cm    vss  dc {vcm}
Vdp   inp   cm   dc 0
Efb   inn   hold out cm 1
Vhold hold  cm   dc 0
XLOAD out   vss  load
XDUT  inp inn out vdd vss ibias dut

.control
set num_threads=1
set numdgt=17
echo KOSTA_CL steps > mc_closed_loop.out
print cl_hd cl_hc >> mc_closed_loop.out
set mc_seeds = ( 1 )
foreach seed $mc_seeds
  setseed $seed
  reset
  op
  let cl_offset = v(inp) - v(out)
  echo KOSTA_CL seed $seed >> mc_closed_loop.out
  print cl_offset >> mc_closed_loop.out
  * The follower's plot: its cl_offset stays reachable after later analyses.
  set follower = $curplot
  alter @efb[gain] = 0
  let hold = -cl_offset
  alter @vhold[dc] = hold
  let c = vcm + cl_offset
  alter @vcm[dc] = c
  op
  let cl_out_held = v(out)
  print cl_out_held >> mc_closed_loop.out
  alter @vdp[dc] = cl_hd
  op
  let cl_out_dp = v(out)
  print cl_out_dp >> mc_closed_loop.out
  alter @vdp[dc] = -cl_hd
  op
  let cl_out_dm = v(out)
  print cl_out_dm >> mc_closed_loop.out
  alter @vdp[dc] = 0
  let c = vcm + {$follower}.cl_offset + cl_hc
  alter @vcm[dc] = c
  op
  let cl_out_cp = v(out)
  print cl_out_cp >> mc_closed_loop.out
  let c = vcm + {$follower}.cl_offset - cl_hc
  alter @vcm[dc] = c
  op
  let cl_out_cm = v(out)
  print cl_out_cm >> mc_closed_loop.out
end
.endc
.end
