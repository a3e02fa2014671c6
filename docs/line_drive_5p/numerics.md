# Convergence study of the benches' numerics: line_drive_5p

Run: `kosta study line_drive_5p` (`make study VARIANT=line_drive_5p`) at commit 6e960d5, 2026-12-18, against the figures of the main job (`bin/kosta all line_drive_5p` at commit 0d0a757, 2026-12-18). Every bench at its fine numerics at every corner of the set (tt, tt_m40, tt_125, ss, ss_m40, ss_125, ff, ff_m40, ff_125, sf, fs) in both views (sch, pex), and the mismatch bench on the 30 listed seeds; the benches that chose KLU (settling) also at their chosen numerics on ngspice's default solver. Tolerances (spec/conditions.tcl, numerics_tolerance): 1e-3 relative, 0.05 degree for a figure in degrees, 0.05 dB for a figure in dB.

## Settings (spec/conditions.tcl, numerics)

| numeric | bench | chosen | fine | finer | unit | meaning |
|---|---|---|---|---|---|---|
| reltol | all | 1e-5 | 2.5e-6 | smaller | 1 | relative tolerance of every bench (.options in setup.spice); the swing bench sets its own |
| ac_points | ac_open_loop | 100 | 400 | more | 1/decade | open-loop AC sweep, 1 Hz to 10 GHz: points a decade |
| loop_points | loop_gain | 50 | 200 | more | 1/decade | loop-gain AC sweeps (four), 1 kHz to 100 GHz: points a decade |
| tran_maxstep | settling | 50e-12 | 12.5e-12 | smaller | s | settling: maximum time step of the transient |
| settling_klu | settling | 1 | 0 | solver | 1 | settling: 1 = KLU, 0 = ngspice's default solver (Sparse 1.3) |
| cmrr_points | ac_cmrr | 10 | 40 | more | 1/decade | CMRR AC sweeps, 1 Hz to 1 kHz (the mismatch runs' too): points a decade |
| psrr_points | ac_psrr | 20 | 80 | more | 1/decade | PSRR+ AC sweeps, 1 Hz to 1 MHz: points a decade |
| zout_points | zout | 20 | 80 | more | 1/decade | output impedance AC sweep, 100 Hz to 1 GHz: points a decade |
| noise_points | noise | 5001 | 20001 | more | 1 | noise: points of the linear sweep from noise_fstart to noise_fstop |
| swing_reltol | swing | 4e-8 | 1e-8 | smaller | 1 | swing: the deck's relative tolerance (the derivative needs finer DC solutions; at 2.5e-9 the extracted views' sweeps failed gmin stepping at 5 of 11 corners of sc_buffer_1p) |
| swing_range | swing | 50e-3 | 50e-3 | none | V | swing: the coarse sweep spans vd = -swing_range .. +swing_range (a search range) |
| swing_coarse_points | swing | 201 | 801 | more | 1 | swing: points of the coarse sweep (where out passes 3 % and 97 % of the supply) |
| swing_mid_points | swing | 201 | 801 | more | 1 | swing: points of the medium sweep between those (where the gain passes swing_gain) |
| swing_fine_points | swing | 101 | 401 | more | 1 | swing: points of each fine sweep around a gain point |
| swing_fine_span | swing | 3 | 3 | none | 1 | swing: each fine sweep spans this many medium steps on either side of its point (a window) |

## Chosen against fine, every view and corner

For each figure: where the difference between the two takes the largest share of its tolerance, both values there.

