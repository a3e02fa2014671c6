# KOSTA

A Tcl generator and sign-off flow for one analog block: a fast two-stage Miller
op-amp at 3.3 V on IHP SG13G2 (sg13_hv_nmos, sg13_hv_pmos, cap_cmim for Cc, rppd
for Rz). From a variant's parameters it writes a hand-readable ngspice netlist,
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

- Main job: generate, simulate and sign off the default variant, then print its table:

      bash .ci/install && make all

- Tests:

      bash .ci/install && make test

`.ci/run` (CI) runs the install, `make test`, prints the unmet list, and ends
with `N passed, N failed`. `make test` includes `tests/flow.test`, which runs the
main job.

## Figures

Run: `make all` (= `tclsh bin/kosta all sc_buffer_1p`), variant sc_buffer_1p,
3.3 V, 10 uA reference into ibias, input common mode 0.6 V, load 1 pF (no load
resistor), at every corner of the set below, in both views: schematic (sch)
and the RC-extracted layout (pex); then 30 mismatch runs. `kosta check`
prints the table with the bench conditions beside it.

Corner set (data in `spec/conditions.tcl`; one loop runs them):

| corner | MOS section | RES | CAP | temperature |
|---|---|---|---|---|
| tt, tt_m40, tt_125 | mos_tt | res_typ | cap_typ | 27, -40, 125 C |
| ss, ss_m40, ss_125 | mos_ss | res_wcs | cap_wcs | 27, -40, 125 C |
| ff, ff_m40, ff_125 | mos_ff | res_bcs | cap_bcs | 27, -40, 125 C |
| sf, fs | mos_sf, mos_fs | res_typ | cap_typ | 27 C |

The KOSTA requirements ("Release 2") ask for typical and the slow and fast hv
sections; temperature and the skewed sections are added here, and the set
never narrows. Slow MOS goes with the worst-case (higher) resistance and
capacitance, fast with the best case (`tests/corners.test` reads the kit's
files for that order).

| row | kind | limit | sch/tt | pex/tt | worst (view/corner) | margin | verdict |
|---|---|---|---|---|---|---|---|
| DC gain | binding | at least 5000 V/V | 10057 | 10045 | 5402 (pex/ss_125) | 402 | met |
| phase margin | binding | at least 60 degrees | 74.8 | 71.3 | 64.6 (pex/ff_125) | 4.6 | met |
| unity-gain frequency | binding | at least 100 MHz | 197.9 | 166.7 | 117.3 (pex/ff_125) | 17.3 | met |
| 0.1% settling | binding | at most 40 ns | 22.2 | 19.3 | 28.1 (sch/ss_125) | 11.9 | met |
| supply current at 3.3 V | binding | at most 750 uA | 699.1 | 699.0 | 702.6 (sch/ss_125) | 47.4 | met |
| DC CMRR | binding | at least 60 dB | 77.1 | 77.1 | 71.8 (sch/ss_125); mismatch runs: least 72.0 (seed 9) | 11.8 | met |
| PSRR+ at DC | stretch | above 60 dB | 101.7 | 101.7 | 92.3 (pex/ss_125) | 32.3 | met |
| PSRR+ at 50 kHz | stretch | above 40 dB | 101.5 | 101.3 | 92.4 (sch/ss_125) | 52.4 | met |
| noise, 10 kHz to 500 MHz | stretch | under 400 uV rms | 362.6 | 339.2 | 384.8 (sch/ss_125) | 15.2 | met |
| settling | stretch | under 15 ns | 22.2 | 19.3 | 28.1 (sch/ss_125) | -13.1 | missed |
| swing, low side (from vss) | stretch | within 0.3 V | 0.288 | 0.288 | 0.369 (pex/ss_125) | -0.069 | missed at 125 C |
| swing, high side (from vdd) | stretch | within 0.3 V | 0.323 | 0.323 | 0.403 (sch/ss_125) | -0.103 | missed |

