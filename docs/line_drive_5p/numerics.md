# Convergence study of the benches' numerics: line_drive_5p

Run: `kosta study line_drive_5p` (`make study VARIANT=line_drive_5p`) at commit 3848e3e, 2026-12-18, against the figures of the main job (`bin/kosta all line_drive_5p` at commit 6dbbe5b, 2026-12-18). Every bench at its fine numerics at every corner of the set (tt, tt_m40, tt_125, ss, ss_m40, ss_125, ff, ff_m40, ff_125, sf, sf_m40, sf_125, fs, fs_m40, fs_125) in both views (sch, pex), and the mismatch bench on the 30 listed seeds. Tolerances (spec/conditions.tcl, numerics_tolerance): 1e-3 relative, 0.05 degree for a figure in degrees, 0.05 dB for a figure in dB.

## Settings (spec/conditions.tcl, numerics)

| numeric | bench | chosen | fine | finer | unit | meaning |
|---|---|---|---|---|---|---|
| reltol | all | 1e-5 | 2.5e-6 | smaller | 1 | relative tolerance of every bench (.options in setup.spice); the swing bench sets its own |
| ac_points | ac_open_loop | 100 | 400 | more | 1/decade | open-loop AC sweep, 1 Hz to 10 GHz: points a decade |
| loop_points | loop_gain | 50 | 200 | more | 1/decade | loop-gain AC sweeps (four), 1 kHz to 100 GHz: points a decade |
| tran_maxstep | settling | 50e-12 | 12.5e-12 | smaller | s | settling: maximum time step of the transient |
| settling_klu | settling | 0 | 0 | solver | 1 | settling: 1 = KLU, 0 = ngspice's default solver (Sparse 1.3); KLU agreed with the default solver at every view-corner of the study at commit 6e960d5, then failed its first time step ('timestep too small') on line_drive_5p's resized schematic at fs, where the default solver ran: not chosen |
| cmrr_points | ac_cmrr | 10 | 40 | more | 1/decade | CMRR AC sweeps, 1 Hz to 1 kHz (the mismatch runs' too): points a decade |
| psrr_points | ac_psrr | 20 | 80 | more | 1/decade | PSRR+ AC sweeps, 1 Hz to 1 MHz: points a decade |
| zout_points | zout | 20 | 80 | more | 1/decade | output impedance AC sweep, 100 Hz to 1 GHz: points a decade |
| noise_points | noise | 5001 | 20001 | more | 1 | noise: points of the linear sweep from noise_fstart to noise_fstop |
| swing_reltol | swing | 1e-7 | 2.5e-8 | smaller | 1 | swing: the fine sweeps' relative tolerance (the derivative there needs finer DC solutions; the coarse and medium sweeps run at reltol: at tighter tolerances they failed gmin stepping in the transfer's high-gain middle on extracted views, benches/swing.spice) |
| swing_range | swing | 50e-3 | 50e-3 | none | V | swing: the coarse sweep spans vd = -swing_range .. +swing_range (a search range) |
| swing_coarse_points | swing | 201 | 801 | more | 1 | swing: points of the coarse sweep (where out passes 3 % and 97 % of the supply) |
| swing_mid_points | swing | 201 | 801 | more | 1 | swing: points of the medium sweep between those (where the gain passes swing_gain) |
| swing_fine_points | swing | 101 | 401 | more | 1 | swing: points of each fine sweep around a gain point |
| swing_fine_span | swing | 3 | 3 | none | 1 | swing: each fine sweep spans this many medium steps on either side of its point (a window) |

## Chosen against fine, every view and corner

For each figure: where the difference between the two takes the largest share of its tolerance, both values there.

