# KOSTA

A Tcl generator and sign-off flow for one analog block: a fast two-stage Miller
op-amp at 3.3 V on IHP SG13G2 (sg13_hv_nmos, sg13_hv_pmos, cap_cmim for Cc, rppd
for Rz). From a variant's parameters it writes a hand-readable ngspice netlist,
simulates it, draws its layout in Magic through Tcl and signs it off: the kit's
KLayout DRC, LVS (Magic extraction and netgen with the kit's setup), RC
extraction and the benches re-run on the extracted netlist, all held against
the same specification table. What the KOSTA requirements ask for is in
../shared/references/ (index README.md there); this project cites them by title
and section.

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
corner tt (mos_tt, res_typ, cap_typ), 27 C, 3.3 V, 1 pF load, 10 uA reference,
input common mode 0.6 V. Schematic (sch) and extracted layout (pex).

| row (binding) | limit | sch/tt | pex/tt | verdict |
|---|---|---|---|---|
| supply current | at most 750 uA | 699.1 uA | 699.0 uA | met |
| DC gain | at least 5000 V/V | 10057 | 10045 | met |
| unity-gain frequency | at least 100 MHz | 138.3 MHz | 116.2 MHz | met |
| phase margin | at least 60 degrees | not measured | not measured | no bench yet |
| 0.1% settling | at most 40 ns | not measured | not measured | no bench yet |
| DC CMRR | at least 60 dB | not measured | not measured | no bench yet |

Limits are the specification's (KOSTA requirements, "Specification for
sc_buffer_1p"); they never change. Only the typical corner has been run; the
slow and fast hv sections and mismatch have not, and are on the unmet list.

From the same run: DRC 0 violations (893 rules listed: main deck, extra rules,
antenna), LVS "Circuits match uniquely" with no property errors, and the
extracted netlist holds 244 parasitic capacitors (708 fF in all) and 407
parasitic resistors. The layout's substrate ring is 88.30 x 56.32 um.

### Hand sizes

Sizing as code (KOSTA requirements, "Release 1") is not built. The sizes in
`variants/sc_buffer_1p.tcl` were set by hand. Open-loop runs of the
two-stage topology at mos_tt/res_typ/cap_typ, 27 C, 3.3 V, 1 pF chose them
from a few tries over tail and output-stage lengths, Rz length and Cc size.
For the phase, the phase where |A| = 2 was read, as the Two-stage Miller
op-amp design report does in section 6.7; the loop-probe bench that the
requirements ask for is not built.
The input pair is PMOS, because the benches' 0.6 V common mode is below what
an hv NMOS pair can take.

## How it is laid out

| folder | what |
|---|---|
| `bin/kosta` | tclsh entry: `kosta netlist\|sim\|layout\|drc\|lvs\|pex\|check\|all\|unmet VARIANT` |
| `lib/` | one Tcl file per stage: `topology` (the circuit as data), `netlist`, `sim`, `layout`, `drc`, `lvs`, `pex`, `spec` (the check), `unmet`, `flow` |
| `layout/two_stage.tcl` | the Magic Tcl script that draws the block |
| `variants/` | one file per variant: loads, device sizes |
| `spec/` | the specification table per variant, bench conditions and corners, the record of met rows, the not-built list |
| `benches/` | ngspice decks; `kosta sim` copies each into a run folder with `setup.spice`, `dut.spice` and the kit's `.spiceinit`, where `ngspice -b <bench>.spice` reruns it by hand |
| `tests/` | tcltest files, `run.tcl` (the runner), `faults/` (planted patches), `cases/`, `fixtures/` |
| `build/` | run folders (not in git): `build/<variant>/<stage>/` |

## What each gate runs, and what it does not run yet

- **Netlist**: writes the `.subckt` with pins `inp inn out vdd vss ibias`. The
  block holds kit devices only; the 10 uA reference, the supply and the load are
  the benches'.
- **Simulation** (`kosta sim`): operating point (supply current: all current
  from vdd, the reference branch included) and open-loop AC (DC gain at 1 Hz,
  unity-gain frequency) at the typical corner only, one thread per ngspice run.
  A bench log with an ngspice error line, or a figure missing or not a number,
  fails. Not run yet: phase margin, settling, PSRR+, CMRR, output impedance,
  noise, swing, the slow and fast corners, mismatch.
- **Specification check** (`kosta check`): every row of `spec/sc_buffer_1p.spec`
  (six binding, six stretch terms) against every measured figure, with limit,
  margin and verdict. A binding row recorded in `spec/met_rows.txt` that is
  missed or not measured fails. A row not yet measured or not met goes on the
  unmet list.
- **Layout** (`kosta layout`): the kit's Magic device generators, a plain row
  placement (PMOS row, NMOS/Rz/Cc row), every net routed in metal, a p-tap
  substrate ring tied to vss, six pin labels in the netlist's order. Not drawn
  yet: common-centroid pair, dummies, guard rings, and the guard-ring check.
- **DRC** (`kosta drc`): the kit's `run_drc.py` with the main deck, the extra
  rules and the antenna rules, `--mp=1`. Density is not run: it belongs to a
  finished tile, and the gate prints that. It passes only on a complete report
  that shows all three parts, with 0 violations, after `run_drc.py` exited 0.
- **LVS** (`kosta lvs`): Magic `extract all; ext2spice lvs` and netgen with the
  kit's setup. It passes only on "Circuits match uniquely." with no property
  errors, read from netgen's text, and on equal ordered pin lists of the two
  `.subckt` lines. The kit's KLayout LVS deck is not run. The requirements let
  LVS run in netgen where the setup allows.
- **Extraction** (`kosta pex`): Magic RC extraction of the flattened layout
  (`extract do resistance`, `extresist`, `cthresh 0`), checks of the netlist
  (pins, parasitic capacitance present, nets, devices), and the same two benches
  re-run on it. The rppd body node, which Magic leaves with capacitors only,
  has its capacitance moved half to each end of the resistor. The reason is
  in `lib/pex.tcl`.

## Tests

`make test` runs every `tests/*.test` in its own tclsh and prints
`N passed, N failed`. tcltest alone exits 0 on failures, so the runner sets the
exit code; a skipped test counts as failed. Each gate has cases that must fail.
DRC: a metal spacing one grid step under the rule, and empty, truncated and
damaged reports. LVS: the mirror output shorted, a net opened, W and L just past
netgen's tolerance, two ports swapped, and a missing netlist. Extraction: a
missing netlist, and one with no capacitance. Specification: a figure just past
the limit in one view while the rest pass. The planted faults are
patches in `tests/faults/` applied to a copy of the repository.
`tests/recompute_figures.py` recomputes DC gain, unity-gain frequency and supply
current from the raw bench data (and, on the schematic, the supply current by
KCL at vdd). `tests/independent.test` holds the project's figures to it within 1 %.
`tests/requirements.test` reads the KOSTA requirements and compares every limit,
sense and unit, the supply and the corner sections with the project's.

## The unmet list

`make unmet` (and CI at the end of every run) prints it: every specification
row not met in every view (schematic, extracted) at every corner the
requirements ask for (typical, slow, fast), and every item of
`spec/not_built.txt`, which walks the KOSTA requirements section by section.
It is empty only when all are done.

## Packages

Nothing named in the requirements was missing for this work. The independent
check uses Python's standard library only. Python/scipy, which the requirements
name for Release 1's proof, is not used yet.

## Tool facts measured in this work

Each was seen in runs made for this issue (Magic 8.3.629, netgen 1.5.321,
KLayout 0.30.8, ngspice 45). Some differ from ../shared/kit-notes.md:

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