Limits are the specification's (KOSTA requirements, "Specification for
sc_buffer_1p"); they never change. Stretch rows gate nothing. The six binding
rows are met at all 11 corners in both views, and the CMRR row also over the
30 mismatch runs; each of those 133 results is recorded in
`spec/met_rows.txt`, and from now on a miss there fails CI. `kosta check`
also prints every row at every corner of each view.

The thinnest margins are the phase margin at pex/ff_125 (64.6 degrees) and the
DC gain at 125 C (5402 at pex/ss_125: the output resistances fall as the
temperature rises). A review of an earlier design (before the bias-node
bypass, and on the extraction that counted capacitance twice) measured
87 to 93 MHz unity-gain frequency at 125 C and 58 degrees at mos_ff 125 C; on
this design and extraction those corners give 117.3 to 126.5 MHz and 64.6
degrees. No size was changed for the corners.

Mismatch (same run): 30 runs at mos_tt_mismatch, res_typ_mismatch,
cap_typ_mismatch, 27 C, schematic, seeds 1 to 30 (`spec/mismatch.tcl`), each
run `setseed N` then `reset`. Input offset (the differential input that brings
out to the common mode, inn at 0.6 V, open loop): mean 0.421 mV, sigma
1.409 mV, least -1.787 mV (seed 15), greatest 3.741 mV (seed 9). DC CMRR: least
72.04 dB (seed 9), greatest 81.44 dB (seed 3). `make mc N=COUNT SEED=FIRST`
runs any count (one run has no sigma, and says so) and draws the offset histogram
(`build/sc_buffer_1p/mc/offset_histogram.png`); it replaces the main job's
runs in that folder, so run `make mc` without N before `make check`.

Datasheet MIN / TYP / MAX (printed by `kosta check`; basis: MIN and MAX over
both views at the 11 corners, and for DC CMRR and the offset the 30 mismatch
runs of seeds 1 to 30; TYP: pex/tt, the offset's TYP is the mean of the runs):

| figure | MIN | TYP | MAX |
|---|---|---|---|
| DC gain | 5402 (pex/ss_125) | 10045 | 13423 (sch/tt_m40) |
| phase margin | 64.6 deg (pex/ff_125) | 71.3 deg | 79.9 deg (sch/ss_125) |
| unity-gain frequency | 117.3 MHz (pex/ff_125) | 166.7 MHz | 237.7 MHz (sch/ss_m40) |
| 0.1 % settling | 16.6 ns (sch/ff) | 19.3 ns | 28.1 ns (sch/ss_125) |
| supply current | 695.6 uA (pex/ff_m40) | 699.0 uA | 702.6 uA (sch/ss_125) |
| DC CMRR | 71.8 dB (sch/ss_125) | 77.1 dB | 79.7 dB (pex/ff_m40) |
| input offset | -1.787 mV (seed 15) | 0.421 mV | 3.741 mV (seed 9) |
| PSRR+ at DC / 50 kHz | 92.3 / 92.4 dB | 101.7 / 101.3 dB | 110 / 109.4 dB (sf) |
| noise | 310.4 uV (pex/ff_m40) | 339.2 uV | 384.8 uV (sch/ss_125) |
| loop crossover, capacitive network | 47.6 MHz (pex/ss_125) | 66.0 MHz | 102 MHz (sch/ss_m40) |
| gain margin, capacitive network | 9.8 dB (sch/ss_m40) | 12.6 dB | 14.9 dB (pex/ff_125) |
| phase margin, resistive 2 x 10 kOhm (labelled, gates nothing) | 56.0 deg (pex/ff_m40) | 64.4 deg | 76.4 deg (sch/ss_125) |
| closed-loop output impedance 1 kHz / 1 MHz / 10 MHz | 3.0 / 8.1 / 74 ohm | 3.7 / 12.2 / 114 ohm | 5.2 / 19.0 / 179 ohm |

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
  fails); trapezoidal integration, reltol 1e-5, maximum step 20 ps
  (`tests/benches.test` shows that 10 ps moves the figure by under 1 %).