| figure | tolerance | largest share of the tolerance at | chosen there | fine there | share | held |
|---|---|---|---|---|---|---|
| cmrr_dc | 0.05 dB | sch/tt | 77.7364 | 77.7364 | 0.000 | yes |
| dc_gain | 0.1 % | sch/tt | 2589.41 | 2589.41 | 0.000 | yes |
| gain_margin | 0.05 dB | pex/ff_125 | 19.3585 | 19.3647 | 0.124 | yes |
| gain_margin_res | 0.05 dB | pex/sf_125 | 13.3682 | 13.3735 | 0.106 | yes |
| loop_crossover | 0.1 % | pex/fs_125 | 2.95661e+07 | 2.95514e+07 | 0.497 | yes |
| loop_crossover_res | 0.1 % | pex/fs_125 | 3.08633e+07 | 3.08481e+07 | 0.493 | yes |
| noise_rms | 0.1 % | pex/tt_m40 | 0.000218288 | 0.000218289 | 0.005 | yes |
| offset_sys | 0.1 % | sch/tt | 0.000347938 | 0.000347938 | 0.000 | yes |
| output_step_fall | 0.1 % | pex/tt_125 | 0.199789 | 0.199788 | 0.005 | yes |
| output_step_rise | 0.1 % | sch/ss_m40 | -0.199888 | -0.199889 | 0.005 | yes |
| phase_margin | 0.05 degree | sch/ss_m40 | 79.5368 | 79.5548 | 0.360 | yes |
| phase_margin_res | 0.05 degree | sch/ss_m40 | 71.7508 | 71.7713 | 0.410 | yes |
| psrr_50k | 0.05 dB | pex/fs_125 | 106.863 | 106.862 | 0.020 | yes |
| psrr_dc | 0.05 dB | sch/tt | 101.478 | 101.478 | 0.000 | yes |
| settle_drift_fall | 0.1 % | pex/sf_125 | 0.0184152 | 0.0184126 | 0.141 | yes |
| settle_drift_rise | 0.1 % | pex/ff_125 | 0.0402412 | 0.0402409 | 0.007 | yes |
| settling_0p1 | 0.1 % | sch/ff_m40 | 1.68773e-08 | 1.68801e-08 | 0.166 | yes |
| settling_fall | 0.1 % | pex/ff_m40 | 2.26527e-08 | 2.2651e-08 | 0.075 | yes |
| settling_rise | 0.1 % | sch/ff_m40 | 1.68773e-08 | 1.68801e-08 | 0.166 | yes |
| supply_current | 0.1 % | sch/tt | 0.000694055 | 0.000694055 | 0.000 | yes |
| swing_high | 0.1 % | pex/ss_125 | 0.474363 | 0.474381 | 0.038 | yes |
| swing_low | 0.1 % | pex/tt_125 | 0.435708 | 0.435723 | 0.034 | yes |
| ugf | 0.1 % | pex/sf_125 | 6.10122e+07 | 6.10058e+07 | 0.105 | yes |
| zout_10meg | 0.1 % | sch/tt | 91.4067 | 91.4067 | 0.000 | yes |
| zout_1k | 0.1 % | sch/tt | 2.69867 | 2.69867 | 0.000 | yes |
| zout_1meg | 0.1 % | sch/tt | 9.77042 | 9.77042 | 0.000 | yes |

## Chosen against the default solver (benches with KLU), every view and corner

No bench chose KLU (every *_klu numeric is 0): this comparison was not run.

## Mismatch runs: chosen against fine, every listed seed

| figure | tolerance | largest share of the tolerance at | chosen there | fine there | share | held |
|---|---|---|---|---|---|---|
| mc_cmrr | 0.05 dB | mismatch/seed/1 | 75.93491 | 75.93491 | 0.000 | yes |
| mc_offset | 0.1 % | mismatch/seed/12 | -0.0002129768 | -0.0002129768 | 0.000 | yes |

## Verdicts

450 verdicts compared (each row of the judging table at every view and corner and on every mismatch seed for the CMRR row, each edge's trust in its final value), at the chosen and at the fine numerics: none changed.

Study verdict: held
