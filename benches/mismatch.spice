* KOSTA bench: one mismatch run (kosta::mc::run): input offset voltage and
* DC CMRR of one fixed-seed draw of the kit's mismatch.
* Seed: ngspice -b -D mc_seed=N mismatch.spice. The control block does
* `setseed N` then `reset`, so the circuit is expanded again and every agauss
* of the devices is drawn from seed N: the same N gives the same draw in any
* process and after any other seed.
* Offset: v(inp)-v(inn) at which v(out) equals vcm, inn held at vcm (open
* loop). An ideal servo (Esv, gain -1000) moves inp until out sits at vcm
* (within offset/1000); it sees out through 1 GH and 1 F, so at DC it holds
* the operating point and from 1 Hz up it is nearly open: at 1 Hz it returns
* 1000/((2 pi)^2 1e9) = 2.5e-8 of v(out) to inp, which at a gain near 1e4
* moves the gains by about 0.03 % (0.002 dB).
* CMRR: as ac_cmrr.spice, the differential gain (AC on inp alone) over the
* common-mode gain (the same AC on inp and inn) at low_freq, at that held
* operating point, cmrr_points a decade. The corner (setup.spice) is typical
* with mismatch.
* Run folder: setup.spice and dut.spice as for the other benches.

.include setup.spice
.include dut.spice

Vdd   vdd   0     {vsup}
Vss   vss   0     0
Ibias ibias vss   {ibias}
Vcm   cm    vss   dc {vcm} ac 0
Vref  vref  vss   dc {vcm}
Lsv   out   outlp 1G
Csv   outlp vss   1
Esv   sv    cm    outlp vref -1000
Vin   inp   sv    dc 0 ac 1
Vinn  inn   vss   dc {vcm} ac 0
XLOAD out   vss   load
XDUT  inp inn out vdd vss ibias dut

.control
set num_threads=1
* numdgt=17 prints 17 significant digits (18 for positive numbers): enough to
* give back the exact double, so two runs of one seed compare bit for bit.
set numdgt=17
if $?mc_seed = 0
  echo ERROR: no seed: run as ngspice -b -D mc_seed=N mismatch.spice
  quit 1
end
setseed $mc_seed
reset
op
let mc_offset = v(inp) - v(inn)
* How far the servo left out from vcm (the offset is exact to this over the gain).
let mc_out_error = v(out) - vcm
echo KOSTA_MC seed $mc_seed
* Printed here: a vector of the op plot is out of reach once ac has run.
print mc_offset mc_out_error
ac dec $&cmrr_points 1 1k
let adm = mag(v(out))
set dm_run = $curplot
alter @vin[acmag] = 0
alter @vcm[acmag] = 1
alter @vinn[acmag] = 1
ac dec $&cmrr_points 1 1k
let acm = mag(v(out))
let ratio = {$dm_run}.adm/acm
meas ac ratio_low find ratio at=$&low_freq
let mc_cmrr = 20*log10(ratio_low)
print mc_cmrr
.endc
.end