- DC gain, DC CMRR, DC PSRR+ at 1 Hz; PSRR+ also at 50 kHz; the operating point
  of the open-loop bench (out fed back to inn through 1 GH, inn held by 1 F).
- Noise integrated over exactly 10 kHz to 500 MHz (a linear sweep of 5001
  points that has both ends on its grid), referred to the output (section 6.4).
- Swing: the unloaded op-amp, DC sweep of the differential input, the output
  levels where |dVout/dVin| falls to 1000 (section 6.6).

From the same run: DRC 0 violations (893 rules listed: main deck, extra rules,
antenna; density not run), LVS "Circuits match uniquely" with no property
errors; the extracted netlist holds 46 parasitic capacitors (691.7 fF in all,
against 691.9 fF from the capacitance-only extraction) and 503 parasitic
resistors, and its connectivity (resistors shorted, capacitors dropped)
matches the schematic in netgen. The layout's substrate ring is 199.3 x 73.1 um.

The extracted netlist is one set of parasitics: its wire resistances and
capacitances are written as plain R and C and do not follow the corners (the
kit's `res_rpara` and `cap_cpara` do not scale them). The devices in it (MOS,
rppd, cap_cmim) do follow the corner's sections. The extraction stage reads
the cap_cmim constants of every CAP section from the kit (cornerCAP.lib,
capacitors_mod.lib) for its check of the MIM plates.

## The bias-node bypass

The gates of M6, M7 and M8 (net ibias) were held only by the 10 uA diode M6.
An output step pushes charge into that node through M8's gate-drain
capacitance and the layout's coupling; M6 drains it with a time constant of
about Cgg(M6+M7+M8)/gm(M6) = 1.85 pF / 33 uS = 56 ns (gate capacitance and gm
read from the operating point of the schematic at tt). Measured with the
settling bench on the design before this change: the bias node dipped by 4 mV
and the output crept in with that time constant; 0.1 % settling 35.8 ns
(schematic) and 57 ns (extracted), and on the extracted view the final value
moved by 0.12 bands between 200 and 400 ns, so the bench refused it.

The cure is M9, an sg13_hv_pmos used as a capacitor (gate on ibias; source,
drain and body on vdd; inverted, about 3.3 fF/um^2, so about 9.8 pF for
300 x 10 um). It holds the node: the dip shrinks with the total capacitance,
and the output error it causes with its square (the loop suppresses a slower
error more). Runs of the settling bench on the schematic at tt for M9 widths
of 120, 200, 300 and 400 um (L 10 um) gave a final-value move of 0.091, 0.060,
0.038 and 0.026 bands; 300 um was taken. In the layout the ibias track now runs
beside vdd in the routing channel, away from out (`quiet_nets` in
`lib/topology.tcl`): on the extracted view that took the move from 0.088 to
0.080 bands at 200 um. Two other cures were tried and not taken:
- shorter M6, M7 and M8 (L 1 um, a quarter of the gate area): the node
  recovered faster but dipped further; the output error 40 ns after the edge
  was 513 uV against 266 uV, and Magic's router found no free drop for the
  2 um wide M6;
- a lower-impedance bias (an internal current multiplier): it needs tens of uA
  more, and the supply current is 699 uA of the 750 uA the specification allows.

## How the sizes were chosen

Sizing as code (KOSTA requirements, "Release 1") is not built: the sizes are in
`variants/sc_buffer_1p.tcl`. M1 to M8 come from open-loop runs of the first
version (few tries over tail and output-stage lengths). Rz, Cc and M9 were
chosen for this issue from runs of this project's benches at tt on both views
(scratch copies of the repository, not committed):

| Rz (rppd, w x l um) | Cc (um) | phase margin sch / pex | unity-gain frequency pex | settling pex |
|---|---|---|---|---|
| 1 x 12 | 15 x 15 | 64.5 / 59.7 degrees | 118.7 MHz | 17.1 ns |
| 1 x 16 | 15 x 15 | 67.6 / 62.3 degrees | 137.3 MHz | 17.3 ns |
| 1 x 20 | 16 x 16 | 74.8 / 69.4 degrees | 157.6 MHz | 21.8 ns |

