* KOSTA independent check: PSRR+ at psrr_freq (50 kHz) in closed loop, beside
* benches/ac_psrr.spice (open loop held by 1 GH / 1 F, gain from inp and from
* vdd). Circuit: the inverting gain of -1 of loop_closed.spice (cnet, rnet,
* inp at vcm, the variant's load). Run 1 drives the input in with AC 1, run 2
* drives vdd with AC 1; each writes v(out) and v(inn). The script models the
* amplifier as v(out) = -A v(inn) + Avdd v(vdd) (inp is at AC ground): run 1
* gives A = -v(out)/v(inn), run 2 gives Avdd = v(out) + A v(inn), and
* PSRR+ = |A / Avdd|. This assumes the amplifier's output depends on inn and
* vdd only through A and Avdd with the closed loop's load on out (the network's
* Cf and Rf besides the variant's load; the bench's out sees the load and a
* 1 GH inductor). Run 3 repeats run 2 with the resistive network (Cin = Cf =
* 0, Rin = Rf = rres). The script also prints, as information, the estimate
* 1/(beta |v(out)/v(vdd)|) with beta = 1/2 for runs 2 and 3: it assumes that
* vdd reaches out only through the amplifier's output (inn moving only by the
* network's share of v(out)); on sc_buffer_1p it does not hold: vdd couples
* into the high-impedance inn node (M1's gate-to-body capacitance, body on
* vdd, is 23 fF at the schematic's operating point), and the estimate gives
* about 31 dB (capacitive network) and 81 dB (resistive) at 50 kHz against
* 101 dB.
* Run folder: setup.spice and dut.spice as written by kosta::sim::prepare_run.

.include setup.spice
.include dut.spice

Vdd   vdd   0   dc {vsup} ac 0
Vss   vss   0   0
Ibias ibias vss {ibias}
Vcm   cm    vss {vcm}
Vin   in    cm  dc 0 ac 1
Cin   in    inn {cnet}
Rin   in    inn {rnet}
Cf    inn   out {cnet}
Rf    inn   out {rnet}
XLOAD out   vss load
XDUT  cm inn out vdd vss ibias dut

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
set numdgt=15
* 40 points a decade from 1 kHz to 1 MHz, psrr_freq inside the grid.
ac dec 40 1k 1Meg
let vo = v(out)
let vn = v(inn)
wrdata indep_psrr_in.txt vo vn
alter @vin[acmag] = 0
alter @vdd[acmag] = 1
ac dec 40 1k 1Meg
let vo = v(out)
let vn = v(inn)
wrdata indep_psrr_vdd.txt vo vn
alter cin capacitance = 0
alter cf capacitance = 0
alter rin resistance = $&rres
alter rf resistance = $&rres
ac dec 40 1k 1Meg
let vo = v(out)
let vn = v(inn)
wrdata indep_psrr_vdd_res.txt vo vn
.endc
.end
