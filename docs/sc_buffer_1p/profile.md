# Profile of the main job of sc_buffer_1p

Run: `bin/kosta all sc_buffer_1p` at commit 6dbbe5b, started 2026-12-18 06:51:06 UTC, 2 ngspice worker(s) at once on 2 core(s); wall 284 s, CPU 504.3 s (8.4 CPU-minutes). Written by `kosta profile sc_buffer_1p` from the job's records (build/sc_buffer_1p/profile, times.txt of each run folder). CPU seconds are those of the process and every child it waited for; a benchmark, not a gate.

## Per stage

| stage | CPU s | share | wall s |
|---|---|---|---|
| size | 52.4 | 10.4 % | 34.5 |
| netlist | 0.1 | 0.0 % | 0.2 |
| sim | 44.8 | 8.9 % | 23.5 |
| mc | 5.5 | 1.1 % | 2.9 |
| layout | 1.2 | 0.2 % | 1.4 |
| drc | 18.6 | 3.7 % | 18.5 |
| match | 0.3 | 0.1 % | 0.3 |
| lvs | 0.7 | 0.1 % | 0.7 |
| pex | 380.7 | 75.5 % | 202.4 |
| check | 0.1 | 0.0 % | 0.1 |

## Benches per view

sch and pex: every bench at every corner of the set (sim stage; pex in the pex stage); refinement: the sizing flow's schematic runs (size stage); mismatch: the mismatch runs (mc stage).

| view | CPU s | share of the benches |
|---|---|---|
| pex | 379.7 | 78.8 % |
| refinement | 52.1 | 10.8 % |
| sch | 44.6 | 9.3 % |
| mismatch | 5.4 | 1.1 % |

## Per bench

"worker" is what each run folder's worker spent besides its benches.

| bench | sch | pex | refinement | mismatch | all views | share of the benches |
|---|---|---|---|---|---|---|
| settling | 28.6 | 275.1 | 34.2 | - | 337.9 | 70.1 % |
| noise | 2.6 | 34.2 | 2.9 | - | 39.7 | 8.2 % |
| swing | 2.6 | 19.2 | 3.1 | - | 24.8 | 5.1 % |
| loop_gain | 1.9 | 15.2 | 2.2 | - | 19.4 | 4.0 % |
| ac_open_loop | 1.2 | 7.6 | 1.6 | - | 10.4 | 2.2 % |
| ac_psrr | 1.3 | 6.5 | 1.6 | - | 9.3 | 1.9 % |
| offset_sys | 1.3 | 5.9 | 1.7 | - | 9.0 | 1.9 % |
| ac_cmrr | 1.2 | 5.8 | 1.7 | - | 8.7 | 1.8 % |
| zout | 1.3 | 5.8 | 1.5 | - | 8.6 | 1.8 % |
| op | 1.0 | 3.9 | 1.2 | - | 6.1 | 1.3 % |
| mismatch | - | - | - | 5.4 | 5.4 | 1.1 % |
| worker | 0.4 | 0.5 | 0.6 | - | 1.5 | 0.3 % |
| op_devices | 1.1 | - | - | - | 1.1 | 0.2 % |

## Tools of the other stages

| run folder / log | CPU s | share of the job |
|---|---|---|
| drc/run_drc.log | 18.5 | 3.7 % |
| layout/magic.log | 0.8 | 0.2 % |
| lvs/extract.log | 0.6 | 0.1 % |
| pex/extract.log | 0.4 | 0.1 % |
| pex/conly/extract.log | 0.3 | 0.1 % |
| layout/render/render.log | 0.3 | 0.1 % |
| match/match.log | 0.2 | 0.0 % |
| lvs/netgen.log | 0.0 | 0.0 % |
| pex/connectivity/netgen.log | 0.0 | 0.0 % |