(with M9 200 x 10 um in the first two rows, 300 x 10 um in the last). The larger
Rz puts the left-half-plane zero of the Miller network near the output pole,
which adds phase and lifts the open-loop crossover; 1 x 20 um with 16 x 16 um
was taken for phase margin (aimed at the fast corner, where an earlier review
measured 59.5 degrees) at the cost of the 15 ns settling stretch row. The input
pair is PMOS, because the benches' 0.6 V common mode is below what an hv NMOS
pair can take.

## How it is laid out

| folder | what |
|---|---|
| `bin/kosta` | tclsh entry: `kosta netlist\|sim\|layout\|drc\|lvs\|pex\|check\|all\|unmet VARIANT` |
| `lib/` | one Tcl file per stage: `topology` (the circuit as data), `netlist`, `sim`, `layout`, `drc`, `lvs`, `pex`, `spec` (the check), `unmet`, `flow` |
| `layout/two_stage.tcl` | the Magic Tcl script that draws the block |
| `variants/` | one file per variant: loads, device sizes |
| `spec/` | the specification table per variant, the figures without a row (`figures.txt`), bench conditions and corners (`conditions.tcl`), the record of met rows, the not-built list |
| `benches/` | ngspice decks; `kosta sim` copies each into a run folder with `setup.spice`, `dut.spice` and the kit's `.spiceinit`, where `ngspice -b <bench>.spice` reruns it by hand |
| `tests/` | tcltest files, `run.tcl` (the runner), `faults/` (planted patches), `cases/` (test inputs written for this project: the ideal op-amp, the independent decks, the DRC case at the rule) |
| `build/` | run folders (not in git): `build/<variant>/<stage>/` |

## What each gate runs, and what it does not run yet

- **Netlist**: writes the `.subckt` with pins `inp inn out vdd vss ibias`. The
  block holds kit devices only; the 10 uA reference, the supply and the load are
  the benches'.
- **Simulation** (`kosta sim`): every bench at every corner of the set, one
  worker process per corner in its own run folder (`build/<variant>/sim/<view>/<corner>`),
  as many at once as the machine has cores (`JOBS=N` caps them), one thread
  per ngspice run. `CORNERS="tt ff_125"` runs a subset (the tests that are not
  about corners do that, to share CI time); the check then fails every
  recorded row at a corner left out, as not measured. The benches: `op` (supply current: all current from vdd, the reference
  branch included), `ac_open_loop` (DC gain, unity-gain frequency),
  `loop_gain` (phase margin, crossover and gain margin by Tian's double
  injection in the gain of -1; the same with the resistive network, labelled),
  `settling`, `ac_cmrr`, `ac_psrr`, `zout`, `noise`, `swing`. A bench fails when
  a figure it owes is missing or not a number, or when its log holds a line
  that shows ngspice failed (error, failed, singular matrix, timestep too
  small, aborted, fatal, no convergence; the same check on every bench and
  view). A failing bench leaves its figures out and the others still run. The
  operating point starts with gmin stepping (`.options noopiter`): for some
  sizes ngspice's first direct attempt met a singular matrix at the Rz-Cc node
  before gmin stepping recovered the same operating point, and such a line now
  fails the bench. Each figures file records the netlist it was made from and
  its CRC-32. A corner whose section the kit lacks is refused before any
  bench runs.
- **Mismatch** (`kosta mc`, also in the main job): the 30 seeds of
  `spec/mismatch.tcl` at mos_tt_mismatch (with res_typ_mismatch and
  cap_typ_mismatch), 27 C, schematic view, split among workers, one ngspice
  run per seed (`benches/mismatch.spice`: `setseed N`, `reset`). Per run: input
  offset and DC CMRR. A seed that is missing, twice there, not a number, whose
  log shows a failure or whose runs were made from another netlist fails the
  summary; the count never shrinks.
