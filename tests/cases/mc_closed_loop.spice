* Independent deck for tests/mc.test: offset and DC CMRR of fixed-seed
* mismatch draws by another method than benches/mismatch.spice. The circuit is
* ac_cmrr.spice's: out fed back to inn through 1 GH (a unity-gain follower at
* DC, inp at vcm), inn held at AC by 1 F. Offset here: v(inp) - v(out) at the
* DC operating point (the follower's output sits one offset below its input,
* so this is the same sign as the open-loop figure). CMRR: as ac_cmrr.spice.
* Seeds: the line "set mc_seeds = ( ... )" below is replaced by the test; the
* seeds run in one ngspice process, one after another.

.include setup.spice
.include dut.spice

Vdd   vdd   0   {vsup}
Vss   vss   0   0
Ibias ibias vss {ibias}
Vcm   cm    vss dc {vcm} ac 0
Vin   inp   cm  dc 0 ac 1
Lfb   out   inn 1G
Cfb   inn   cmac 1
Vcmac cmac  vss dc 0 ac 0
XLOAD out   vss load
XDUT  inp inn out vdd vss ibias dut

.control
set num_threads=1
set numdgt=17
set mc_seeds = ( 1 )
foreach seed $mc_seeds
  setseed $seed
  reset
  op
  let cl_offset = v(inp) - v(out)
  echo KOSTA_CL seed $seed
  print cl_offset
  ac dec 10 1 1k
  let adm = mag(v(out))
  set dm_run = $curplot
  alter @vin[acmag] = 0
  alter @vcm[acmag] = 1
  alter @vcmac[acmag] = 1
  ac dec 10 1 1k
  let acm = mag(v(out))
  let ratio = {$dm_run}.adm/acm
  meas ac ratio_low find ratio at=$&low_freq
  let cl_cmrr = 20*log10(ratio_low)
  print cl_cmrr
end
.endc
.end
