# Profile of the main job of line_drive_5p

Run: `bin/kosta all line_drive_5p` at commit 0d0a757, started 2026-12-18 05:17:01 UTC, 2 ngspice worker(s) at once on 2 core(s); wall 228 s, CPU 387.7 s (6.5 CPU-minutes). Written by `kosta profile line_drive_5p` from the job's records (build/line_drive_5p/profile, times.txt of each run folder). CPU seconds are those of the process and every child it waited for; a benchmark, not a gate.

## Per stage

| stage | CPU s | share | wall s |
|---|---|---|---|
| size | 64.4 | 16.6 % | 43.2 |
| netlist | 0.1 | 0.0 % | 0.1 |
| sim | 30.6 | 7.9 % | 16.8 |
| mc | 5.3 | 1.4 % | 2.7 |
| layout | 1.1 | 0.3 % | 1.2 |
| drc | 16.3 | 4.2 % | 15.9 |
| match | 0.3 | 0.1 % | 0.3 |
| lvs | 0.7 | 0.2 % | 0.7 |
| pex | 268.8 | 69.3 % | 146.7 |
| check | 0.1 | 0.0 % | 0.1 |

## Benches per view

sch and pex: every bench at every corner of the set (sim stage; pex in the pex stage); refinement: the sizing flow's schematic runs (size stage); mismatch: the mismatch runs (mc stage).

| view | CPU s | share of the benches |
|---|---|---|
| pex | 267.9 | 72.8 % |
| refinement | 64.1 | 17.4 % |
| sch | 30.5 | 8.3 % |
| mismatch | 5.2 | 1.4 % |

## Per bench

"worker" is what each run folder's worker spent besides its benches.

| bench | sch | pex | refinement | mismatch | all views | share of the benches |
|---|---|---|---|---|---|---|
| settling | 19.7 | 185.4 | 42.1 | - | 247.2 | 67.2 % |
| noise | 1.6 | 27.6 | 3.6 | - | 32.8 | 8.9 % |
| swing | 1.9 | 15.9 | 4.0 | - | 21.8 | 5.9 % |
| loop_gain | 1.2 | 11.6 | 2.5 | - | 15.3 | 4.1 % |
| ac_open_loop | 0.9 | 6.1 | 1.9 | - | 8.8 | 2.4 % |
| offset_sys | 0.9 | 5.1 | 2.2 | - | 8.2 | 2.2 % |
| ac_psrr | 0.9 | 4.8 | 1.9 | - | 7.6 | 2.1 % |
| ac_cmrr | 0.9 | 4.3 | 1.9 | - | 7.1 | 1.9 % |
| zout | 0.8 | 3.9 | 1.7 | - | 6.4 | 1.7 % |
| mismatch | - | - | - | 5.2 | 5.2 | 1.4 % |
| op | 0.7 | 3.0 | 1.5 | - | 5.2 | 1.4 % |
| worker | 0.3 | 0.4 | 0.7 | - | 1.4 | 0.4 % |
| op_devices | 0.8 | - | - | - | 0.8 | 0.2 % |

## Tools of the other stages

| run folder / log | CPU s | share of the job |
|---|---|---|
| drc/run_drc.log | 16.1 | 4.2 % |
| layout/magic.log | 0.8 | 0.2 % |
| lvs/extract.log | 0.6 | 0.2 % |
| pex/extract.log | 0.4 | 0.1 % |
| pex/conly/extract.log | 0.3 | 0.1 % |
| layout/render/render.log | 0.3 | 0.1 % |
| match/match.log | 0.2 | 0.1 % |
| lvs/netgen.log | 0.1 | 0.0 % |
| pex/connectivity/netgen.log | 0.0 | 0.0 % |