- **Specification check** (`kosta check`): every row of `spec/sc_buffer_1p.spec`
  (six binding, six stretch terms) against every measured figure at every
  view and corner (and the CMRR row against the least CMRR of the mismatch
  runs): per row the typical figures, the worst figure with the view and
  corner that made it, its margin and the verdict; then every row at every
  corner of each view, the datasheet MIN / TYP / MAX of every figure with where
  each was found, the mismatch figures with their seeds, and the bench
  conditions. A binding row recorded in `spec/met_rows.txt` that is missed or
  not measured fails; so does a figures file made from another netlist than
  the view's current one (or from one that is gone), and a figure that neither
  table names. A figure is converted to the row's unit and rounded to 12
  significant digits, so 40e-9 s is judged at 40 ns. Each stage deletes, when
  it starts, the outputs that it makes stale (`lib/flow.tcl`), so figures of an
  earlier run are never judged after a stage failed.
- **Layout** (`kosta layout`): the kit's Magic device generators, a plain row
  placement (PMOS row including M9, NMOS/Rz/Cc row), every net routed in metal
  with ibias beside vdd, a p-tap substrate ring tied to vss, six pin labels in
  the netlist's order. Not drawn yet: common-centroid pair, dummies, guard
  rings, and the guard-ring check.
- **DRC** (`kosta drc`): the kit's `run_drc.py` with the main deck, the extra
  rules and the antenna rules, `--mp=1`. Density is not run: it belongs to a
  finished tile, and the gate prints that. It passes only on a complete report
  that shows all three parts, with 0 violations, after `run_drc.py` exited 0.
- **LVS** (`kosta lvs`): Magic `extract all; ext2spice lvs` and netgen with the
  kit's setup. It passes only on "Circuits match uniquely." with no property
  errors, read from netgen's text, and on equal ordered pin lists of the two
  `.subckt` lines. The kit's KLayout LVS deck is not run. The requirements let
  LVS run in netgen where the setup allows.