| figure | tolerance | largest share of the tolerance at | chosen there | fine there | share | held |
|---|---|---|---|---|---|---|
| cmrr_dc | 0.05 dB | sch/tt | 76.9569 | 76.9569 | 0.000 | yes |
| dc_gain | 0.1 % | sch/tt | 1836.09 | 1836.09 | 0.000 | yes |
| gain_margin | 0.05 dB | pex/ff_125 | 18.3678 | 18.3737 | 0.118 | yes |
| gain_margin_res | 0.05 dB | pex/ff_m40 | 9.60697 | 9.61199 | 0.100 | yes |
| loop_crossover | 0.1 % | pex/ss_125 | 2.57624e+07 | 2.57506e+07 | 0.458 | yes |
| loop_crossover_res | 0.1 % | pex/ss_125 | 2.69397e+07 | 2.69271e+07 | 0.468 | yes |
| noise_rms | 0.1 % | pex/ff_m40 | 0.000222947 | 0.000222948 | 0.004 | yes |
| offset_sys | 0.1 % | sch/tt | 0.000386057 | 0.000386057 | 0.000 | yes |
| output_step_fall | 0.1 % | pex/ss_m40 | 0.199864 | 0.199863 | 0.005 | yes |
| output_step_rise | 0.1 % | sch/tt | -0.19979 | -0.19979 | 0.000 | yes |
| phase_margin | 0.05 degree | pex/ss | 70.6751 | 70.6943 | 0.384 | yes |
| phase_margin_res | 0.05 degree | sch/tt_m40 | 60.6695 | 60.6908 | 0.426 | yes |
| psrr_50k | 0.05 dB | pex/sf | 104.553 | 104.551 | 0.040 | yes |
| psrr_dc | 0.05 dB | sch/tt | 103.035 | 103.035 | 0.000 | yes |
| settle_drift_fall | 0.1 % | pex/tt_125 | 0.0170472 | 0.0170455 | 0.100 | yes |
| settle_drift_rise | 0.1 % | pex/ff_m40 | 0.0456655 | 0.0456665 | 0.022 | yes |
| settling_0p1 | 0.1 % | sch/ff_m40 | 3.02622e-08 | 3.02595e-08 | 0.089 | yes |
| settling_fall | 0.1 % | sch/ff_m40 | 3.02622e-08 | 3.02595e-08 | 0.089 | yes |
| settling_rise | 0.1 % | sch/tt_m40 | 3.25213e-08 | 3.2524e-08 | 0.083 | yes |
| supply_current | 0.1 % | sch/tt | 0.000694112 | 0.000694112 | 0.000 | yes |
| swing_high | 0.1 % | pex/ss_125 | 0.353824 | 0.353932 | 0.305 | yes |
| swing_low | 0.1 % | pex/ss_125 | 0.405514 | 0.405586 | 0.178 | yes |
| ugf | 0.1 % | pex/ff | 7.00799e+07 | 7.00725e+07 | 0.106 | yes |
| zout_10meg | 0.1 % | sch/tt | 157.261 | 157.261 | 0.000 | yes |
| zout_1k | 0.1 % | sch/tt | 4.48137 | 4.48137 | 0.000 | yes |
| zout_1meg | 0.1 % | sch/tt | 17.0771 | 17.0771 | 0.000 | yes |

## Chosen against the default solver (benches with KLU), every view and corner

| figure | tolerance | largest share of the tolerance at | chosen there | fine there | share | held |
|---|---|---|---|---|---|---|
| output_step_fall | 0.1 % | sch/tt | 0.199794 | 0.199794 | 0.000 | yes |
| output_step_rise | 0.1 % | sch/tt | -0.19979 | -0.19979 | 0.000 | yes |
| settle_drift_fall | 0.1 % | pex/tt | 0.0213951 | 0.0213949 | 0.009 | yes |
| settle_drift_rise | 0.1 % | pex/ss_125 | 0.0372773 | 0.0372772 | 0.003 | yes |
| settling_0p1 | 0.1 % | sch/tt | 3.59006e-08 | 3.59006e-08 | 0.000 | yes |
| settling_fall | 0.1 % | sch/tt | 3.50346e-08 | 3.50346e-08 | 0.000 | yes |
| settling_rise | 0.1 % | sch/tt | 3.59006e-08 | 3.59006e-08 | 0.000 | yes |

## Mismatch runs: chosen against fine, every listed seed

| figure | tolerance | largest share of the tolerance at | chosen there | fine there | share | held |
|---|---|---|---|---|---|---|
| mc_cmrr | 0.05 dB | mismatch/seed/1 | 75.39382 | 75.39382 | 0.000 | yes |
| mc_offset | 0.1 % | mismatch/seed/26 | 0.0002050277 | 0.0002050277 | 0.000 | yes |

## Verdicts

338 verdicts compared (each row of the judging table at every view and corner and on every mismatch seed for the CMRR row, each edge's trust in its final value), at the chosen and at the fine numerics: none changed.

Study verdict: held
