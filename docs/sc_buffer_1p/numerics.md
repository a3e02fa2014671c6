# Convergence study of the benches' numerics: sc_buffer_1p

Run: `kosta study sc_buffer_1p` (`make study VARIANT=sc_buffer_1p`) at commit 3848e3e, 2026-12-18, against the figures of the main job (`bin/kosta all sc_buffer_1p` at commit 6dbbe5b, 2026-12-18). Every bench at its fine numerics at every corner of the set (tt, tt_m40, tt_125, ss, ss_m40, ss_125, ff, ff_m40, ff_125, sf, sf_m40, sf_125, fs, fs_m40, fs_125) in both views (sch, pex), and the mismatch bench on the 30 listed seeds. Tolerances (spec/conditions.tcl, numerics_tolerance): 1e-3 relative, 0.05 degree for a figure in degrees, 0.05 dB for a figure in dB.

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
| cmrr_dc | 0.05 dB | sch/tt | 74.8032 | 74.8032 | 0.000 | yes |
| dc_gain | 0.1 % | sch/tt | 9900.6 | 9900.6 | 0.000 | yes |
| gain_margin | 0.05 dB | pex/ff_125 | 14.4945 | 14.4995 | 0.100 | yes |
| gain_margin_res | 0.05 dB | sch/ff_125 | 9.62625 | 9.62951 | 0.065 | yes |
| loop_crossover | 0.1 % | pex/ss_125 | 4.88554e+07 | 4.88332e+07 | 0.455 | yes |
| loop_crossover_res | 0.1 % | sch/fs_125 | 5.62222e+07 | 5.61929e+07 | 0.521 | yes |
| noise_rms | 0.1 % | pex/tt | 0.000345169 | 0.00034517 | 0.003 | yes |
| offset_sys | 0.1 % | sch/tt | 0.000478392 | 0.000478392 | 0.000 | yes |
| output_step_fall | 0.1 % | pex/ff_125 | 0.199958 | 0.199957 | 0.005 | yes |
| output_step_rise | 0.1 % | sch/tt | -0.199974 | -0.199974 | 0.000 | yes |
| phase_margin | 0.05 degree | sch/sf | 72.397 | 72.4215 | 0.490 | yes |
| phase_margin_res | 0.05 degree | pex/ff_m40 | 53.8656 | 53.893 | 0.548 | yes |
| psrr_50k | 0.05 dB | sch/ff | 99.0123 | 99.0124 | 0.002 | yes |
| psrr_dc | 0.05 dB | sch/tt | 102.082 | 102.082 | 0.000 | yes |
| settle_drift_fall | 0.1 % | pex/ss_125 | 0.0224403 | 0.0224443 | 0.178 | yes |
| settle_drift_rise | 0.1 % | pex/ff_125 | 0.0447777 | 0.0447835 | 0.130 | yes |
| settling_0p1 | 0.1 % | sch/sf_m40 | 2.23136e-08 | 2.22936e-08 | 0.897 | yes |
| settling_fall | 0.1 % | sch/sf_m40 | 2.23136e-08 | 2.22936e-08 | 0.897 | yes |
| settling_rise | 0.1 % | pex/ss_m40 | 2.89771e-08 | 2.89546e-08 | 0.777 | yes |
| supply_current | 0.1 % | sch/tt | 0.000583255 | 0.000583255 | 0.000 | yes |
| swing_high | 0.1 % | pex/ff_m40 | 0.238746 | 0.238757 | 0.046 | yes |
| swing_low | 0.1 % | pex/tt_m40 | 0.249057 | 0.249073 | 0.064 | yes |
| ugf | 0.1 % | pex/ss_m40 | 1.97007e+08 | 1.96984e+08 | 0.117 | yes |
| zout_10meg | 0.1 % | sch/tt | 117.184 | 117.184 | 0.000 | yes |
| zout_1k | 0.1 % | sch/tt | 4.63987 | 4.63987 | 0.000 | yes |
| zout_1meg | 0.1 % | sch/tt | 12.8433 | 12.8433 | 0.000 | yes |

## Chosen against the default solver (benches with KLU), every view and corner

No bench chose KLU (every *_klu numeric is 0): this comparison was not run.

## Mismatch runs: chosen against fine, every listed seed

| figure | tolerance | largest share of the tolerance at | chosen there | fine there | share | held |
|---|---|---|---|---|---|---|
| mc_cmrr | 0.05 dB | mismatch/seed/1 | 73.44611 | 73.44611 | 0.000 | yes |
| mc_offset | 0.1 % | mismatch/seed/12 | -4.359137e-05 | -4.359137e-05 | 0.000 | yes |

## Verdicts

450 verdicts compared (each row of the judging table at every view and corner and on every mismatch seed for the CMRR row, each edge's trust in its final value), at the chosen and at the fine numerics: none changed.

Study verdict: held