- **Extraction** (`kosta pex`): Magic RC extraction of the flattened layout in
  two passes: the wire resistances from a pass without coupling capacitance
  (`extract do resistance`, `extresist`), every capacitance from a pass without
  resistance (`cthresh 0`). One pass counted each coupling capacitor twice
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

  What the kit's Magic extraction deck does not model (measured on this
  layout, capacitance-only extraction at tt): the n-well junction (the deck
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

- **Benches** (`tests/benches.test`): each bench deck, unchanged, run on an
  ideal op-amp (`tests/cases/ideal_opamp.spice`) whose figures are known in
  closed form, computed in Tcl: phase margin within 0.3 degrees, crossover
  within 1 %, gain margin within 0.3 dB, supply current, CMRR, PSRR+ at DC and
  at 50 kHz (not swapped), noise within 1 %, swing on unequal rails within 2 mV
  (not swapped). The settling figure is the longer edge with either edge the
  slow one, an untrusted final value fails the bench, and halving the maximum
  step on the real schematic moves the figure by under 1 %.
- **Specification** (`tests/spec.test`): a figure just past each binding row's
  limit in one view while every other figure passes fails, naming row and
  view; the same at the limit passes; the same at one corner (ff_125 in the
  schematic view, ss_m40 in the extracted view) while the other 21 view-corners
  pass, and at the mismatch runs' least CMRR; a row recorded at a corner that
  was not run fails; stale figures (netlist changed, netlist gone, no
  provenance line) and an unnamed figure fail; bench logs with each failure
  line fail. The worst over corners and where it was found, the datasheet's
  least and greatest, and the mismatch figure of the CMRR row are each tested
  on unequal inputs in both orders; the stretch senses (above, under, within)
  with their margins on each side of the limit.
- **Corners** (`tests/corners.test`): each corner is really loaded: the
  threshold of M5 and M7 read from the operating point orders ss > tt > ff,
  sf and fs skew the two devices apart, and -40 / 125 C move it the right way
  (a run folder named ss that loads mos_tt fails that ordering, as the test
  asserts); a section the kit lacks (the made-up `nokit`) for MOS, RES or CAP,
  and a temperature that is no number, are refused with the section and file
  named; the corner set is compared with the KOSTA requirements ("Release 2")
  and with the kit's files, and edited copies fail.
- **Mismatch** (`tests/mc.test`): the 30 listed seeds are 30 distinct
  integers; a run's summary is recomputed from its per-seed file; the same
  seeds in two build folders with 1 and 2 workers give identical figures; a
  missing, duplicated, garbled or failed run fails the summary, naming its
  seed; the least and greatest (with their seeds) on unequal inputs in both
  orders; `make mc N=3 SEED=40` writes the PNG; a closed-loop follower deck
  (`tests/cases/mc_closed_loop.spice`) gives each seed's offset within 2 uV
  and CMRR within 0.1 dB.
- **DRC**: a metal spacing one grid step under M5.b fails and a case exactly at
  the rule passes (`tests/cases/drc_metal_spacing_at_rule.patch`, not a bug);
  empty, truncated and damaged reports fail. **LVS**: the mirror output
  shorted, a net opened, W and L just past netgen's tolerance, two ports
  swapped, and a missing netlist. **Extraction** (`tests/pex.test`): a missing
  netlist, one with no capacitance, wrong pins, a singular-matrix log; a
  capacitor counted twice (`tests/cases/pex_cap_twice.spice`) and totals just
  past 1 % on each side fail the capacitance audit, just inside pass; one
  finger's gate moved to another net (`tests/cases/pex_terminal_moved.spice`)
  passes the older netlist checks and fails the connectivity audit; missing,
  empty or garbled capacitance-only netlists fail.
- **Planted faults** (`tests/faults/`, patches applied to a copy, run at the
  typical corner): tail width tripled fails the supply-current row; Cc cut to a
  fifth fails the phase-margin row (9.2 degrees on the schematic), each named
  with its figure.
- **Independent simulations** (`tests/independent.test`): see below.
- **Requirements** (`tests/requirements.test`): every limit, sense and unit,
  the supply, the common mode, the load and the corner libraries are read from
  the KOSTA requirements' text and compared with the project's; edited copies
  of the text must each show their difference.

### Independent simulations

Each figure is held to a second simulation that reaches it by another method
and shares no measurement code: the decks in `tests/cases/independent/`, run
in a run folder of their own, and `tests/independent_figures.py`, which
computes each figure from the raw data they write. Both views, at the typical
corner and at ff_125 (mos_ff, res_bcs, cap_bcs, 125 C); the other nine corners
are not held to a second simulation.
What every pair shares: the view's netlist, `setup.spice` (corner, supply,
bench conditions, load), the kit's models and ngspice itself. Tolerances are at
least five times the largest disagreement measured, and tests feed doubled,
swapped, wrong-sense and min-for-max figures to the comparison, which must
catch them (head comment of `tests/independent.test` for each tolerance).

