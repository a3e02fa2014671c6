# Profile of the main job of sc_buffer_1p

Run: `bin/kosta all sc_buffer_1p` at commit 0d0a757, started 2026-12-18 05:17:01 UTC, 2 ngspice worker(s) at once on 2 core(s); wall 205 s, CPU 348.4 s (5.8 CPU-minutes). Written by `kosta profile sc_buffer_1p` from the job's records (build/sc_buffer_1p/profile, times.txt of each run folder). CPU seconds are those of the process and every child it waited for; a benchmark, not a gate.

## Per stage

| stage | CPU s | share | wall s |
|---|---|---|---|
| size | 49.1 | 14.1 % | 33.0 |
| netlist | 0.1 | 0.0 % | 0.1 |
| sim | 31.4 | 9.0 % | 17.3 |
| mc | 5.2 | 1.5 % | 2.7 |
| layout | 1.2 | 0.3 % | 1.3 |
| drc | 16.5 | 4.7 % | 16.4 |
| match | 0.3 | 0.1 % | 0.3 |
| lvs | 0.6 | 0.2 % | 0.7 |
| pex | 244.0 | 70.0 % | 132.9 |
| check | 0.1 | 0.0 % | 0.1 |

## Benches per view

sch and pex: every bench at every corner of the set (sim stage; pex in the pex stage); refinement: the sizing flow's schematic runs (size stage); mismatch: the mismatch runs (mc stage).

| view | CPU s | share of the benches |
|---|---|---|
| pex | 243.1 | 74.0 % |
| refinement | 48.8 | 14.9 % |
| sch | 31.3 | 9.5 % |
| mismatch | 5.1 | 1.6 % |

## Per bench

"worker" is what each run folder's worker spent besides its benches.

| bench | sch | pex | refinement | mismatch | all views | share of the benches |
|---|---|---|---|---|---|---|
| settling | 20.0 | 168.6 | 31.9 | - | 220.5 | 67.1 % |
| noise | 1.8 | 24.4 | 2.8 | - | 28.9 | 8.8 % |
| swing | 1.9 | 13.9 | 3.0 | - | 18.8 | 5.7 % |
| loop_gain | 1.4 | 10.6 | 2.1 | - | 14.1 | 4.3 % |
| ac_open_loop | 0.9 | 5.4 | 1.4 | - | 7.8 | 2.4 % |
| ac_psrr | 0.9 | 4.6 | 1.4 | - | 6.9 | 2.1 % |
| offset_sys | 1.0 | 4.3 | 1.6 | - | 6.8 | 2.1 % |
| ac_cmrr | 0.9 | 4.1 | 1.5 | - | 6.4 | 2.0 % |
| zout | 0.9 | 4.1 | 1.4 | - | 6.4 | 1.9 % |
| mismatch | - | - | - | 5.1 | 5.1 | 1.6 % |
| op | 0.7 | 2.8 | 1.1 | - | 4.6 | 1.4 % |
| worker | 0.3 | 0.3 | 0.5 | - | 1.1 | 0.3 % |
| op_devices | 0.8 | - | - | - | 0.8 | 0.2 % |

## Tools of the other stages

| run folder / log | CPU s | share of the job |
|---|---|---|
| drc/run_drc.log | 16.4 | 4.7 % |
| layout/magic.log | 0.8 | 0.2 % |
| lvs/extract.log | 0.6 | 0.2 % |
| pex/extract.log | 0.4 | 0.1 % |
| layout/render/render.log | 0.3 | 0.1 % |
| pex/conly/extract.log | 0.3 | 0.1 % |
| match/match.log | 0.2 | 0.1 % |
| lvs/netgen.log | 0.0 | 0.0 % |
| pex/connectivity/netgen.log | 0.0 | 0.0 % |
