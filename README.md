# KOSTA

A Tcl generator and sign-off flow for one analog block: a fast two-stage Miller
op-amp at 3.3 V on IHP SG13G2 (sg13_hv_nmos, sg13_hv_pmos, cap_cmim for Cc, rppd
for Rz). From a variant's parameters (load C, load R, Cc, L and current
budget: the generator's parameters of the KOSTA requirements' "Release 2")
it sizes the amplifier on gm/ID tables measured from the kit (the sizing flow of the
KOSTA requirements' "Release 1"), writes a hand-readable ngspice netlist,
simulates it on every bench of the KOSTA requirements' "Release 2", draws its
layout in Magic through Tcl and signs it off: the kit's KLayout DRC, LVS
(Magic extraction and netgen with the kit's setup), RC extraction and every
bench re-run on the extracted netlist, all held against the same specification
table. What the KOSTA requirements ask for is in ../shared/references/ (index
README.md there); this project cites them by title and section.

## On a fresh machine

The machine kind this was built on provides Magic, Netgen, KLayout, ngspice 45
and the kit at `$PDK_ROOT/ihp-sg13g2`. `.ci/install` installs the Debian and
PyPI packages KOSTA uses and fails if one of those tools is missing.

- Main job: size, generate, simulate and sign off the default variant
  (sc_buffer_1p), then print its table:

      bash .ci/install && make all

  The other variant: `make all VARIANT=line_drive_5p`.

- Tests:

      bash .ci/install && make test

`.ci/run` (CI) runs the install, `make test`, prints the unmet list, and ends
with `N passed, N failed`. `make test` includes `tests/flow.test`, which runs the
main job of both variants. Before its summary, `make test` prints each test
file's wall and CPU seconds ("Time per test file").

### CI budget

Measured: `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run` on a fresh
clone of commit 9c814f9 (both variants, the 15 corners of the set in both
views): 1196 s (19.9 minutes), 1956 passed, 1 failed (KLayout crashed in a
worker thread in tests/layout.test's DRC of the primitive cells; the DRC
runs on one thread since, "Tool facts" below), one listed miss; the minutes
below are that run's "Time per test file" (wall, 2 cores; the machine's
other cores were nearly idle). The same command at commit 6e23aa8, with the
11 corners of then, took 1233 s with other runs on the other cores. At
commit 3a2a2d4 it took 36.5 minutes in the run of the stop that landed it,
and 68.4 minutes in a run with the other cores busy; on this machine a run
of the same test files at that commit, each timed alone under `taskset -c
2,3`, took 32.8 minutes (tests/flow.test 19.5 of them).

| gate (test file) | what it runs | minutes |
|---|---|---|
| main jobs (tests/flow.test) | `kosta all` for sc_buffer_1p and line_drive_5p: sizing, every bench at every corner in both views, mismatch runs, layout, DRC, LVS, extraction, check | 10.0 |
| independent simulations (tests/independent.test) | the independent decks at tt, ff_125 and every extreme view/corner of both designs | 4.1 |
| DRC (tests/drc.test) | the kit's deck on both layouts, the spacing fault and the at-rule case | 1.5 |
| model (tests/model.test) | the two-pole model against scipy | 0.7 |
| family (tests/family.test) | one family point sized and simulated at tt | 0.7 |
| benches (tests/benches.test) | every deck on the ideal op-amp, its numerics and conditions | 0.6 |
| extraction (tests/pex.test) | the audits on real and damaged netlists | 0.5 |
| every other file (19) | | 1.8 |
| install and unmet list | | 0.05 |
| all | | 19.9 |

Per design the main job, its independent pairs and its layout gates (DRC,
LVS, matching, faults, extraction) took about 8.7 minutes (half of those
files). Left of the 60 minutes: 40 minutes, for the blocks to come (the
bias block, the three-stage option) and for corners or views the later
issues add; at the present cost per design, about four more designs of the
op-amp's size fit. Nothing is judged on a time: these are records.

The variants (`variants/`): sc_buffer_1p (1 pF, the specification of the KOSTA
requirements) and line_drive_5p (5 pF in parallel with 5 kOhm; the
requirements give it no limits: see "line_drive_5p" below).

## Figures

Run: `make all` (= `tclsh bin/kosta all sc_buffer_1p`: the sizing flow, then
every later stage on the generated sizes) at commit 6dbbe5b (`taskset -c 0,1
make all`: the corner set of 15 below, the swing measured with the load, the
benches at the numerics of "Bench numerics and cost"), variant sc_buffer_1p, 3.3 V, 10 uA reference into ibias, input common mode 0.6 V, load 1 pF (no load
resistor), at every corner of the set below, in both views: schematic (sch)
and the RC-extracted layout (pex); then 30 mismatch runs. `kosta check`
prints the table with the bench conditions beside it.

Corner set (data in `spec/conditions.tcl`; one loop runs them):

| corner | MOS section | RES | CAP | temperature |
|---|---|---|---|---|
| tt, tt_m40, tt_125 | mos_tt | res_typ | cap_typ | 27, -40, 125 C |
| ss, ss_m40, ss_125 | mos_ss | res_wcs | cap_wcs | 27, -40, 125 C |
| ff, ff_m40, ff_125 | mos_ff | res_bcs | cap_bcs | 27, -40, 125 C |
| sf, sf_m40, sf_125 | mos_sf | res_typ | cap_typ | 27, -40, 125 C |
| fs, fs_m40, fs_125 | mos_fs | res_typ | cap_typ | 27, -40, 125 C |

The KOSTA requirements ("Release 2") ask for typical and the slow and fast hv
sections; temperature and the skewed sections are added here, and the set
never narrows. The skewed sections ran at 27 C only until an independent
harness found sc_buffer_1p's DC gain, DC CMRR and PSRR+ lowest at sf and
125 C, outside the set then; they now run at all three temperatures. Slow MOS goes with the worst-case (higher) resistance and
capacitance, fast with the best case (`tests/corners.test` reads the kit's
files for that order).

| row | kind | limit | sch/tt | pex/tt | worst (view/corner) | margin | verdict |
|---|---|---|---|---|---|---|---|
| DC gain | binding | at least 5000 V/V | 9901 | 9889 | 5337 (pex/sf_125) | 337 | met |
| phase margin | binding | at least 60 degrees | 72.9 | 68.4 | 62.0 (pex/ff_m40) | 2.0 | met |
| unity-gain frequency | binding | at least 100 MHz | 197.1 | 164.1 | 117.2 (pex/ff_125) | 17.2 | met |
| 0.1% settling | binding | at most 40 ns | 23.1 | 22.4 | 29.9 (pex/ss_m40) | 10.1 | met |
| supply current at 3.3 V | binding | at most 750 uA | 583.3 | 583.2 | 583.7 (sch/ff_125) | 166.3 | met |
| DC CMRR | binding | at least 60 dB | 74.8 | 74.8 | 67.9 (sch/sf_125); mismatch runs: least 70.6 (seed 18) | 7.9 | met |
| PSRR+ at DC | stretch | above 60 dB | 102.1 | 102.0 | 86.1 (sch/sf_125) | 26.1 | met |
| PSRR+ at 50 kHz | stretch | above 40 dB | 101.9 | 101.6 | 86.2 (sch/sf_125) | 46.2 | met |
| noise, 10 kHz to 500 MHz | stretch | under 400 uV rms | 367.4 | 345.2 | 389.4 (sch/ss_125) | 10.6 | met |
| settling | stretch | under 15 ns | 23.1 | 22.4 | 29.9 (pex/ss_m40) | -14.9 | missed |
| swing, low side (from vss) | stretch | within 0.3 V | 0.288 | 0.289 | 0.370 (pex/ss_125) | -0.070 | missed at 125 C |
| swing, high side (from vdd) | stretch | within 0.3 V | 0.279 | 0.279 | 0.349 (sch/ss_125) | -0.049 | missed at 125 C |

Limits are the specification's (KOSTA requirements, "Specification for
sc_buffer_1p"); they never change. Stretch rows gate nothing. The six binding
rows are met at all 15 corners in both views, and the CMRR row also over the
30 mismatch runs; each of those 181 results is recorded in
`spec/met_rows.txt` (the 48 at sf and fs at -40 and 125 C from this run),
and a miss there fails CI. `kosta check` also prints every row at every
corner of each view. The sizes and the layout are those of the matched
layout of issue 14; every binding row that was met before is still met at
every corner in both views.

The thinnest margins are the phase margin at pex/ff_m40 (62.0 degrees; 63.7
on the layout before the matched one, 64.6 on the bench-chosen design) and
the DC gain at 125 C (5337 at pex/sf_125, 5342 at pex/ss_125: the output
resistances fall as the temperature rises). The skewed corners at 125 C
added to the set hold the lowest DC gain, DC CMRR (67.9 dB at sch/sf_125,
against 69.2 dB at sch/ss_125) and PSRR+. Every size is the sizing flow's output
(`sizes/sc_buffer_1p.tcl`, "How the sizes are made" below).

Mismatch (same run): 30 runs at mos_tt_mismatch, res_typ_mismatch,
cap_typ_mismatch, 27 C, schematic, seeds 1 to 30 (`spec/mismatch.tcl`), each
run `setseed N` then `reset`. Input offset (the differential input that brings
out to the common mode, inn at 0.6 V, open loop): mean 0.522 mV, sigma
1.442 mV, least -1.752 mV (seed 15), greatest 3.912 mV (seed 9). DC CMRR: least
70.58 dB (seed 18), greatest 77.91 dB (seed 3). Without mismatch (the
corner's own sections, `offset_sys`) the offset is 0.478 mV at sch/tt and at
pex/tt (0.5 uV lower: the layout): the mismatch runs' mean is almost all this
systematic part. `make mc N=COUNT SEED=FIRST`
runs any count (one run has no sigma, and says so) and draws the offset histogram
(`build/sc_buffer_1p/mc/offset_histogram.png`); it replaces the main job's
runs in that folder, so run `make mc` without N before `make check`.

Datasheet MIN / TYP / MAX (printed by `kosta check`; basis: MIN and MAX over
both views at the 15 corners, and for DC CMRR and the offset the 30 mismatch
runs of seeds 1 to 30; TYP: pex/tt, the offset's TYP is the mean of the runs):

| figure | MIN | TYP | MAX |
|---|---|---|---|
| DC gain | 5337 (pex/sf_125) | 9889 | 13220 (sch/fs_m40) |
| phase margin | 62.0 deg (pex/ff_m40) | 68.4 deg | 78.9 deg (sch/ss_125) |
| unity-gain frequency | 117.2 MHz (pex/ff_125) | 164.1 MHz | 235.1 MHz (sch/ss_m40) |
| 0.1 % settling | 19.4 ns (sch/ff) | 22.4 ns | 29.9 ns (pex/ss_m40) |
| supply current | 582.9 uA (pex/ss) | 583.2 uA | 583.7 uA (sch/ff_125) |
| DC CMRR | 67.9 dB (sch/sf_125) | 74.8 dB | 78.1 dB (pex/fs_m40) |
| input offset | -1.752 mV (seed 15) | 0.522 mV | 3.912 mV (seed 9) |
| systematic input offset (no mismatch, signed inp - inn) | 0.405 mV (pex/fs_m40) | 0.478 mV | 0.667 mV (sch/sf_125) |
| PSRR+ at DC / 50 kHz | 86.1 / 86.2 dB (sch/sf_125) | 102.0 / 101.6 dB | 121.4 / 119.5 dB (sch/sf) |
| noise | 316.8 uV (pex/ff_m40) | 345.2 uV | 389.4 uV (sch/ss_125) |
| loop crossover, capacitive network | 48.9 MHz (pex/ss_125) | 68.1 MHz | 108.5 MHz (sch/ss_m40) |
| gain margin, capacitive network | 9.7 dB (sch/ss_m40) | 12.2 dB | 14.5 dB (pex/ff_125) |
| phase margin, resistive 2 x 10 kOhm (labelled, gates nothing) | 53.9 deg (pex/ff_m40) | 62.8 deg | 76.9 deg (sch/ss_125) |
| closed-loop output impedance 1 kHz / 1 MHz / 10 MHz | 3.8 / 9.4 / 84 ohm | 4.6 / 14.4 / 134 ohm | 6.7 / 22.7 / 211 ohm |

The DC CMRR's MAX is now a corner (78.13 dB at pex/fs_m40) above the
mismatch runs' greatest (77.91 dB, seed 3).

Bench conditions (data in `spec/conditions.tcl`, printed by `kosta check`):

- Gain of -1 (phase margin, settling, output impedance, noise): input
  capacitor and feedback capacitor 1 pF each, with 100 MOhm across each (equal
  ratio, so the gain is -1 at every frequency; noiseless in the noise bench);
  inp at 0.6 V; the variant's load on out. sc_buffer_1p drives
  switched-capacitor stages, hence the capacitive network.
- Settling: input 500 mV to 700 mV and back (Two-stage Miller op-amp design
  report, section 6.1), 0.1 ns edges, both edges judged, the worse one is the
  figure, timed from the start of the input edge; band 0.1 % of the output step
  around the final value read 200 ns after the edge; that value is trusted only
  if the value at 400 ns lies within a tenth of the band of it (else the bench
  fails); trapezoidal integration, reltol 1e-5, maximum step 50 ps, KLU
  (the numerics below, chosen by the convergence study).
- DC gain, DC CMRR, DC PSRR+ at 1 Hz; PSRR+ also at 50 kHz; the operating point
  of the open-loop bench (out fed back to inn through 1 GH, inn held by 1 F).
- Noise integrated over exactly 10 kHz to 500 MHz (a linear sweep of 5001
  points that has both ends on its grid), referred to the output (Two-stage
  Miller op-amp design report, section 6.4).
- Swing: the op-amp open loop with the variant's load, the output levels
  where |dVout/dVin| falls to 1000 (Two-stage Miller op-amp design report,
  section 6.6), found by a bounded search of three DC sweeps of the
  differential input (201 coarse points over +-50 mV for where out passes 3 %
  and 97 % of the way between its least and greatest level there, 201
  points between those for where the gain passes 1000, then 101 points over
  three medium steps on either side of each such point, at reltol 1e-7).
- Systematic offset: open loop, inn at 0.6 V, an ideal servo of gain 100 on
  inp brings out to the common mode (within offset/100); one DC operating
  point at the corner's own sections, no mismatch; signed, inp - inn; the
  bench fails if out stays more than 1 mV from the common mode.

From the same run: DRC 0 violations (893 rules listed: main deck, extra rules
with the latch-up rules LU.a and LU.b, antenna; density not run); the
matching check passes on both groups (pair: D M1 M2 M2 M1 M1 M2 M2 M1 D,
centroids of M1 and M2 both at x 11.165 um, y 20.370 um; load: D M3 M4 M4 M3
D); LVS "Circuits match uniquely" with no property errors (the two dummy rows'
devices included) and every device's drawn unit count equal to its ng (M8
47, M7 10, the pair 4 + 4); the extracted netlist holds 46 parasitic capacitors
(859.2 fF in all, against 859.3 fF from the capacitance-only extraction) and
925 parasitic resistors, and its connectivity (resistors shorted, capacitors
dropped) matches the schematic in netgen.

Layout figures (printed by `kosta check`, gating nothing): the block (outer
substrate ring) is 222.76 x 64.14 um = 14287.8 um^2; before the matched
layout (`spec/layout_before.tcl`, commit bf3c5a9, make all) it was 228.52 x
72.92 um = 16663.7 um^2: 5.76 um narrower, 8.78 um lower, -2375.9 um^2
(-14.3 %). Capacitance from the capacitance-only extraction (every capacitor
on a net counted in full; to vss in brackets): stage1 57.96 (23.35) fF,
mirror 45.44 (19.15), tail 56.03 (1.26), inp 15.67 (0.99), inn 14.55 (0.90).
inp against inn: +1.13 fF (ratio 1.078) in all, +0.09 fF (1.103) to vss;
inside the pair's row inp's route is 25.63 um (Metal2 12.00, Metal3 13.63)
against inn's 22.03 um (Metal2 8.40, Metal3 13.63): its bus lies one bus
pitch further out. Each input couples mostly to its own device's drain (inp
to stage1 2.54 fF, inn to mirror 2.42 fF).

![Layout of sc_buffer_1p](docs/sc_buffer_1p/layout.png)

The layout of sc_buffer_1p (`docs/sc_buffer_1p/layout.png`), written by the
layout stage of `make all` at commit 8af6825 (its caption names the command
and the commit; the layout has not changed since); line_drive_5p's, of its
resized layout, by the run at commit 6dbbe5b named above: KLayout's rendering of the GDS with the kit's
layer properties, every layer named in the legend, a 20 um scale bar. Upper
row: the pair's row in its n+ ring (left), M6, M7, M8; lower row: the load's
row in its p+ ring, M5, Rz, Cc, M9; the routing channel between them.

The extracted netlist is one set of parasitics: its wire resistances and
capacitances are written as plain R and C and do not follow the corners (the
kit's `res_rpara` and `cap_cpara` do not scale them). The devices in it (MOS,
rppd, cap_cmim) do follow the corner's sections. The extraction stage reads
the cap_cmim constants of every CAP section from the kit (cornerCAP.lib,
capacitors_mod.lib) for its check of the MIM plates.

## Bench numerics and cost

Every bench's numerics (its solver, maximum time step, tolerances, the
points of each sweep and the swing bench's search) are data in
`spec/conditions.tcl` (`numerics`), written into every run folder's
`setup.spice` and printed by `kosta check` beside the bench conditions. Each
has a chosen value, which every run uses, and a fine value at least 4 times
finer (a quarter of the step or tolerance, 4 times the points a decade or
the intervals of a linear sweep, ngspice's default solver); a search range
or window is the same in both. `tests/numerics.test` holds the values to the
committed study and checks that each fine value is at least 4 times finer;
`tests/benches.test` checks that each deck reads its numerics.

The convergence study (`make study VARIANT=...`, `kosta study`,
`lib/study.tcl`) takes the figures of the last `make all` of the variant
(which must be current and made at the chosen numerics), runs every bench at
its fine numerics at every corner of the set in both views and the mismatch
bench on the 30 listed seeds, and runs any bench that chose KLU once more at
its chosen numerics on the default solver (none does now). It holds every figure within
0.1 % of its fine value (0.05 degree for a figure in degrees, 0.05 dB for a
figure in dB; `numerics_tolerance`) and every verdict unchanged (each row of
the judging table at every view and corner and on every mismatch seed for
the CMRR row, each edge's trust in its final value). Its reports,
`docs/sc_buffer_1p/numerics.md` and `docs/line_drive_5p/numerics.md`, name
their run and the main job they read; for each figure they print where its
difference took the largest share of the tolerance, both values there and
the share, and end "Study verdict: held". What the study chose:

- settling: maximum step 50 ps on ngspice's default solver (before: 20 ps).
  On one extracted transient (sc_buffer_1p pex/tt, one core) 20 ps took 45 s
  on the default solver and 37 s on KLU, 50 ps 17.5 s on the default solver
  and 15 s on KLU, 100 ps 7.7 s with settling_fall 0.09 % above the 5 ps
  figure; the study holds 50 ps against 12.5 ps at reltol 2.5e-6. KLU was
  chosen first: the study at commit 6e960d5 held it against the default
  solver at every view-corner of both designs (the same six printed
  digits); then, on line_drive_5p resized for its load to mid-supply, KLU
  failed the settling transient's first time step at sch/fs ("timestep too
  small") where the default solver ran, and the bench went back to the
  default solver (settling_klu 0).
- swing: a bounded search of 604 DC points (201 coarse, 201 medium, 101 in
  each of two fine sweeps), where the bench swept 10,001 and then 4,001
  points at reltol 1e-8. The coarse and medium sweeps, which only find where
  to look, run at the benches' reltol (1e-5); the two fine sweeps at 1e-7.
  The fine setting is 4 times each count, and 2.5e-8 for the fine sweeps.
  Tighter tolerances across the whole transfer were tried and failed: at
  2.5e-9 the unloaded sweeps of the extracted views met gmin-stepping
  failures at 5 of the 11 corners of sc_buffer_1p then, and with
  line_drive_5p's load to mid-supply the same at 4e-8 to 1e-7, in the high-gain
  middle of the transfer (pex/ss_m40, and pex/tt, pex/sf and pex/sf_m40 in a
  study run); the benches fail on such a line. With only the fine sweeps at
  the tighter tolerance, 1e-8 to 1e-7 ran clean at those corners.
- reltol 1e-5 for every other bench and the AC and noise points as they were
  (100 a decade open loop, 50 for the loop gain, 10 for CMRR, 20 for PSRR+
  and output impedance, 5001 noise points): the study holds each against 4
  times the points at reltol 2.5e-6.

The study found one fault of the bench itself: ngspice's `meas` rounds its
result to 7 significant digits ("Tool facts" below), so the settling drift,
a difference of two final values a few uV apart, came in steps of 0.0005
bands, and moved by one step between maximum steps of 20 and 50 ps (0.08002
and 0.07952 bands at sc_buffer_1p's first refinement round). The settling
bench now reads each final value in two parts (the value at the window, then
the rest from it), and the drift has its full precision.

What moved with the numerics (commit 0d0a757): the sizes in `sizes/*.tcl`
did not (byte for byte, both variants; line_drive_5p's changed later, with
its load's return, "line_drive_5p" below), nor did either layout (the GDS of both variants against those of
commit 3a2a2d4, layer by layer: 28 layers, none differs). `sizes/*.txt`, the
sizing flow's printed steps, changed in the refinement rounds' printed
figures only: the settling drift (now to its full precision; for example
sc_buffer_1p's last round 0.03273 against 0.0325 bands) and one settling
figure (29.14 against 29.13 ns); every rule the refinement applied, in every
round, is the same. The figures of the tables above and of line_drive_5p's
below come out the same to the digits printed there, except where named.

`make profile VARIANT=...` (`kosta profile`, `lib/profile.tcl`) reads the
records the last `make all` left (each command's and each worker's CPU time
in the `times.txt` of its run folder, each stage's in
`build/<variant>/profile/`) and prints the CPU seconds per stage, per view of
the benches and per bench with their shares, into
`docs/<variant>/profile.md`; a record that is missing or does not parse, or
a run folder written after the job's end, fails it. The committed profiles
are those of `make all VARIANT=...` at commit 6dbbe5b, the two variants side
by side on two cores each (`taskset -c 0,1` and `taskset -c 2,3`), every one
of the 15 corners in both views; each profile's head gives its wall and CPU
seconds (its run's record). The first profiles, at commit 0d0a757 with the
11 corners of then and each variant alone on two idle cores: sc_buffer_1p
205 s wall, 348 CPU-seconds; line_drive_5p 228 s, 388 CPU-seconds. Before,
at commit 3a2a2d4, `taskset -c 0,1 make all` (sc_buffer_1p) took 539 s wall
and 943 CPU-seconds on the same machine, and tests/flow.test's two main jobs
1168 s wall in that commit's `.ci/run`. The goals of 10 minutes
(sc_buffer_1p) and 12 minutes (line_drive_5p) on 2 cores were met with 3.4
and 3.8 minutes at 0d0a757, and are with the 15 corners (the profiles'
walls).

## line_drive_5p

The KOSTA requirements ("Release 2") name a second variant, line_drive_5p,
5 pF in parallel with 5 kOhm, and give it no table of limits. Its table is
printed against the rows of the specification for sc_buffer_1p as a
reference, headed "Reference only, gating nothing", with verdicts "ref met" /
"ref missed"; no row of it is recorded in `spec/met_rows.txt`, none is on the
unmet list, and its check passes unless its figures are stale or unnamed.
Every other gate (sizing, every bench at every corner in both views, the
mismatch runs, layout, DRC, LVS, extraction) is the same as for sc_buffer_1p
and gates CI (`tests/flow.test`).

Where the load resistor goes: to mid-supply. Every loaded bench places the
variant's load (`lib/sim.tcl`, `setup_text`): CL from out to vss, and a load
resistor from out to the level `load_return` of `spec/conditions.tcl`,
1.65 V, held by an ideal source of the bench (the load subcircuit), as a line
driver's load usually returns and as the Nested-Miller op-amp design report
returns its 5 kOhm (to half its supply, the section on DC levels with the
load connected). Until this change the resistor went to vss. Both were
measured once, on line_drive_5p's schematic with the sizes of that time
(every bench, one run folder each; a scratch run of this session, not
committed):

| figure | tt, to vss | tt, to 1.65 V | ss_125, to vss | ss_125, to 1.65 V |
|---|---|---|---|---|
| DC gain | 1836 | 2060 | 1234 | 1138 |
| unity-gain frequency | 80.7 MHz | 95.8 MHz | 61.7 MHz | 70.7 MHz |
| phase margin | 70.2 deg | 75.8 deg | 75.8 deg | 82.4 deg |
| 0.1 % settling | 35.9 ns | 40.3 ns | 48.8 ns | 55.6 ns |
| swing low / high | 0.350 / 1.091 V | 0.408 / 0.367 V | 0.488 / 1.606 V | 0.562 / 0.505 V |
| supply current | 694.1 uA | 694.1 uA | 693.9 uA | 693.9 uA |

To vss, the class-A output stage had to source the resistor's current at
every level from M8's fixed current, which capped the high side of the
swing 1.1 to 1.6 V under vdd; to mid-supply the swing is near symmetric,
and at the 0.6 V rest level the resistor's 210 uA flow into out from the
return source and M5 sinks them: vdd does not supply them. The choice is
mid-supply, and the three-stage option for this load will follow it. The
sizing flow takes the resistor's current at the rest level as
(vcm - load_return)/RL, -210 uA here: M8 carries ID5 minus it (an error if
that leaves M8 none), the supply counts M8's current, and RL enters the
second stage's gain (gm5/(gds5+gds8+1/RL)) as before.

Parameters (`variants/line_drive_5p.tcl`): load_c 5 pF, load_r 5 kOhm (to
mid-supply), Cc 0.5 pF, current budget 700 uA (the same as sc_buffer_1p,
under the reference supply row), l_min its default. Of Cc 0.5 and 1 pF tried
at 700 uA with the load to vss (`kosta size` on scratch copies of an earlier
state of the flow), 0.5 pF gave the higher unity-gain frequency at the worst
refinement corner (60 against 38 MHz) at about the same DC gain; it was not
tried again with the load to mid-supply.

Run: `make all VARIANT=line_drive_5p` at commit 6dbbe5b (`taskset -c 2,3`),
every corner of the set (15) in both views, 30 mismatch runs:

| row (sc_buffer_1p's, as a reference) | reference limit | sch/tt | pex/tt | worst (view/corner) | verdict |
|---|---|---|---|---|---|
| DC gain | at least 5000 V/V | 2589 | 2588 | 1653 (pex/sf_125) | ref missed |
| phase margin | at least 60 degrees | 73.8 | 70.4 | 63.7 (pex/ff_125) | ref met |
| unity-gain frequency | at least 100 MHz | 92.3 | 81.6 | 60.7 (pex/fs_125) | ref missed |
| 0.1% settling | at most 40 ns | 27.5 | 26.3 | 37.7 (sch/ss_125) | ref met |
| supply current at 3.3 V | at most 750 uA | 694.1 | 694.0 | 694.5 (sch/ff_125) | ref met |
| DC CMRR | at least 60 dB | 77.7 | 77.8 | 71.3 (sch/sf_125); mismatch runs: least 72.4 (seed 18) | ref met |
| PSRR+ at DC / 50 kHz | above 60 / 40 dB | 101.5 / 101.2 | 101.4 / 100.9 | 91.0 / 91.1 (sch/sf_125) | ref met |
| noise | under 400 uV rms | 247.2 | 238.7 | 274.2 (sch/ff_125) | ref met |
| settling (stretch) | under 15 ns | 27.5 | 26.3 | 37.7 | ref missed |
| swing low / high (stretch) | within 0.3 V | 0.332 / 0.347 | 0.332 / 0.347 | 0.442 (pex/sf_125) / 0.496 (sch/ff_125) | ref missed |

The sizing with the load to mid-supply (`sizes/line_drive_5p.txt`): M8's
share of the budget for the resistor went to the stages (M1/M2 43.6 um in 4
fingers, M3/M4 11 um, M5 94 x 1 um in 5 fingers, M7 9 units, M8 59 units of
4.4 x 1.5 um, M9 468.8 x 10 um, Rz 1 x 18.3 um, Cc 18.3 x 18.3 um); the
refinement ran its 8 rounds and gave up the DC gain (a longer pair or
mirror would raise the first stage's gain less than 1.1 times), the
unity-gain frequency (the budget spent, the phase margin without 4 degrees
to spare over its aim) and the settling aim of 34 ns (its change did not
move it).

Mismatch runs (30, seeds 1 to 30, as for sc_buffer_1p): offset mean
0.381 mV, sigma 1.458 mV, least -1.924 mV (seed 15), greatest 3.761 mV
(seed 9); DC CMRR least 72.36 dB (seed 18), greatest 82.20 dB (seed 3).
Systematic offset 0.347 mV at pex/tt (0.308 to 0.461 mV over the set). Loop
crossover in the gain of -1: 27.9 to 52.1 MHz; gain margin 15.5 to 19.5 dB;
the resistive-network phase margin 55.7 to 73.5 degrees (labelled, gates
nothing). DRC 0 violations, the matching check passes (pair D M1 M2 M2 M1
M1 M2 M2 M1 D, load D M3 M4 M4 M3 D), LVS "Circuits match uniquely" with no
property errors and every device's unit count equal to its ng; block
246.30 x 64.94 um = 15994.7 um^2 (against the layout before the matched one,
`spec/layout_before.tcl`: -20.4 %); inp 15.26 fF against inn 14.13 fF; the
pair's routes 25.63 against 22.03 um (`docs/line_drive_5p/layout.png`).

What the generator reaches into this load at 700 uA (supply 694 uA): a DC
gain of 1653 to 3270 and a unity-gain frequency of 60.7 to 116.1 MHz over
the set, with the phase margin at least 63.7 degrees and the 0.1 % settling
at most 37.7 ns; neither the 5000 of DC gain nor the 100 MHz at every
corner of the reference rows. The second stage's gain is capped near
gm5 RL, and the first stage's by the mirror and the pair's length guards.
The nested-Miller option of a later release is aimed at this load.

## The family sweep

`make family` (`tclsh bin/kosta family`, `lib/family.tcl`) runs the
generator over a grid of loads (`spec/family.tcl`): CL 0.5, 1, 2, 5 and
10 pF, each without and with 5 kOhm to vss, Cc and the current budget held
at sc_buffer_1p's values (0.39 pF, 700 uA) so that only the load changes.
Each point is sized by the sizing flow (reference mode: the point has no
specification of its own) and every bench is run at the typical corner on
its schematic; its figures are held against every row of the
specification for sc_buffer_1p as a reference. The report,
`docs/family/family.md` with one PNG (unity-gain frequency, phase margin, DC
gain and supply current against CL), names the run that made it, says which
points meet the sc_buffer_1p rows at tt and which do not, and why (the
aims the sizing gave up, with its reason, or a bench that failed). Not run
for the family: layout, DRC, LVS, extraction, the other corners and the
mismatch runs; a point meeting every row at tt is not signed off.
`make family POINTS="cl1p_rnone"` runs the named points only and writes
into `build/family/`, never over the committed report; `tests/family.test`
runs that point in CI and holds its sizes equal to `sizes/sc_buffer_1p.tcl`
(the same inputs), and holds the committed report to the grid.

In the committed report (its header names the command and the commit,
3848e3e: the swing measured with the load, the load resistor returned to
mid-supply), the points without a resistor meet every binding row at tt up
to 2 pF; at 5 and 10 pF the unity-gain frequency and the settling fall short
within the 700 uA budget. With 5 kOhm to mid-supply no point reaches the DC
gain of 5000 (the second stage's gain is capped near gm5 RL); the
unity-gain frequency stays above 100 MHz up to 2 pF and falls under it at 5
and 10 pF. One point, cl5p_r5k, draws 704.3 uA at tt, over its 700 uA
current budget (the sizing gave that aim up: its last change did not move
it; the budget is a generator parameter, the supply row's 750 uA is met).

## The generator's parameters

A variant file (`variants/NAME.tcl`) holds the variant's use and the
generator's parameters, nothing the generator can compute. Each parameter has
a kind, a default, a unit and an allowed range, as data in one place
(`spec/parameters.tcl`); `lib/params.tcl` fills in the defaults and checks
every value before any stage clears or writes anything (the shape of the
kit's Magic device generators: defaults, check, draw). These are the
generator's inputs, not limits: the limits are the specification's.

| parameter | default | unit | allowed | what |
|---|---|---|---|---|
| use | none (required) | - | one non-empty line | what the variant is for |
| load_c | none (required) | F | 0.5 to 10 pF | load capacitance from out to vss (the family sweep's span) |
| load_r | none (no resistor) | Ohm | 1 kOhm to 1 GOhm, or none | load resistance from out to vss |
| cc | none (required) | F | 6.32 fF to 1.355 pF | Miller capacitor, one square cap_cmim: the capacitance of the kit generator's smallest and largest squares (2 and 30 um), at the constants of `tables/passives.txt` |
| l_min (L) | 0.45 um | um | 0.45 to 10 um | the shortest gate length the flow may give any transistor: the lengths valid for both hv models, read from the kit's `sg13g2_moshv_parm.lib` |
| current_budget | 700 uA | A | 100 uA to 1.5 mA | supply current the sizing may spend, reference and load-resistor current included |
| pins | none | - | `{DEVICE {w W l L nf NF} ...}` | device sizes pinned by hand |

A value of the wrong kind (not a plain decimal number, a word where a number
goes), out of its range, missing where there is no default, or a key the
generator does not know is an error that names the variant file, the
parameter, the value and the allowed range, for example
`variants/x.tcl: parameter load_c = 20e-12 F is outside the allowed range
(allowed: 5e-13 to 1e-11 F)`; a file that is not valid Tcl (unbalanced
braces) is named with Tcl's reason. `build/` and `sizes/` are left as they
were (`tests/params.test` snapshots both around `kosta size` and `kosta all`
for each of the 23 cases in `tests/cases/variants/`).

Sizes are checked against the kit wherever they are read (a pin of a
variant file, a `sizes/` file): MOS l within the model's valid L range (nmos
0.45 to 10 um, pmos 0.40 to 10 um, read from the kit's model file), each
finger w/nf at least the model header's smallest W (0.30 um), nf a whole
number of at least 1; rppd and cap_cmim within the kit generator's limits. A
negative width, nf 0 or L = 0.01 um is refused naming the file, the device and
the key before ngspice or Magic runs. Not checked: the header's largest W,
10 um. It is read (`kosta::tables::valid_widths`) but the sizing flow draws
fingers up to 20 um (30 um for M9; `finger_max` and `bypass_finger` in
`spec/sizing.tcl`), and sc_buffer_1p has fingers of 11.5 to 27.9 um (M1, M5,
M7, M8, M9), so such fingers lie outside the range the kit states for its
models; holding them to it changes the finger counts and the layout of both
variants, and is left to the layout work that draws unit fingers.

A pin: `pins {M9 {w 300 l 10 nf 10}}` in the variant file keeps that size
whatever the flow computes; `kosta size` prints it among the parameters and
after the refinement (which simulates with it in place), and the sizes file
marks the line `;# pinned`.

## The bias-node bypass

The gates of M6, M7 and M8 (net ibias) were held only by the 10 uA diode M6.
An output step pushes charge into that node through M8's gate-drain
capacitance and the layout's coupling; M6 drains it with a time constant of
about Cgg(M6+M7+M8)/gm(M6). Measured on the bench-chosen design of an earlier
stop (1.85 pF / 33 uS = 56 ns, read from the operating point of the
schematic at tt), with the settling bench: the bias node dipped by 4 mV and
the output crept in with that time constant; 0.1 % settling 35.8 ns
(schematic) and 57 ns (extracted), and on the extracted view the final value
moved by 0.12 bands between 200 and 400 ns, so the bench refused it.

The cure is M9, an sg13_hv_pmos used as a capacitor (gate on ibias; source,
drain and body on vdd; inverted, about 3.5 fF/um^2 at L 10 um by the gm/ID
tables). It holds the node: the dip shrinks with the total capacitance, and
the output error it causes with its square (the loop suppresses a slower
error more). On the bench-chosen design, runs of the settling bench on the
schematic at tt for M9 widths of 120, 200, 300 and 400 um (L 10 um) gave a
final-value move of 0.091, 0.060, 0.038 and 0.026 bands. In the layout the
ibias track runs beside vdd in the routing channel, away from out
(`quiet_nets` in `lib/topology.tcl`): on the extracted view that took the
move from 0.088 to 0.080 bands at 200 um. Two other cures were tried then and
not taken: shorter M6, M7 and M8 (the node recovered faster but dipped
further: 513 uV against 266 uV of output error 40 ns after the edge), and a
lower-impedance bias (an internal current multiplier, tens of uA more).

M9 is now sized by the sizing flow (step 7 below): its gate capacitance is
`bypass_ratio` (5) times that of M6+M7+M8, and the refinement multiplies the
ratio by 1.5 while the schematic's final value moves by more than 0.04 bands
between one and two windows at any refinement corner (the extracted view
moved about twice the schematic's). For sc_buffer_1p it took two such steps:
0.079, 0.052 and 0.032 bands at ratios 5, 7.5 and 11.25 (390.6 x 10 um); the
extracted view then moved at most 0.048 bands (pex/ff_m40, `make all`).

## How the sizes are made (sizing as code)

`kosta size VARIANT` (`make size`; the first stage of `make all`) is the
two-stage sizing flow of the Two-stage Miller op-amp design report, section 4
("Selection of Initial Design Parameters") and section 5 ("Modifications to
Meet Specs"), in Tcl (`lib/size.tcl`, namespace `kosta::size`), on data
measured from this kit. None of the report's own figures (its 270 nm length,
0.8 and 7 uA/um, 15 and 100 uS/um) enters it. It prints every step with its
inputs and outputs and writes `sizes/VARIANT.tcl` (the sizes) and
`sizes/VARIANT.txt` (the printed steps); both are committed.

Where the sizes live: the variant file (`variants/sc_buffer_1p.tcl`) holds
the generator's parameters only ("The generator's parameters" above); the sizes are the
flow's output in `sizes/`, which the netlist and layout stages read. They are
committed, so that a reader sees the sizes and the steps that made them
without running anything, and `tests/flow.test` holds the files the main
job writes against the committed ones: the same inputs give the same sizes,
and a change of the flow or its inputs shows as a change of `sizes/`.

Data the flow reads (`make tables` regenerates both; `tests/tables.test` and
`tests/passives.test` regenerate them and compare with the committed copies,
within 0.5 % and 0.1 %):

- `tables/sg13_hv_nmos.txt`, `tables/sg13_hv_pmos.txt`: DC sweeps of VGS
  (`benches/gmid_sweep.spice`, W 10 um, one finger, mos_tt) at -40, 27 and
  125 C, VDS 0.6, 1.0, 1.65 and 2.7 V, L over the models' validity range
  (read from the kit's `sg13g2_moshv_parm.lib`: nmos 0.45-10 um, pmos
  0.40-10 um); per row ID/W, gm/W, gm*ro, transit frequency, Cgg/W and VGS
  at the inversion levels gm/ID = 2 to 20 S/A.
- `tables/passives.txt`: rppd sheet and end resistance (W 1 and 2 um; at
  res_typ 256.9 ohm/sq and 70 ohm for W 1 um) and cap_cmim capacitance per
  area and perimeter (1.5 fF/um^2, 40 aF/um at cap_typ), fitted to ngspice
  runs (`benches/passives.spice`) at the typical and the slow and fast
  sections.

The steps (choices with their reasons in `spec/sizing.tcl`; they are the
designer's settings, not limits):

1. Lengths: A0 aimed at = the DC gain row x 2; equation (1), A0 = (gm*ro/2)^2,
   asks gm*ro >= 2*sqrt(A0) = 200 of every device. The pair (gm/ID 7, VDS
   0.9 V) and the mirror (gm/ID 4, VDS 1.0 V) get the shortest table length
   that reaches it; the current sources M6/M7/M8 the longer of that and the
   length whose Early voltage keeps the mirror error from VDS8 - VDS6 under
   1 %.
2. First stage: equation (13), wu = gm1/Cc, for a crossover of 1.4 x the
   unity-gain frequency row; ID1 = gm1/(gm/ID), W1 = W2 = gm1/(gm/W),
   I7 = 2 ID1, W7 and W3 = W4 from ID/W.
3. Pole pair: the model A0 wp1 wp2/((s+wp1)(s+wp2)) (`lib/model.tcl`) with
   wp1 = gain-bandwidth/A0 and wp2 chosen for 75 degrees in the loop the
   gain of -1 closes (beta 1/2, H/(2+H)); equation (9), wp2 = gm5/CL with the
   load and the network's 0.5 pF, gives gm5.
4. Second-stage length: the longest table length whose M5 (sized for gm5) has
   a gate capacitance of at most 0.8 x Cc, so that equation (9)'s assumption
   (a small first-stage output capacitance) holds; equations (10), (11), (12)
   and (18) give W5, ID5, W8 and W6 (the 10 uA reference). The supply current
   must lie within the variant's current budget.
5. DC gain: A1 = gm2/(gds2+gds4) and A2 = gm5/(gds5+gds8) from the tables
   (with equal devices each is the report's gm*ro/2); the pair is lengthened
   until A1*A2 reaches the aim.
6. Rz = 1/gm1 (equation (19)) drawn as rppd, Cc drawn as a square cap_cmim,
   from the measured constants.
7. The bias bypass M9 (above).
8. Bias mirror in unit devices: M6, M7 and M8 are built from one unit device,
   M6's finger (W6 fingered as the other devices are). M7 and M8 each get a
   whole count of it, n = round(W/W6 x nf6), at least 1, so every mirror
   ratio is a count of identical units (sc_buffer_1p: 10 and 47 units of 4.4 x
   1.5 um, from W7/W6 = 9.80 and W8/W6 = 47.22). The step prints the counts
   with the unrounded ratios, and the refinement simulates these sizes (its
   netlist is made from them). A pinned M7 or M8 whose fingers are not the
   unit is an error naming the device and the nearest whole-unit sizes. The
   layout draws each of M6, M7, M8 with unit fingers.

Then the refinement (section 5 as code): every bench on the schematic at tt,
ss_125 and ff_125 (the worst corners of every binding row on the bench-chosen design), each binding row's worst figure held against an aim tighter than
its limit (DC gain x 1.05, unity-gain frequency x 1.25, phase margin + 6
degrees, settling x 0.85, supply current x 0.97, CMRR + 6 dB; the
differences measured between those schematic corners and the other views
and corners), and the settling drift against 0.04 bands. One rule a round,
in the order supply current (scale gm5), phase margin (Rz x 1.25), DC gain
and CMRR (the pair one length step longer), unity-gain frequency (gm1 by the
shortfall), drift and settling (bypass ratio x 1.5); at most 8 rounds, a
count. A missed aim after the last round, or a row without a rule, is an
error that names the row and the figure reached, and nothing is written; so
is a specification the steps cannot reach (a DC gain beyond the tables'
longest length, a current budget that does not hold the reference branch or
the sized currents, a budget above the supply-current row):
`tests/size.test` runs each on a copy and checks that `sizes/` is unchanged.

For sc_buffer_1p (`make size`, `sizes/sc_buffer_1p.txt`): the pair went from
0.6 to 1 um in step 5, and the refinement raised Rz from 2.9 to 5.7 kOhm in
three rounds (phase margin at ff_125 59.4, 62.0, 64.7, 67.1 degrees; the
larger Rz moves the Miller network's left-half-plane zero down, which adds
phase and lifts the open-loop crossover to 139 MHz at the worst corner) and
the bypass ratio twice; every aim was met after round 6. Sizes: M1/M2 46/1
um (4 fingers), M3/M4 11.4/3 (2), M5 67.6/1.2 (4), M6 4.4/1.5 (the unit), M7
44/1.5 (10 units), M8 206.8/1.5 (47 units), M9 390.6/10 (14), Rz rppd 1 x
21.9 um, Cc 16.1 x 16.1 um. The input pair is PMOS, because the benches' 0.6 V
common mode is below what an hv NMOS pair can take.

Model against simulation, the score of the flow (`make size`, last round,
schematic; not a gate):

| figure | model | simulated, tt | simulated, worst of tt / ss_125 / ff_125 |
|---|---|---|---|
| DC gain | 11040 | 9901 | 5355 (ss_125) |
| unity-gain frequency | 132.2 MHz | 197.1 MHz | 139.4 MHz (ff_125) |
| phase margin, gain of -1 | 75.0 deg | 72.9 deg | 67.1 deg (ff_125) |
| 0.1 % settling | 9.1 ns | 23.1 ns | 29.2 ns (ss_125) |
| supply current | 583.3 uA | 583.3 uA | 583.7 uA (ff_125) |

The model's figures are those of the sizes it is given: A0 from the tables
at the design's lengths and currents, the dominant pole from the
gain-bandwidth gm1/Cc (equation (13)) and that A0, the second pole gm5/CL.
(Before the variant family, the model took its dominant pole from the A0
aimed at rather than the A0 reached; with a load resistor, whose A0 falls
far short of the aim, that put the predicted crossover four times under the
simulated one. For sc_buffer_1p it read 144.4 MHz and 73.6 degrees; the
sizes were not changed by it: the model informs no step.) The model is 27 C
and typical; it has no zero and no third pole, no slewing and no bias-node
tail. The gain is 11.5 % high (the tables' VDS are estimates); the crossover is
33 % low because the refined Rz puts a left-half-plane zero below the
crossover; the settling is 2.5 times short (the measured edge is set by the
bias-node tail and the zero, which the two-pole model does not have).

### A load resistor, the L parameter, and variants without a table of their own

- Load resistor (load_r): the resistor's DC current at the 0.6 V rest level
  of out (vcm/RL, 120 uA at 5 kOhm) is added to M8's current (equation (12)
  becomes ID8 = ID5 + vcm/RL) and to the supply current, and the second
  stage's gain is gm5/(gds5+gds8+1/RL) in step 5 and in the model.
- L (l_min): every length rule picks from the tables' lengths at or above
  it (steps 1, 4, 5 and the refinement); the default is the models' shortest
  common length, so sc_buffer_1p's sizes did not change with it.
- A variant with a specification table of its own (`spec/VARIANT.spec`:
  sc_buffer_1p) is sized as above: every aim must be met, or the flow fails
  and writes nothing. A variant without one (line_drive_5p, the family
  points) is sized against the reference rows (`reference_table` in
  `spec/parameters.tcl`, sc_buffer_1p's) with the same steps, aims and rules,
  and these differences, each a choice in `spec/sizing.tcl` with its reason:
  - step 3b: where the crossover aimed at asks more current than the budget,
    the crossover is scaled down until the sized currents fit (a count of
    rounds); the supply aim of the refinement is the variant's own budget;
  - step 5 and the DC-gain rule lengthen the pair or the mirror, whichever
    raises the first-stage gain more, only while one length step raises it
    by at least 1.1 x, the pair's gate capacitance stays at most 0.2 x Cnet
    (it divides the feedback factor of the gain of -1) and the mirror's
    pole stays at least twice the crossover gm1/Cc (its doublet would give
    the settling a slow tail);
  - the phase-margin rule raises Rz only while the zero of Rz and Cc stays
    at or above the loop crossover;
  - with the budget spent, the unity-gain-frequency rule moves current from
    the second stage to the first while the worst phase margin stands 4
    degrees over its aim;
  - an aim whose rule cannot act is given up; a change that did not move
    its row toward the aim, or that made an earlier row of the rules' order
    (a higher priority: supply, phase margin, DC gain, CMRR, unity-gain
    frequency, drift, settling) miss its aim, is undone and its row given
    up; the flow stops when every aim is met or given up, or after its count
    of rounds, and writes the sizes with the aims not reached, each with its
    best figure and the reason (`sizes/line_drive_5p.txt`).

  `tests/size.test` runs this bookkeeping on canned figures (the
  simulation replaced in the test's interpreter): a change that did not help
  is undone, a change that cost the phase margin is undone, a round that
  meets every aim changes nothing; and each guard just inside and just past
  its value. The same flow on sc_buffer_1p's parameters gives sc_buffer_1p's
  sizes (`tests/family.test`, the family point cl1p_rnone).

### The proof (KOSTA requirements, "Release 1")

`make proof` runs the report's pole pair through the Tcl model: wp1 = 2 pi
80 kHz, wp2 = 2 pi 1600 MHz, A0 5000 (the report's DC gain requirement in
section 4; the report does not print the A0 of its MATLAB model).
`tests/model_scipy.py` evaluates the same model with its own code
(scipy.signal: freqresp with a brentq root, the unwrapped phase, step on a
dense grid); `tests/model.test` holds the two within 0.1 % on this pair and
seven others (the poles swapped in order, a second pole below the crossover,
other A0 and beta), and fails a factor of 2 in either pole.

| figure | report, section 4 | Tcl model | scipy |
|---|---|---|---|
| crossover, beta 1 | 388 MHz | 388.69 MHz | 388.69 MHz |
| phase margin, beta 1 | 75 degrees | 76.36 degrees | 76.36 degrees |
| crossover / phase margin, beta 1/2 (the gain of -1) | not printed | 198.48 MHz / 82.95 degrees | the same |
| 0.1 % settling of H/(2+H) | not printed | 4.818 ns | 4.818 ns |
| 2 % settling of H/(2+H) | 2.8 ns ("settling time", band not named) | 2.784 ns | 2.784 ns |

Tcl and scipy agree within 1.4e-9. Against the report, each figure held to
the precision it is printed to (half a unit of its last digit: 388 +/- 0.5
MHz, 75 +/- 0.5 degrees; `spec/proof.tcl`, printed by `make proof`): the
crossover, 388.69 MHz, is 0.19 MHz outside and misses; the phase margin,
76.36 degrees, is 0.86 degrees outside and misses. Both stand on the unmet
list with three recorded attempts (`kosta proof`, each held against scipy in
`tests/model.test`): A0 5000 (the report's DC gain requirement) gives 388.69
MHz and 76.36 degrees; A0 4990.57, chosen for the printed crossover, gives
388.00 MHz and 76.38 degrees; A0 5552.44, chosen for the printed phase
margin, gives 429.04 MHz and 75.00 degrees. The crossover is 0.18 % above the
printed 388 MHz at A0 5000. The phase margin is 76.36 degrees, not 75:
with these two poles the phase margin follows from the crossover alone
(180 - atan(fc/80 kHz) - atan(fc/1600 MHz)), and at the printed 388 MHz it is
76.38 degrees, so no A0 gives both printed figures with this model; the
report does not print its MATLAB model, and the 1.4-degree difference was not
traced further. The report's 2.8 ns settling time is the 2 % settling of the
closed loop (2.784 ns; 2 % is the default band of MATLAB's stepinfo); the
0.1 % settling of the same model is 4.818 ns. Neither side was adjusted to
match the report.

### The bench-chosen design (record)

Before the sizing flow, the sizes were chosen from runs of this project's
benches (the previous stops; scratch copies, not committed): M1 to M8 from
open-loop runs, then Rz, Cc and M9 at tt on both views:

| Rz (rppd, w x l um) | Cc (um) | phase margin sch / pex | unity-gain frequency pex | settling pex |
|---|---|---|---|---|
| 1 x 12 | 15 x 15 | 64.5 / 59.7 degrees | 118.7 MHz | 17.1 ns |
| 1 x 16 | 15 x 15 | 67.6 / 62.3 degrees | 137.3 MHz | 17.3 ns |
| 1 x 20 | 16 x 16 | 74.8 / 69.4 degrees | 157.6 MHz | 21.8 ns |

(M9 200 x 10 um in the first two rows, 300 x 10 um in the last.) That design
(M1/M2 48/1, M3/M4 12/3, M5 84/1.2, M6 4/2, M7 40/2, M8 240/2, M9 300/10,
Rz 1 x 20, Cc 16 x 16) is what the aims' margins and the choices' reasons in
`spec/sizing.tcl` refer to as "the bench-chosen design".

## How it is laid out

| folder | what |
|---|---|
| `bin/kosta` | tclsh entry: `kosta size\|netlist\|sim\|layout\|drc\|match\|lvs\|pex\|check\|all\|unmet VARIANT`, `kosta mc VARIANT`, `kosta tables`, `kosta proof`, `kosta family ?POINT ...?`, `kosta profile VARIANT`, `kosta study VARIANT` |
| `lib/` | one Tcl file per stage: `topology` (the circuit as data), `tables` (gm/ID tables), `passives` (rppd and cap_cmim constants), `model` (the two-pole model), `params` (the generator's parameters: defaults and check), `size` (the sizing flow), `netlist`, `sim`, `mc`, `layout`, `drc`, `match` (the matching check), `lvs`, `pex`, `layout_figures` (the check's layout figures and the layout's PNG), `spec` (the check), `unmet`, `family` (the family sweep), `flow`, `profile` (the main job's CPU time), `study` (the convergence study of the benches' numerics) |
| `layout/` | Magic Tcl: `primitives.tcl` (the drawing: via stack, track and drops, kit devices, the unit finger row with its dummies, the guard ring, pins), `two_stage.tcl` (the op-amp's placement: which group goes where), `primitive_cells.tcl` (one test cell per primitive); KLayout Python: `check_matching.py` (the matching check on the GDS), `render_layout.py` (the GDS drawn to a PNG with the kit's layer names) |
| `variants/` | one file per variant: its use and the generator's parameters (`spec/parameters.tcl`) |
| `sizes/` | the sizing flow's output per variant: the sizes (`.tcl`) and the printed steps (`.txt`), committed |
| `tables/` | the gm/ID tables of sg13_hv_nmos and sg13_hv_pmos and the passive constants, written by `make tables`, committed |
| `spec/` | the specification table per variant that has one, the generator's parameters and the reference table (`parameters.tcl`), the figures without a row (`figures.txt`), bench conditions and corners (`conditions.tcl`), the sizing flow's choices (`sizing.tcl`), the family sweep's grid (`family.tcl`), the block's size before the matched layout (`layout_before.tcl`), the record of met rows, the not-built list |
| `docs/family/` | the family sweep's report (`family.md`, `family.png`), written by `make family` |
| `docs/<variant>/` | the variant's report folder: `layout.png`, written by the layout stage of `make all`; `profile.md` (`make profile`); `numerics.md` (`make study`) |
| `benches/` | ngspice decks; `kosta sim` copies each into a run folder with `setup.spice`, `dut.spice` and the kit's `.spiceinit`, where `ngspice -b <bench>.spice` reruns it by hand |
| `tests/` | tcltest files, `run.tcl` (the runner), `faults/` (planted patches), `cases/` (test inputs written for this project: the ideal op-amp, the independent decks, the DRC case at the rule) |
| `build/` | run folders (not in git): `build/<variant>/<stage>/` |

## What each gate runs, and what it does not run yet

- **Sizing** (`kosta size`, the main job's first stage): the steps and the
  refinement above. It fails when an aim is still missed after its count of
  rounds, or when a step cannot reach the specification; it then writes
  nothing, and the later stages of the main job run on `sizes/` as it was
  (the job fails).

- **Netlist**: writes the `.subckt` with pins `inp inn out vdd vss ibias`. The
  block holds kit devices only; the 10 uA reference, the supply and the load are
  the benches'.
- **Simulation** (`kosta sim`): every bench at every corner of the set, one
  worker process per corner in its own run folder (`build/<variant>/sim/<view>/<corner>`),
  as many at once as the machine has cores (`JOBS=N` caps them), one thread
  per ngspice run, each bench at the numerics of `spec/conditions.tcl`
  ("Bench numerics and cost" below; the settling bench on KLU, every other
  on ngspice's default solver). Each command's CPU time goes to its run
  folder's `times.txt`, which `kosta profile` reads. `CORNERS="tt ff_125"` runs a subset (the tests that are not
  about corners do that, to share CI time); the check then fails every
  recorded row at a corner left out, as not measured. The benches: `op` (supply current: all current from vdd, the reference
  branch included), `ac_open_loop` (DC gain, unity-gain frequency),
  `loop_gain` (phase margin, crossover and gain margin by Tian's double
  injection in the gain of -1; the same with the resistive network, labelled),
  `settling`, `ac_cmrr`, `ac_psrr`, `zout`, `noise`, `swing`, `offset_sys`
  (input-referred systematic offset: no mismatch, signed inp - inn). A bench fails when
  a figure it owes is missing or not a number, or when its log holds a line
  that shows ngspice failed (error, failed, singular matrix, timestep too
  small, aborted, fatal, no convergence, gmin or source stepping failed; the
  same check on every bench and view). A failing bench leaves its figures out and the others still run. The
  operating point starts with gmin stepping (`.options noopiter`): for some
  sizes ngspice's first direct attempt met a singular matrix at the Rz-Cc node
  before gmin stepping recovered the same operating point, and such a line now
  fails the bench. Each figures file records the netlist it was made from,
  `spec/conditions.tcl` and every bench deck, each with its CRC-32; a figure
  whose netlist, conditions or deck changed since is refused (stale). A corner whose section the kit lacks is refused before any
  bench runs.
- **Mismatch** (`kosta mc`, also in the main job): the 30 seeds of
  `spec/mismatch.tcl` at mos_tt_mismatch (with res_typ_mismatch and
  cap_typ_mismatch), 27 C, schematic view, split among workers, one ngspice
  run per seed (`benches/mismatch.spice`: `setseed N`, `reset`). Per run: input
  offset and DC CMRR. A seed that is missing, twice there, not a number, whose
  log shows a failure or whose runs were made from another netlist, other
  conditions or another `mismatch.spice` (CRC-32 of each in `runs.txt`)
  fails the summary; the count never shrinks.
- **Specification check** (`kosta check`): for a variant without a table of
  its own (line_drive_5p), the same table against the reference rows, headed
  "Reference only, gating nothing", with "ref met" / "ref missed"; a row of
  such a variant recorded in `spec/met_rows.txt` fails the gate. For
  sc_buffer_1p: every row of `spec/sc_buffer_1p.spec`
  (six binding, six stretch terms) against every measured figure at every
  view and corner (and the CMRR row against the least CMRR of the mismatch
  runs): per row the typical figures, the worst figure with the view and
  corner that made it, its margin and the verdict; then every row at every
  corner of each view, the datasheet MIN / TYP / MAX of every figure with where
  each was found, the mismatch figures with their seeds, and the bench
  conditions. A binding row recorded in `spec/met_rows.txt` that is missed or
  not measured fails; so does a figures file made from another netlist than
  the view's current one (or from one that is gone), under another
  `spec/conditions.tcl` or by another deck, and a figure that neither
  table names. A figure is converted to the row's unit and rounded to 12
  significant digits, so 40e-9 s is judged at 40 ns. Each stage deletes, when
  it starts, the outputs that it makes stale (`lib/flow.tcl`), so figures of an
  earlier run are never judged after a stage failed. Then the layout
  figures, headed as gating nothing (`lib/layout_figures.tcl`): the block's
  area (the outer substrate ring, from the layout log) and its change against
  `spec/layout_before.tcl`, the capacitance of stage1, mirror, inp, inn and
  tail from the capacitance-only extraction (every capacitor on a net counted
  in full, split into to vss, to vdd and to other nets), inp against inn, and
  the pair's route lengths; an input that is missing or does not parse fails
  the check.
- **Layout** (`kosta layout`): `layout/two_stage.tcl` places the matching
  groups of `lib/topology.tcl` (data: pair {M1 M2}, load {M3 M4}, bias {M6 M7
  M8} with the bypass M9, second {M5}, miller {Rz Cc}) and
  `layout/primitives.tcl` draws them. Upper row, above the routing channel:
  the input pair as one row of unit fingers (one kit-generated single-finger
  hv PMOS cell, every finger an instance of it) in the pattern D ABBA ... ABBA
  D (A = M1, B = M2; D a dummy: gate, source and drain on vdd), every finger
  with its drain on the left, the drains and the shared tail on three Metal3
  straps across the row (M1's drain, tail, M2's drain: the two drains
  symmetric about the tail, each strap over the whole row), one Metal3 bus per
  gate net below the row with a Metal2 stub from each finger's gate contact,
  inside one n+ guard ring in the n-well (vdd, contacted along its whole
  length); then M6, M7 and M8, each a kit device with its own n+ ring, every
  finger of each the unit device (M6's finger: the sizing flow counts units).
  Lower row: the load mirror as D ABBA D of unit hv NMOS fingers (A = M3, B =
  M4, dummies on vss, one gate bus: both gates are on mirror) inside one p+
  substrate ring (vss); M5 with its own p+ ring; Rz and Cc side by side (the
  Miller strip from stage1 to out, beside the second stage); the bypass M9
  at the far end. Every terminal is brought to its net's Metal3 track in the
  channel by a Metal4 drop, ibias beside vdd (away from out; the capacitance
  between ibias and out in the RC extraction of sc_buffer_1p is 16.1 fF,
  against 15.1 fF on the layout before: M9, whose gate is ibias, now sits at
  the lower row's far end beside Cc); the internal
  nets carry labels (tail, mirror, stage1, rzcc), the six pins are ports in the
  netlist's order, and a p-tap substrate ring tied to vss surrounds the block.
  The dummies are in the netlist too (lines `XDpair` and
  `XDload`: every terminal on the well's supply, no current), so that LVS
  compares what is drawn. The route of the pair inside its row: inp and inn
  each one Metal3 bus over the whole row (equal lengths), with Metal2 stubs of
  different length (the inp bus lies one bus pitch further out: 12.0 um of
  stubs against 8.4 um on sc_buffer_1p); the drains' straps are equal. The
  layout log prints each row's pattern, each finger's place and these route
  lengths. Two placement rules came with line_drive_5p: a gate drop's Metal2
  pad on a gate bar either overlaps the generator's Metal2 "ears" around each
  finger's gate contacts or keeps M2.b (0.21 um) from them, and where another
  drop takes the straight drop of Rz's near end, that end runs on Metal3 out
  of the resistor's ring on the left, as the far end does on the right.
  Each primitive has a test cell (`layout/primitive_cells.tcl`) that the kit's
  KLayout DRC passes with 0 violations and that `tests/layout.test` reads
  back from the GDS.
- **Matching check** (`kosta match`, in the main job after DRC): 
  `layout/check_matching.py` (KLayout Python on the GDS, run by
  `lib/match.tcl`) finds every finger of the common-centroid groups (pair and
  load) by its gate and source/drain nets, named from the top cell's labels,
  and groups the fingers into rows. For each group it judges five terms:
  fingers (every device has fingers of one size, as many as the sizes state),
  centroid_x and centroid_y (the devices' mean channel centres differ by less
  than one 0.005 um grid step), orientation (every finger has its source on
  the same side) and dummies (every row starts and ends with a dummy finger
  on the group's supply). A missing, empty or unreadable GDS, a missing top
  cell or an unlabelled net fails the check, as does any line of its output
  that the flow does not understand. The guard rings are not checked by a
  script yet (on the unmet list).
- **DRC** (`kosta drc`): the kit's `run_drc.py` with the main deck, the extra
  rules and the antenna rules, `--mp=1`, one KLayout thread (`--density_thr=1`: with two, KLayout once crashed in a worker thread of the extra rules). Density is not run: it belongs to a
  finished tile, and the gate prints that. It passes only on a complete report
  that shows all three parts, with 0 violations, after `run_drc.py` exited 0;
  the extra rules' part must list the latch-up rules LU.a and LU.b (a report
  without them fails). The latch-up rules see a ring whose contacts are partly
  missing, not a ring with no contact at all: a p+ ring drawn with none
  passed DRC, LVS and the layout and matching tests (Kit and tool notes for
  IHP SG13G2 on this machine, section Magic); the guard-ring check that
  looks at each ring's contacts, net and closure is the next issue's, and
  until it lands no check holds a ring's ties.
- **LVS** (`kosta lvs`): Magic `extract all; ext2spice lvs` and netgen with the
  kit's setup. It passes only on "Circuits match uniquely." with no property
  errors, read from netgen's text, on equal ordered pin lists of the two
  `.subckt` lines, and on every MOS device's unit count: the kit's setup
  merges parallel fingers and sums their W without comparing ng (a netlist
  M8 of 46 units matched 47 drawn ones), so the gate flattens Magic's layout
  netlist, counts the fingers of each device (its model, gate, bulk and
  drain/source nets) and holds each schematic device's ng to that count and
  each finger to the unit size W/ng x L within the setup's 1 %; it prints a
  line per device. The kit's KLayout LVS deck is not run. The requirements let
  LVS run in netgen where the setup allows.
- **Extraction** (`kosta pex`): Magic RC extraction of the flattened layout in
  two passes: the wire resistances from a pass without coupling capacitance
  (`extract do resistance`, `extresist`), every capacitance from a pass without
  resistance (`cthresh 0`). Between the passes a few lines of Tcl in the Magic
  script give a net that `extresist` split into sub-nodes, none of which kept
  the net's name, that name back on its first sub-node (and drop its
  `killnode` line): otherwise the net's capacitance, which the second pass
  writes on the net's name, was dropped (net tail of sc_buffer_1p once it
  carried a label: 803.2 fF against 859.3 fF capacitance-only, caught by the
  capacitance audit; `extract.log` names each net so repaired). One pass counted each coupling capacitor twice
  (Magic's `extresist` adds it again as capacitance to ground: 1877 fF against
  692 fF on this layout). Then checks of the netlist (pins, parasitic
  capacitance present, nets, devices, MIM plates at each CAP section); a
  capacitance-only extraction (`extract all; ext2spice cthresh 0`) whose total
  must agree within 1 %; the connectivity of the re-simulated netlist
  (resistors shorted, capacitors dropped, netgen with the kit's setup against
  the schematic), which must match; and every bench re-run on it at every
  corner. The rppd body node, which Magic leaves with capacitors only, has its
  capacitance moved half to each end of the resistor. The reasons are in
  `lib/pex.tcl`. The parasitic values are one set: they do not follow corners.
  In two passes, each net's capacitance sits on one node of the net rather
  than along its wires.

  What the kit's Magic extraction deck does not model (measured on the
  layout of the bench-chosen design, capacitance-only extraction at tt; not
  measured again on the generated design): the n-well junction (the deck
  marks it "TBD"; no capacitor joins vdd's n-wells to vss; diffusion junctions
  come from the models' as/ad/ps/pd); and gate poly over the channel is
  counted at the field-poly rate (`allpoly` includes the FET types): 335.5 fF
  of the 691.9 fF, 312 fF of it between ibias and vdd on the gates of M6 to M9,
  about 2.2 % of the models' 15.49 pF of gate capacitance counted again. With
  it removed (a scratch copy of the deck) the typical unity-gain frequency on
  the extracted view read 168.8 MHz instead of 166.7 MHz.

## Tests

`make test` runs every `tests/*.test` in its own tclsh and prints
`N passed, N failed`. tcltest alone exits 0 on failures, so the runner sets the
exit code; a skipped test counts as failed, and so does a file that crashes
(`tests/runner.test` runs the runner on small files to show each).

- **Benches** (`tests/benches.test`): every bench deck that measures a
  figure, unchanged, run on an ideal op-amp (`tests/cases/ideal_opamp.spice`)
  whose figures are known in closed form, computed in Tcl: phase margin within
  0.3 degrees, crossover within 1 %, gain margin within 0.3 dB; supply
  current; DC gain within 0.1 % and unity-gain frequency within 1 % (a0
  doubled moves both); output impedance at 1 kHz, 1 MHz and 10 MHz, each
  within 1 % at its own frequency (the three at least 5 times apart, so not
  swapped; rout doubled raises each); CMRR; PSRR+ at DC and at 50 kHz (not
  swapped); noise within 1 %; swing on unequal rails within 2 mV (not
  swapped); one mismatch run's offset (within 0.1 %, of either sign) and
  CMRR (within 0.05 dB). Held to no closed form: loop_crossover_res,
  gain_margin_res, each edge's settling time (only which edge is longer) and
  the settle drifts. Not run on the ideal op-amp: `op_devices.spice` (it reads
  the schematic's devices by name), `gmid_sweep.spice` and `passives.spice`
  (single kit devices). The settling figure is the longer edge with either
  edge the slow one, an untrusted final value fails the bench, and halving
  the maximum step on the real schematic moves the figure by under 1 %. Each
  deck reads its numerics: a numeric changed in `setup.spice` changes the
  rows of the sweep's raw data (every AC sweep, the noise sweep, the swing
  bench's fine sweeps), the settling transient's largest step, the solver
  its log names, and the span of the swing bench's fine sweeps (its coarse
  and medium counts, its range and window); reltol and swing_reltol change no
  count and are not checked there. Each deck is held to its conditions: a
  condition changed in `setup.spice` moves the figure on the ideal op-amp to
  its closed form at the changed value (the noise band's ends, the settling
  band, step levels, start, window, edge and trust band, low_freq, the PSRR+
  and output impedance frequencies, the swing gain, cnet and rres through a
  loaded loop gain, rnet and cnet through the output impedance); the
  settling and noise decks' cnet and rnet and low_freq in ac_cmrr and
  mismatch are not held that way (the unmet list names them).
- **Numerics** (`tests/numerics.test`): each design's committed study
  (`docs/<variant>/numerics.md`) holds every numeric at the values of
  `spec/conditions.tcl`, names its run and reads "Study verdict: held"; a
  copy with a numeric changed, dropped or added fails, as do a report
  without its Run line, verdict or settings, a garbled row and a cut report;
  every fine value is at least 4 times finer than its chosen one (each kind
  at exactly 4 times and one step short); the study's comparison on canned
  figures (relative, degree and dB tolerances just inside and just past on
  either side, one place past while the other holds, the larger share found
  in both orders, a figure missing on one side) and its verdict comparison
  (a row met at one setting and missed at the other, an edge's trust
  changed); a setup.spice with a numeric missing or given twice is refused.
- **Profile** (`tests/profile.test`, and `tests/flow.test` on the main
  job's records): on records written in the test, each stage's CPU and
  share, each view's and each bench's sums over the run folders, the
  per-bench lines largest first with either bench the larger; a missing or
  garbled run, end, stage or times record, a missing stage or view and a run
  folder written after the job's end each fail naming the file; run_status
  and the worker pool record a command's CPU time. No test judges a time.
- **Specification** (`tests/spec.test`): a figure just past each binding row's
  limit in one view while every other figure passes fails, naming row and
  view; the same at the limit passes; the same at one corner (ff_125 in the
  schematic view, ss_m40 in the extracted view) while every other view-corner
  passes, and at the mismatch runs' least CMRR; a row recorded at a corner that
  was not run fails; stale figures (netlist changed, netlist gone, a deck or
  `spec/conditions.tcl` changed, a deck not named, no provenance line) and
  an unnamed figure fail; stretch rows with their worst in the extracted
  view only at ss_125 (both orders), and the least and greatest of a figure
  and a binding row's worst planted at each view and corner of the set in
  turn, are found there; bench logs with each failure
  line fail. The worst over corners and where it was found, the datasheet's
  least and greatest, and the mismatch figure of the CMRR row are each tested
  on unequal inputs in both orders; the printed datasheet line's MIN and MAX,
  the printed offset MIN and MAX, and the DC CMRR range with both ends of the
  mismatch runs are read from the printed text in both orders; the stretch
  senses (above, under, within) with their margins on each side of the limit,
  and their printed verdicts just inside, at and just past it; a stretch row
  in `spec/met_rows.txt` fails the check.
- **Corners** (`tests/corners.test`): each corner is really loaded: the
  threshold of M5 and M7 read from the operating point orders ss > tt > ff,
  sf and fs skew the two devices apart, and -40 / 125 C move it the right way
  (a run folder named ss that loads mos_tt fails that ordering, as the test
  asserts); a section the kit lacks (the made-up `nokit`) for MOS, RES or CAP,
  and a temperature that is no number, are refused with the section and file
  named; the corner set is compared with the KOSTA requirements ("Release 2")
  and with the kit's files, and edited copies fail; every MOS section of the
  set, the skewed ones too, must run at -40, 27 and 125 C (sf_125 or fs_m40
  dropped is reported).
- **Mismatch** (`tests/mc.test`): the 30 listed seeds are 30 distinct
  integers; a run's summary is recomputed from its per-seed file; the same
  seeds in two build folders with 1 and 2 workers give identical figures; a
  missing, duplicated, garbled or failed run fails the summary, naming its
  seed; the least and greatest (with their seeds) on unequal inputs in both
  orders, both as returned and as printed (copies of `lib/mc.tcl` with least
  and greatest swapped in `figures_text`, `summary` or `extremes` fail);
  `make mc N=3 SEED=40` writes the PNG. An independent deck
  (`tests/cases/mc_closed_loop.spice`) takes, per seed, the offset of a
  follower and the DC CMRR from DC operating points with the loop opened
  (Adm and Acm by central differences, computed in Tcl; no AC analysis), on
  sc_buffer_1p's listed run of the test and on line_drive_5p's runs of the
  main job: offset within 2 uV (largest 0.68 / 1.10 uV, ratio 0.34 / 0.55 on
  sc_buffer_1p / line_drive_5p), CMRR within 0.05 dB (largest 0.0069 /
  0.0218 dB, ratio 0.14 / 0.44). A factor of 2, a negated figure, and the
  least and greatest seeds swapped are each caught on both designs (a
  second test holds every seed where the change exceeds twice the tolerance;
  with line_drive_5p's earlier sizes its seed 16 had an offset of 0.52 uV,
  under what the 2 uV tolerance resolves, and the first test stood as a
  listed miss; with the sizes for its load to mid-supply that seed's offset
  is -0.103 mV and both pass). The pair
  shares `setup.spice`, the netlist, the kit's models and mismatch draw,
  ngspice's operating-point solver and the definitions of both figures, so it
  cannot catch a wrong corner or condition, netlist or model, or a
  definition both take wrongly.
- **DRC**: a metal spacing one grid step under M5.b fails and a case exactly at
  the rule passes (`tests/cases/drc_metal_spacing_at_rule.patch`, not a bug);
  empty, truncated and damaged reports fail; the spacing fault and the
  at-rule case run on every design (sc_buffer_1p and line_drive_5p). **LVS**:
  the mirror output shorted, a net opened, W and L just past netgen's
  tolerance (and just inside, passing), two ports swapped, Rz's body
  terminal and Cc's plates swapped, a netlist ng one unit fewer and one more
  than drawn on M8 (netgen passes it; the unit count alone fails it), the
  pair's M1 and the load's M3, each on every design; the unit count on small
  netlists written in the test (a double-width finger, a finger of no
  device, the unit size just inside and just past 1 %) and on a garbled
  layout or schematic netlist; a missing netlist and damaged reports on
  sc_buffer_1p. **Extraction** (`tests/pex.test`): a missing
  netlist, one with no capacitance, wrong pins, a singular-matrix log; a
  capacitor counted twice (`tests/cases/pex_cap_twice.spice`) and totals just
  past 1 % on each side fail the capacitance audit, just inside pass; one
  finger's gate moved to another net (`tests/cases/pex_terminal_moved.spice`)
  passes the older netlist checks and fails the connectivity audit; missing,
  empty or garbled capacitance-only netlists fail.
- **Planted faults** (`tests/faults/`, patches applied to a copy, the same
  fixed list on every design, `kosta_test::designs` in `tests/common.tcl`:
  one per `variants/*.tcl`): the two specification faults patch the netlist
  writer (`lib/netlist.tcl`), so every design's schematic netlist carries
  them; run at the typical corner. Tail width tripled: sc_buffer_1p fails its
  supply-current row (764.9 uA on the schematic); line_drive_5p's reference
  row reads "ref missed" (829.4 uA; 679.6 uA "ref met" unpatched). Cc cut
  to a fifth: sc_buffer_1p fails its phase-margin row (8.1 degrees);
  line_drive_5p's reads "ref missed" (16.3 degrees; 72.4 "ref met"
  unpatched). The layout faults (mirror short: a second drop from the load
  row's stage1 strap to the mirror track; net open: M5's gate left without
  its drop; metal spacing) are patches of `layout/primitives.tcl` and run on
  every design in `tests/lvs.test` and `tests/drc.test`.
- **Systematic offset** (`tests/benches.test`, `tests/spec.test`): the bench
  on the ideal op-amp within 2e-7 of the closed form, of either sign (A0
  doubled halves it); its log with the figure line missing, garbled or empty
  fails, and so does an offset the servo cannot reach; its datasheet line
  printed in mV with its sign.
- **Layout figures** (`tests/layout_figures.test`): the readers of the layout
  log, `spec/layout_before.tcl` and the capacitance-only netlist on real text
  (`tests/cases/layout_figures/`) and on damaged or missing copies, each
  failing with its reason; the area change on unequal blocks both ways; each
  net's capacitance against the test's own sums; inp against inn and the
  pair's routes printed with both orders of unequal inputs; the printed
  section; the check failing on a missing input; the PNG of a small GDS and of
  a real layout of each design (identical bytes twice, under 300 kB, not
  written into `docs/` by tests).
- **Layout** (`tests/layout.test`, `tests/match.test`): each primitive's test
  cell (`layout/primitive_cells.tcl`: via stack, track and drops, the n-well
  and substrate rings, a PMOS and an NMOS finger row D A B B A D, a pin) drawn
  by Magic, 0 violations in the kit's KLayout DRC, and read back from the GDS
  (`tests/cases/read_primitives.py`: vias and metals of the stack, the row's 6
  channels in one row at one pitch, each ring one Activ loop with one hole,
  contacted, the pin's port label); a finger too short for its straps and a
  pair of unequal devices are refused with the reason; the strap rule itself
  at its limit (three straps on exactly 3 x 0.61 um placed, one grid step
  less refused). The matching check on
  the real layout of every design (both groups pass) and with the four
  planted patches of the layout code (`tests/faults/match_aabb.patch`: the
  rows drawn A A B B; `match_dummy_removed.patch`: each row's left dummy left
  out; `match_finger_flipped.patch`: the first B finger's drain and source
  swapped, which LVS cannot see; `match_dummy_untied.patch`: the dummies'
  source and drain left untied, their gate tied, which a check of the
  dummy's gate alone would pass): each fails, naming both groups and the
  term (centroid_x, dummies, orientation, dummies). On synthetic GDS files written at
  test time (`tests/cases/matching_rows.py`): the true rows pass; AABB, a
  dummy missing, a flipped finger, a centroid one grid step off in x or in y,
  a finger count that differs from the sizes each fail on their term; a
  centroid under one step passes; garbled, truncated, missing, zero-byte and
  empty GDS, a wrong top cell and an unlabelled net fail; the parser fails on
  an unparsed line, a missing term, group or verdict, a verdict that
  contradicts its terms, and a non-zero exit. **DRC** also: a report without
  LU.a and LU.b fails, and one LU.a or one LU.b violation fails. **Extraction**
  also: the net-name repair on a `.res.ext` with a net killed without a
  sub-node of its name, and one with such a sub-node (left alone); a bench
  log with a gmin or source stepping that failed fails, one whose stepping
  completed gives its figures.
- **Sizing** (`tests/size.test`): each formula of the flow against a
  computation written out in the test from stated inputs, with a changed
  input that must move the output the right way; steps 1 to 5 against
  lookups the test makes itself in the committed tables (its own reader and
  interpolation); the refinement's worst figure and worst drift on unequal
  inputs in both orders; each aim (six rows and the drift) with its figure
  exactly at the aim at one corner (met) and just past it at one corner while
  the other two pass (that row alone missed), at ff_125 and at tt; the aims
  tighter than the limits; a missing, cut or mislabelled `sizes/` file fails
  the netlist stage (`tests/netlist.test`); the unreachable
  specifications above, each on a copy, with `sizes/` left unchanged. With
  the variant family: the second stage's gain with a load resistor, the
  resistor's current in M8 and the supply, step 3b's budget scaling (and
  none for a variant with its own table), l_min raising every length and, at
  2 um, failing step 4 for a variant with its own table, the pair, mirror and
  Rz guards each just inside and just past, the refinement's keep-or-undo
  verdict on unequal inputs, the reference refinement on canned figures, and
  a pinned size (above). `tests/flow.test` holds the `sizes/` files the main
  job writes against the committed ones, for both variants.
- **Parameters** (`tests/params.test`): the 23 variant files of
  `tests/cases/variants/` (each a parameter of the wrong kind, out of range
  just past each end, missing, unknown, a file cut mid-way, a pin with a
  negative width, nf 0, L 0.01 um, a finger under 0.30 um, a device not in
  the topology, a missing key, an rppd or cap_cmim beyond the kit's limits):
  each fails `kosta size` and `kosta all` with the file, the parameter, the
  value and the range named, and `build/` and `sizes/` unchanged; a damaged
  `sizes/` file (negative width, nf 0, L 0.01 um, a device dropped) fails
  `kosta netlist` and `kosta layout` before ngspice or Magic; every range's
  ends pass and just past fails, the kit-read ranges against the kit's files
  (the made-up kit `nokit` refused); the parameter list against the KOSTA
  requirements' "Release 2".
- **Reference tables** (`tests/spec.test`): line_drive_5p is judged against
  sc_buffer_1p's table as a reference; a figure of an at-least and of an
  at-most row just past its limit in one view reads "ref missed" under the
  reference heading and the gate passes, just inside reads "ref met"; a row
  of line_drive_5p recorded as met fails the gate; the unmet list holds no
  row of it.
- **Tables** (`tests/tables.test`, `tests/passives.test`): the tables
  regenerated and compared with the committed copies; a missing row, an extra
  row, a garbled line and one value 0.51 % above or below are caught by the
  comparison, 0.49 % is not (for the passive constants: 0.11 % caught, 0.09 %
  not, a changed unit and a dropped record caught);
  tables of the made-up kit `nokit` are refused naming the kit; lookups
  against rows written out in the test, between grid points too; the length
  grid's ends against the kit's stated validity range; rppd and cap_cmim
  drawing helpers against written-out computations, and an RC transient of
  rppd 1 x 20 um with cap_cmim 16 x 16 um (`tests/cases/passives_rc.spice`)
  against the product of the two helpers within 1 %.
- **Model** (`tests/model.test`): the Tcl model against scipy (above), the
  comparison flagging each figure 0.11 % off on either side and not 0.09 %; each
  formula against computations written out in the test; the pole-pair search; a scipy script
  that prints garbage, a missing figure, NaN, a non-zero exit or a missing
  python3 or scipy fail the comparison. The proof's report figures and poles
  are read from the report's text; the proof's judgement (half a unit of the
  printed digit) just inside and just past on each side; the three attempts
  against scipy; `kosta proof` and the unmet list print the verdicts.
- **Independent simulations** (`tests/independent.test`): see below.
- **Requirements** (`tests/requirements.test`): every limit, sense and unit,
  the supply, the common mode, the load of each variant (sc_buffer_1p 1 pF;
  line_drive_5p 5 pF in parallel with 5 kOhm), the variants themselves and
  the corner libraries, and the bench conditions the requirements state (the
  500 to 700 mV step, the noise band 10 kHz to 500 MHz, the 0.1 % settling
  band, the gain of 1000 of the swing levels, the 50 kHz of PSRR+) are read
  from the KOSTA requirements' text and compared with the project's; edited
  copies of the text, and the project's conditions changed in the test (for
  example noise_fstop 50 MHz, settle_band 2e-3), must each show their
  difference.

### Independent simulations

Each figure is held to a second simulation that reaches it by another method
and shares no measurement code: the decks in `tests/cases/independent/`, run
in a run folder of their own, and `tests/independent_figures.py`, which
computes each figure from the raw data they write. `tests/independent.test`
reads the project's figures from the build the main job wrote
(`tests/flow.test` runs `bin/kosta all` for both designs before it: every
corner, both views); a design whose build is missing, stale (figures not
made from the view's current netlist) or garbled fails tests that name it.
Every deck runs at tt and ff_125 in both views. At every other view and
corner where a reported extreme of a figure lies (the specification table's
worst and the datasheet's MIN and MAX, read from that build, so they follow
the design), the decks of those figures run too; the test prints the
extremes it found and the decks it runs at each view/corner
("independent: DESIGN VIEW/CORNER: decks of ..." lines of CI's output), and
holds the extremes to a plain scan of the build's figures files that shares
no code with `kosta check`. Extremes that lie on the mismatch runs are held by
`tests/mc.test`'s own deck (both designs). Every figure of the specification
rows and of `spec/figures.txt` has a pair, the settling drift included. Each
run folder's `setup.spice`, and the bench's, is compared with
`spec/conditions.tcl` and the variant's load.

What every pair shares: the view's netlist, `setup.spice`, the kit's models
and ngspice itself; each figure's definition is shared on purpose (the
settling pair reads the final value one window after the edge, as the
bench). The independent decks read none of the benches' numerics
(`spec/conditions.tcl`) and run on ngspice's default solver (Sparse 1.3),
so where a bench runs on KLU (settling) the solver is a second difference of
method. Two pairs share more. The noise pair is ngspice's `.noise` analysis
with the models' noise sources, on another grid and with another integral:
it catches grid, band, integral, unit and circuit errors, not an error in
that analysis or in the device noise models; a second method (transient
noise, or each device's noise carried to out by an AC run of its own) was
neither built nor tried, and the unmet list names it. The supply pair
reaches rest from power-up by time integration, with no operating point: it
catches an operating point on another solution or a wrong current read, not
an error in the models' DC currents.

| figure | bench | independent deck: method |
|---|---|---|
| supply current | op: -i(vdd) at the DC operating point | supply_powerup: every node from 0 V (no operating point), supplies and input ramped up; mean of -i(vdd) over 20 to 30 us |
| DC gain, DC CMRR, DC PSRR+ | AC ratios at 1 Hz, open loop | dc_servo: out held at vcm by an ideal DC servo; central differences of operating points extrapolated to a zero step |
| unity-gain frequency | AC on inp | ugf_inn_drive: AC on inn, inp from a DC-only servo, crossing found in Python |
| phase margin, crossover, gain margin (and the resistive network's) | Tian's double injection | loop_closed: two closed-loop runs (input driven, current forced into out), the amplifier's 2-port admittances, Bode's return ratio with the network and load |
| 0.1 % settling per edge, the worse edge, output step per edge, settling drift | trapezoidal, 50 ps, KLU, ngspice meas | settling_gear: Gear, 40 ps; the bench's definitions (final value one window after the edge), band crossing and drift in Python |
| PSRR+ at 50 kHz | open loop, Adm/Avdd | psrr_closed: loop closed; A and Avdd from an input run and a vdd run |
| output impedance | 1 A into out | zout_force: AC voltage forced onto out through 1 F, Z = V/I |
| noise | linear grid, ngspice's integral | noise_log: 1000 points a decade, power-law integral over exactly 10 kHz to 500 MHz |
| swing, both sides, the variant's load in place | bounded DC sweeps, derivative | swing_servo: out held at levels walked in from each rail (50 mV, then 10 mV around the crossing), AC gain at 1 Hz, level of gain 1000 interpolated |
| systematic input offset | offset_sys: open loop, inn at vcm, an ideal servo (gain 100) on inp brings out to vcm; v(inp) - v(inn) | offset_follower: unity-gain follower, inp at vcm +- 1, 2 mV; (v(inp) - v(out)) / g at vcm, g the follower's gain from central differences |
| mismatch runs: offset, DC CMRR per seed | mismatch: open loop, ideal servo on inp, AC ratio at 1 Hz | mc_closed_loop (`tests/mc.test`): follower offset; CMRR with the loop opened and inputs set by sources, central differences of DC operating points in Tcl |

Tolerances were set at least five times the largest disagreement measured
on sc_buffer_1p at tt and ff_125 when each was set. None was loosened when
the extreme corners were added, and not every pair keeps that margin: each
run of the test prints every pair's largest disagreement, its ratio to the
tolerance and where ("independent: DESIGN largest disagreement ..." lines of
CI's output); this README keeps no copy of them. One check of the
independent decks themselves fails and stands as a listed miss
(`tests/known_misses.txt`): at sc_buffer_1p pex/fs_m40, where the DC gain
is highest (13220) and a 1 mV step of the DC servo's target moves the
differential input by only 77 nV, the dc_servo deck's figures at its looser
tolerances differ from those at its tighter (reltol 3e-10; 1e-10 did not
converge there) by more than the tenth of each pair's tolerance that the
check allows (dc_gain 0.23 %, psrr_dc 0.013 dB); its figures there agree
with the bench's within the pairs' tolerances. Every tolerance
catches a figure doubled or halved at every view and corner run, and
swapped pairs, senses, edges, min for max, and one corner's figures
reported as the other's at tt and ff_125. What it cannot tell apart: at
sc_buffer_1p sch/tt the two settling edges differ by 0.09 %, so a swap of
the two edge times alone is caught there only by the signed output steps.
The settling figure is the last exit from a 0.2 mV band, so where a ringing
lobe touches the band the time at which the final value is read decides it:
at sc_buffer_1p pex/ss_m40 the rising edge takes 28.80 ns with the final
value read one window after the edge (the bench's definition) and 24.21 ns
with it read two windows after (the Gear run of `settling_gear.spice`).
The systematic offset pair is held to 1e-4 of the figure plus 10 nV (a
relative-and-absolute tolerance that also checks the sign): in a run of
the pair on scratch builds of the tree that became commit 8af6825 it agreed
within 8.6e-6 of the figure (4.4 nV) at all 44 design/view/corners, the
servo's 1/(100 A0) share and the printed digits; the 10 nV floor is for a
design whose offset sits near zero. It catches a factor of 2, the sign, and
the schematic's figure reported as the extracted view's (0.5 uV apart at
sc_buffer_1p tt). Without the division by the follower's gain the raw
follower error differed by up to 5.7e-4 of the figure on line_drive_5p.
Two simpler methods were tried and are printed, gating nothing: the loop gain
from the closed-loop response alone, T = -H/(1+H), which with the capacitive
network is dominated above 100 MHz by the feed-forward through Cin and Cf (it
gave 59.4 / 57.6 degrees against the bench's 74.8 / 69.4 on the bench-chosen
design); and the closed-loop supply rejection 1/(beta |vout/vdd|), which is
not the bench's quantity (see the next paragraph).

In the capacitive gain of -1, supply ripple reached the output with only about
31 dB of rejection at 50 kHz (30 dB extracted; bench-chosen design): the input pair's bodies are on
vdd, and their gate-to-body capacitance (23 fF for M1 at the operating point)
couples vdd into the high-impedance inn node. The PSRR+ bench follows the
Two-stage Miller op-amp design report, section 6.8 (open loop, inn held by
1 F) and reads 101 dB. Tying the pair's bodies to the tail was tried on both
views of the bench-chosen design: DC CMRR fell to 51.9 dB, below the
specification's 60 dB, and DC gain to 7280; it was not taken.

`tests/recompute_figures.py` recomputes every figure from the benches' own raw
data (wrdata): it re-reads the same simulation, so it checks the benches'
post-processing (ngspice meas, the last band crossing, interpolation), not the
figures; `tests/independent.test` holds each figure to it within 1 %.

## The unmet list

`make unmet` (and CI at the end of every run) prints it: every specification
row not met in every view (schematic, extracted) at every corner of the set
(and, for the CMRR row, over the mismatch runs), every figure of the Release 1
proof that misses the report's printed value (with the figure at the proof's
A0, the three recorded attempts and the analysis; "The proof" above), and
every item of `spec/not_built.txt`, which walks the KOSTA requirements
section by section. It is empty only when all are done. Stretch rows stand on
it marked "gates nothing"; `spec/met_rows.txt` holds binding rows only (a
stretch row written there fails the check, `tests/spec.test`).

## Packages

Nothing named in the requirements was missing for this work. The test
scripts use Python's standard library and numpy, `make mc` draws its
histogram with matplotlib (`lib/mc_histogram.py`), and the proof's
independent evaluation (`tests/model_scipy.py`) uses scipy; `.ci/install`
installs each with pip where python3 lacks it (scipy 1.17.1 from PyPI on
this machine's python3 3.11).

## Tool facts measured in this work

Each was seen in runs made for this project (Magic 8.3.629, netgen 1.5.321,
KLayout 0.30.8, ngspice 45). Some differ from "Kit and tool notes for IHP
SG13G2 on this machine":

- Magic's MOS generator with nf=4 labels D0 S1 D2 S3 (only the last column is
  bare), not only D0 and S1.
- Magic's `quit` exits 0 whatever happened: the layout script ends with `exit N`.
  An uncaught error leaves Magic at its prompt, so every Magic run here reads
  stdin from /dev/null. `findlabel` does not work under -dnull. Devices with
  equal parameters share one generated cell. `random seed 1` keeps generated
  cell names the same from run to run.
- `extresist` on the hierarchical layout lost the connections between the top
  cell and the device cells (40 nets instead of 10); on the flattened layout it
  gives the schematic's 10 nets. `ext2spice cthresh 0` wrote 242 capacitors,
  and after `ext2spice lvs` it wrote 0.
- netgen fails a MOS pair when 2|a-b|/(a+b) > 0.01: for W = 48 um, 48.482 passes
  and 48.483 fails.
- netgen with the kit's setup keeps dummy fingers (gate, source, drain and body
  on one supply): the two dummies of a row merge into one extra device and the
  match fails ("Number of devices: 13 ... 11"); with one such device per row
  in the schematic it matches uniquely.
- A single-finger hv MOS from the generator with `guard 0` (and `topc`/`botc`
  for the gate contact's side) writes no FIXED_BBOX; its two Via1 strips are
  stored as three abutting tiles each. `getcell CELL child 0 0 parent X Y`
  puts the cell's origin at X Y (without the reference points, the lower-left
  of its bounding box goes to the box).
- `sg13g2::guard_ring` draws a ring centred on the box's lower-left point (a
  zero-size box at the centre); an hv ring alone (nothing inside) breaks TGO.f,
  the same ring around an hv finger does not.
- `extresist` sometimes writes `killnode` for a net without keeping a
  sub-node of the net's name (net tail of sc_buffer_1p once it carried a
  label: sub-nodes tail.t0 and tail.t1 only); ext2spice then drops the net's
  capacitance (56 fF there). The pex stage repairs it (above).
- At reltol 1e-9 the swing bench's DC sweep on the extracted netlists met
  points that needed gmin or source stepping ("stepping failed" lines) and one
  came out on a wrong solution; at 1e-8 none did.
- One run of the kit's `run_drc.py` exited with code 11 after its extra-rules
  deck had finished; the rerun was clean. Another, in tests/layout.test's DRC
  of the primitive cells in a CI run at commit 9c814f9, crashed in a worker
  thread of the extra rules' deck (KLayout's crash log: a compound region
  operation in `tl::Worker`); both ran with two threads. The DRC gate fails
  on any non-zero exit, so such a crash fails CI; the gate now runs KLayout
  on one thread (`--density_thr=1`, which sets every deck's threads), 14.8 s
  against 17 s on sc_buffer_1p.
- ngspice inserts a braced parameter expression into a B-source expression
  without brackets: `x/{(a-b)/2}` was evaluated as `x/(a-b)/2`. Bracket each.
- ngspice's noise analysis on a decade sweep stops at the sweep's last point
  below the stop frequency (478.6 MHz for 50 points a decade from 10 kHz to
  500 MHz); its `onoise_total` then misses the rest of the band. A linear sweep
  has both ends on its grid.
- The kit's rppd model prints "V(i2,c) voltage is greater than specified by
  vmax" during some operating-point iterations that converge; the logs are kept.
- The swing bench's second DC sweep (the fine one) does not start with gmin
  stepping as `.options noopiter` makes the first: on line_drive_5p at
  sch/ss_m40 it printed "singular matrix" at the Rz-Cc node (whose only DC
  path is the rppd) before gmin stepping recovered the same levels. `option
  klu` for that sweep removed the line there but gave singular-matrix lines on
  the extracted netlist at 9 corners; `.options rshunt=1e15` (1 fA at 1 V to
  ground from every node) removed it with the levels unchanged within 1 uV at
  all 22 view-corners, and is what the bench sets.
- ngspice's control-language `meas` keeps 7 significant digits in the vector
  it makes (`vf_rise = 4.990514e-01`): the difference of two such results near
  0.5 V comes in steps of 0.1 uV, 0.0005 bands of the settling bench's
  0.2 mV band, and the settling drift read that way moved by a whole step
  between maximum steps of 20 and 50 ps. `set numdgt`, `set measdgt`,
  `.options measdgt` and the environment variable NGSPICE_MEAS_PRECISION did
  not change it. The settling bench now reads each final value in two parts
  (`benches/settling.spice`).
- `option klu` and `option reltol=...` in a control block, before the
  analysis, take effect: the log names "KLU" as the direct linear solver, and
  the operating point moves with the tolerance.
- A DC sweep whose stop is computed as start + (N - 1) x step gave N - 1
  points on some runs (the swing bench's fine sweep: 4000 rows for 4001
  points); ngspice accumulates the step. The swing bench ends each sweep half
  a step past its last point.
- One transient of the settling bench on the extracted sc_buffer_1p at tt
  (92 MOS devices, 925 resistors), one core of this machine: 45 s at 20 ps on
  the default solver, 37 s with KLU, 15 s with KLU at 50 ps, 7.7 s at 100 ps
  (settling_fall 22.3973, 22.3971, 22.4015, 22.4166 ns). The same deck took
  196 s and 120 s at 20 ps on the machine of an earlier session (Kit and tool
  notes for IHP SG13G2 on this machine, section ngspice with the kit).
- KLU (`option klu`) and ngspice's default solver gave the same six printed
  digits of every settling figure at every view-corner of both designs at
  commit 6e960d5; on line_drive_5p resized for its load to mid-supply, KLU
  stopped the settling transient at its first time step at sch/fs
  ("Timestep too small; time = 2e-14"), where the default solver ran to the
  end (the kit's `.spiceinit` says KLU does not yet work correctly for every
  simulation).
