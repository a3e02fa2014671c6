# Profile of the main job of line_drive_5p

Run: `bin/kosta all line_drive_5p` at commit 6dbbe5b, started 2026-12-18 06:51:06 UTC, 2 ngspice worker(s) at once on 2 core(s); wall 333 s, CPU 588.9 s (9.8 CPU-minutes). Written by `kosta profile line_drive_5p` from the job's records (build/line_drive_5p/profile, times.txt of each run folder). CPU seconds are those of the process and every child it waited for; a benchmark, not a gate.

## Per stage

| stage | CPU s | share | wall s |
|---|---|---|---|
| size | 71.9 | 12.2 % | 47.2 |
| netlist | 0.1 | 0.0 % | 0.1 |
| sim | 45.1 | 7.7 % | 23.0 |
| mc | 5.3 | 0.9 % | 3.0 |
| layout | 1.2 | 0.2 % | 1.3 |
| drc | 21.7 | 3.7 % | 21.3 |
| match | 0.3 | 0.0 % | 0.3 |
| lvs | 0.7 | 0.1 % | 0.7 |
| pex | 442.5 | 75.1 % | 235.5 |
| check | 0.1 | 0.0 % | 0.1 |

## Benches per view

sch and pex: every bench at every corner of the set (sim stage; pex in the pex stage); refinement: the sizing flow's schematic runs (size stage); mismatch: the mismatch runs (mc stage).

| view | CPU s | share of the benches |
|---|---|---|
| pex | 441.5 | 78.4 % |
| refinement | 71.5 | 12.7 % |
| sch | 44.9 | 8.0 % |
| mismatch | 5.2 | 0.9 % |

## Per bench

"worker" is what each run folder's worker spent besides its benches.

| bench | sch | pex | refinement | mismatch | all views | share of the benches |
|---|---|---|---|---|---|---|
| settling | 28.8 | 321.1 | 46.5 | - | 396.3 | 70.4 % |
| noise | 2.6 | 39.8 | 4.2 | - | 46.5 | 8.3 % |
| swing | 2.6 | 21.7 | 4.3 | - | 28.6 | 5.1 % |
| loop_gain | 2.1 | 18.0 | 3.5 | - | 23.5 | 4.2 % |
| ac_open_loop | 1.3 | 8.6 | 2.1 | - | 12.0 | 2.1 % |
| ac_psrr | 1.2 | 7.3 | 2.0 | - | 10.5 | 1.9 % |
| ac_cmrr | 1.2 | 7.0 | 2.0 | - | 10.2 | 1.8 % |
| zout | 1.3 | 6.6 | 2.2 | - | 10.1 | 1.8 % |
| offset_sys | 1.3 | 6.6 | 2.3 | - | 10.1 | 1.8 % |
| op | 1.0 | 4.3 | 1.8 | - | 7.1 | 1.3 % |
| mismatch | - | - | - | 5.2 | 5.2 | 0.9 % |
| worker | 0.5 | 0.5 | 0.8 | - | 1.8 | 0.3 % |
| op_devices | 1.1 | - | - | - | 1.1 | 0.2 % |

## Tools of the other stages

| run folder / log | CPU s | share of the job |
|---|---|---|
| drc/run_drc.log | 21.5 | 3.7 % |
| layout/magic.log | 0.8 | 0.1 % |
| lvs/extract.log | 0.6 | 0.1 % |
| pex/extract.log | 0.4 | 0.1 % |
| pex/conly/extract.log | 0.3 | 0.1 % |
| layout/render/render.log | 0.3 | 0.0 % |
| match/match.log | 0.2 | 0.0 % |
| lvs/netgen.log | 0.0 | 0.0 % |
| pex/connectivity/netgen.log | 0.0 | 0.0 % |