| figure | bench | independent deck: method |
|---|---|---|
| supply current | op: -i(vdd) at the operating point | supply_tran: mean of -i(vdd) over a 1 us transient at rest |
| DC gain, DC CMRR, DC PSRR+ | AC ratios at 1 Hz, open loop | dc_servo: out held at vcm by an ideal DC servo; central differences of operating points |
| unity-gain frequency | AC on inp | ugf_inn_drive: AC on inn, inp from a DC-only servo, crossing found in Python |
| phase margin, crossover, gain margin (and the resistive network's) | Tian's double injection | loop_closed: two closed-loop runs (input driven, current forced into out), the amplifier's 2-port admittances, Bode's return ratio with the network and load |
| 0.1 % settling per edge, the worse edge, output step per edge | trapezoidal, 20 ps, ngspice meas | settling_gear: Gear, 40 ps, final value at twice the window, band crossing in Python |
| PSRR+ at 50 kHz | open loop, Adm/Avdd | psrr_closed: loop closed; A and Avdd from an input run and a vdd run |
| output impedance | 1 A into out | zout_force: AC voltage forced onto out through 1 F, Z = V/I |
| noise | linear grid, ngspice's integral | noise_log: 1000 points a decade, power-law integral over exactly 10 kHz to 500 MHz |
| swing, both sides | DC sweep, derivative | swing_servo: out held at 62 levels, AC gain at 1 Hz, level of gain 1000 interpolated |

Measured on sc_buffer_1p (`tclsh tests/run.tcl tests/independent.test`, tt
and ff_125, both views): every pair within 0.1 degree, 0.04 dB or 1.3 %
(the unity-gain frequency: driving inn instead of inp moves the crossing by
about 1 %; its tolerance is 7 %). A figure of one corner reported as the
other's is caught, in both orders, by every pair whose independent figures at
the two corners differ by more than twice the tolerance (21 pairs on the
schematic, 19 extracted). What it cannot tell apart: at tt the two settling
edges differ by 0.3 % (schematic) and 1.7 % (extracted), under the 2 %
tolerance, so a swap of the two edge times alone is caught there only by the
signed output steps (at ff_125 it is caught); the two loop crossovers
(capacitive, resistive) differ by 0.16 % on the schematic.
Two simpler methods were tried and are printed, gating nothing: the loop gain
from the closed-loop response alone, T = -H/(1+H), which with the capacitive
network is dominated above 100 MHz by the feed-forward through Cin and Cf (it
gave 59.4 / 57.6 degrees against the bench's 74.8 / 69.4); and the closed-loop
supply rejection 1/(beta |vout/vdd|), which is not the bench's quantity (see
the next paragraph).

In the capacitive gain of -1, supply ripple reaches the output with only about
31 dB of rejection at 50 kHz (30 dB extracted): the input pair's bodies are on
vdd, and their gate-to-body capacitance (23 fF for M1 at the operating point)
couples vdd into the high-impedance inn node. The PSRR+ bench follows the
Two-stage Miller op-amp design report, section 6.8 (open loop, inn held by
1 F) and reads 101 dB. Tying the pair's bodies to the tail was tried on both
views: DC CMRR fell to 51.9 dB, below the specification's 60 dB, and DC gain to
7280; it was not taken.

`tests/recompute_figures.py` recomputes every figure from the benches' own raw
data (wrdata): it re-reads the same simulation, so it checks the benches'
post-processing (ngspice meas, the last band crossing, interpolation), not the
figures; `tests/independent.test` holds each figure to it within 1 %.

## The unmet list

`make unmet` (and CI at the end of every run) prints it: every specification
row not met in every view (schematic, extracted) at every corner of the set
(and, for the CMRR row, over the mismatch runs), and every item of
`spec/not_built.txt`, which walks the KOSTA requirements section by section.
It is empty only when all are done.

## Packages

Nothing named in the requirements was missing for this work. The test
scripts use Python's standard library and numpy, and `make mc` draws its
histogram with matplotlib (`lib/mc_histogram.py`); `.ci/install` installs
each with pip where python3 lacks it. Python/scipy, which the requirements name for
Release 1's proof, is not used yet.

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
- One run of the kit's `run_drc.py` exited with code 11 after its extra-rules
  deck had finished; the rerun was clean. The DRC gate fails on any non-zero
  exit, so such a crash fails CI.
- ngspice inserts a braced parameter expression into a B-source expression
  without brackets: `x/{(a-b)/2}` was evaluated as `x/(a-b)/2`. Bracket each.
- ngspice's noise analysis on a decade sweep stops at the sweep's last point
  below the stop frequency (478.6 MHz for 50 points a decade from 10 kHz to
  500 MHz); its `onoise_total` then misses the rest of the band. A linear sweep
  has both ends on its grid.
- The kit's rppd model prints "V(i2,c) voltage is greater than specified by
  vmax" during some operating-point iterations that converge; the logs are kept.
