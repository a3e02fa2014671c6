# Family sweep: the generator over loads, sc_buffer_1p rows as a reference

Run: `make family` (which ran `tclsh bin/kosta family`), commit 49575cd, 2026-12-17 19:34 UTC; 10 point(s) one after another in 780 s, at most 8 ngspice worker(s) at once.

- Corner tt only (mos_tt, res_typ, cap_typ, 27 C, 3.3 V), schematic view only.
- Each point: the sizing flow (lib/size.tcl, reference mode: refinement on the schematic at tt, ss_125, ff_125), then every bench at tt on the schematic netlist; its sizes and sizing steps are in `build/family/POINT/` (not committed).
- Held fixed at every point (sc_buffer_1p's values, spec/family.tcl): Cc 0.39 pF, current budget 700 uA; l_min its default 0.45 um, no pins. Only the load changes, so the sweep shows what the load alone does.

The verdicts hold each figure against the rows of the specification for sc_buffer_1p (KOSTA requirements, section "Specification for sc_buffer_1p"), used as a reference: the family points have no specification of their own, and the limits are the specification's. They are verdicts at the typical corner of the schematic only; the sign-off of a real variant runs 11 corners, both views (schematic and extracted) and the mismatch runs. Not run here: layout, DRC, LVS, extraction, the extracted view, the other 10 corners and the mismatch runs.

Points that meet every binding row of sc_buffer_1p at tt: cl0p5p_rnone, cl1p_rnone, cl2p_rnone.
Points that miss at least one: cl5p_rnone (4 of 6), cl10p_rnone (4 of 6), cl0p5p_r5k (5 of 6), cl1p_r5k (5 of 6), cl2p_r5k (4 of 6), cl5p_r5k (3 of 6), cl10p_r5k (3 of 6); the last column of the table says which rows and why.

## Figures at tt, schematic

| point | CL pF | RL | supply current at 3.3 V uA | DC gain V/V | unity-gain frequency MHz | phase margin degrees | 0.1% settling ns | DC CMRR dB | binding rows met | misses and why |
|---|---|---|---|---|---|---|---|---|---|---|
| cl0p5p_rnone | 0.5 | none | 417.7 | 12366 | 210 | 70.46 | 24.03 | 74.99 | 6 of 6 | none |
| cl1p_rnone | 1 | none | 573.4 | 10073 | 193.5 | 73.55 | 23.29 | 75.66 | 6 of 6 | none |
| cl2p_rnone | 2 | none | 681.4 | 9964 | 124.6 | 74.62 | 24.99 | 75.6 | 6 of 6 | none |
| cl5p_rnone | 5 | none | 682.4 | 8156 | 84.81 | 73.33 | 41.42 | 76.32 | 4 of 6 | **ugf** 84.81 MHz (limit at least 100 MHz): the sizing gave its aim up: the change made for it made phase_margin miss its aim (64.2 against 66); **settling_0p1** 41.42 ns (limit at most 40 ns): the sizing gave its aim up: the change made for it did not move it toward its aim (margin -20.1 -> -20.16) |
| cl10p_rnone | 10 | none | 682.5 | 7812 | 47.11 | 74.06 | 61.46 | 76.62 | 4 of 6 | **ugf** 47.11 MHz (limit at least 100 MHz): the sizing gave its aim up: the change made for it made phase_margin miss its aim (62.99 against 66); **settling_0p1** 61.46 ns (limit at most 40 ns): the sizing gave its aim up: the change made for it did not move it toward its aim (margin -48.62 -> -48.66) |
| cl0p5p_r5k | 0.5 | 5 kOhm | 535.4 | 1291 | 111.6 | 73.48 | 17.19 | 74.87 | 5 of 6 | **dc_gain** 1291 V/V (limit at least 5000 V/V): the sizing gave its aim up: dc_gain row: no longer pair or mirror is allowed (the pair M1/M2 at L 1.2 um: gate capacitance 203.8 fF over 0.2 x Cnet = 200 fF; the mirror M3/M4 at L 5 um: mirror pole 53.23 MHz under 2 x the crossover gm1/Cc (280 MHz); first-stage gain 218.1) |
| cl1p_r5k | 1 | 5 kOhm | 688.4 | 1766 | 127.1 | 73.94 | 17.09 | 75.97 | 5 of 6 | **dc_gain** 1766 V/V (limit at least 5000 V/V): the sizing gave its aim up: dc_gain row: no longer pair or mirror is allowed (the pair M1/M2 at L 1.2 um: gate capacitance 200.6 fF over 0.2 x Cnet = 200 fF; the mirror M3/M4 at L 5 um: mirror pole 53.23 MHz under 2 x the crossover gm1/Cc (275.6 MHz); first-stage gain 218.1) |
| cl2p_r5k | 2 | 5 kOhm | 686.3 | 1841 | 81.34 | 76.04 | 26.15 | 75.72 | 4 of 6 | **dc_gain** 1841 V/V (limit at least 5000 V/V): the sizing gave its aim up: dc_gain row: one length step of the pair or the mirror would raise the first-stage gain at most from 218.1 to 236.9 (the pair M1/M2 at L 1.2 um), under 1.1 x; **ugf** 81.34 MHz (limit at least 100 MHz): the sizing gave its aim up: ugf row: 58.41 MHz; the current budget 700 uA is spent and the phase margin (69.67 degrees) has less than 4 degrees over its aim 66 to give the second stage's current to the first |
| cl5p_r5k | 5 | 5 kOhm | 689.5 | 1854 | 65.21 | 73.6 | 41.49 | 75.99 | 3 of 6 | **dc_gain** 1854 V/V (limit at least 5000 V/V): the sizing gave its aim up: dc_gain row: one length step of the pair or the mirror would raise the first-stage gain at most from 218.1 to 236.9 (the pair M1/M2 at L 1.2 um), under 1.1 x; **ugf** 65.21 MHz (limit at least 100 MHz): the sizing gave its aim up: ugf row: 48.09 MHz; the current budget 700 uA is spent and the phase margin (67.42 degrees) has less than 4 degrees over its aim 66 to give the second stage's current to the first; **settling_0p1** 41.49 ns (limit at most 40 ns): the sizing gave its aim up: the change made for it did not move it toward its aim (margin -23.23 -> -23.27) |
| cl10p_r5k | 10 | 5 kOhm | 680.1 | 3146 | 32.71 | 72.07 | 78.31 | 79.83 | 3 of 6 | **dc_gain** 3146 V/V (limit at least 5000 V/V): the sizing gave its aim up: dc_gain row: one length step of the pair or the mirror would raise the first-stage gain at most from 344.6 to 377.6 (the pair M1/M2 at L 2 um), under 1.1 x; **ugf** 32.71 MHz (limit at least 100 MHz): the sizing gave its aim up: the change made for it made phase_margin miss its aim (60.41 against 66); **settling_0p1** 78.31 ns (limit at most 40 ns): the sizing gave its aim up: the change made for it did not move it toward its aim (margin -73.33 -> -73.39) |

## Every row at tt, schematic (sc_buffer_1p's binding and stretch rows)

| point | dc_gain (binding, at least 5000 V/V) | phase_margin (binding, at least 60 degrees) | ugf (binding, at least 100 MHz) | settling_0p1 (binding, at most 40 ns) | supply_current (binding, at most 750 uA) | cmrr_dc (binding, at least 60 dB) | psrr_dc (stretch, above 60 dB) | psrr_50k (stretch, above 40 dB) | noise_rms (stretch, under 400 uV rms) | settling_fast (stretch, under 15 ns) | swing_low (stretch, within 0.3 V) | swing_high (stretch, within 0.3 V) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| cl0p5p_rnone | met | met | met | met | met | met | met | met | met | missed | met | met |
| cl1p_rnone | met | met | met | met | met | met | met | met | met | missed | met | met |
| cl2p_rnone | met | met | met | met | met | met | met | met | met | missed | met | met |
| cl5p_rnone | met | met | missed | missed | met | met | met | met | met | missed | met | met |
| cl10p_rnone | met | met | missed | missed | met | met | met | met | met | missed | met | met |
| cl0p5p_r5k | missed | met | met | met | met | met | met | met | met | missed | missed | met |
| cl1p_r5k | missed | met | met | met | met | met | met | met | met | missed | missed | met |
| cl2p_r5k | missed | met | missed | met | met | met | met | met | met | missed | missed | met |
| cl5p_r5k | missed | met | missed | missed | met | met | met | met | met | missed | missed | met |
| cl10p_r5k | missed | met | missed | missed | met | met | met | met | met | missed | met | met |

## Sizing aims not reached

The sizing flow judges the worst of the schematic at tt, ss_125, ff_125 against aims tighter than the limits (spec/sizing.tcl; settle_drift is the settling bench's own check). These gate nothing; they show where a point met at tt may miss at another corner.

- cl0p5p_rnone: phase_margin 63.64 against the aim 66 (given up: phase_margin row: Rz x 1.25 = 7117 ohm would put the zero of Rz and Cc under the loop crossover 70 MHz (Rz at most 6461 ohm))
- cl2p_rnone: ugf 89.32 against the aim 125 (given up: the change made for it made phase_margin miss its aim (64.7 against 66)); settling_0p1 35.89 against the aim 34 (given up: the change made for it did not move it toward its aim (margin -1.887 -> -1.941))
- cl5p_rnone: dc_gain 4400 against the aim 5250 (given up: dc_gain row: one length step of the pair or the mirror would raise the first-stage gain at most from 218.1 to 236.9 (the pair M1/M2 at L 1.2 um), under 1.1 x); ugf 62.26 against the aim 125 (given up: the change made for it made phase_margin miss its aim (64.2 against 66)); settling_0p1 54.1 against the aim 34 (given up: the change made for it did not move it toward its aim (margin -20.1 -> -20.16))
- cl10p_rnone: dc_gain 4235 against the aim 5250 (given up: dc_gain row: one length step of the pair or the mirror would raise the first-stage gain at most from 218.1 to 236.9 (the pair M1/M2 at L 1.2 um), under 1.1 x); ugf 34.85 against the aim 125 (given up: the change made for it made phase_margin miss its aim (62.99 against 66)); settling_0p1 82.62 against the aim 34 (given up: the change made for it did not move it toward its aim (margin -48.62 -> -48.66))
- cl0p5p_r5k: dc_gain 882.6 against the aim 5250 (given up: dc_gain row: no longer pair or mirror is allowed (the pair M1/M2 at L 1.2 um: gate capacitance 203.8 fF over 0.2 x Cnet = 200 fF; the mirror M3/M4 at L 5 um: mirror pole 53.23 MHz under 2 x the crossover gm1/Cc (280 MHz); first-stage gain 218.1)); ugf 78.29 against the aim 125 (given up: the change made for it made phase_margin miss its aim (56.35 against 66))
- cl1p_r5k: dc_gain 1188 against the aim 5250 (given up: dc_gain row: no longer pair or mirror is allowed (the pair M1/M2 at L 1.2 um: gate capacitance 200.6 fF over 0.2 x Cnet = 200 fF; the mirror M3/M4 at L 5 um: mirror pole 53.23 MHz under 2 x the crossover gm1/Cc (275.6 MHz); first-stage gain 218.1)); ugf 89.83 against the aim 125 (given up: ugf row: 89.59 MHz; the current budget 700 uA is spent and the phase margin (66.98 degrees) has less than 4 degrees over its aim 66 to give the second stage's current to the first)
- cl2p_r5k: dc_gain 1237 against the aim 5250 (given up: dc_gain row: one length step of the pair or the mirror would raise the first-stage gain at most from 218.1 to 236.9 (the pair M1/M2 at L 1.2 um), under 1.1 x); ugf 58.56 against the aim 125 (given up: ugf row: 58.41 MHz; the current budget 700 uA is spent and the phase margin (69.67 degrees) has less than 4 degrees over its aim 66 to give the second stage's current to the first); settling_0p1 37.43 against the aim 34 (given up: the change made for it did not move it toward its aim (margin -3.432 -> -3.466))
- cl5p_r5k: dc_gain 1244 against the aim 5250 (given up: dc_gain row: one length step of the pair or the mirror would raise the first-stage gain at most from 218.1 to 236.9 (the pair M1/M2 at L 1.2 um), under 1.1 x); ugf 48.16 against the aim 125 (given up: ugf row: 48.09 MHz; the current budget 700 uA is spent and the phase margin (67.42 degrees) has less than 4 degrees over its aim 66 to give the second stage's current to the first); settling_0p1 57.23 against the aim 34 (given up: the change made for it did not move it toward its aim (margin -23.23 -> -23.27))
- cl10p_r5k: dc_gain 2097 against the aim 5250 (given up: dc_gain row: one length step of the pair or the mirror would raise the first-stage gain at most from 344.6 to 377.6 (the pair M1/M2 at L 2 um), under 1.1 x); phase_margin 65.92 against the aim 66 (given up: phase_margin row: Rz x 1.25 = 2.211e+04 ohm would put the zero of Rz and Cc under the loop crossover 19.51 MHz (Rz at most 2.129e+04 ohm)); ugf 24.26 against the aim 125 (given up: the change made for it made phase_margin miss its aim (60.41 against 66)); settling_0p1 107.3 against the aim 34 (given up: the change made for it did not move it toward its aim (margin -73.33 -> -73.39))

## Against CL

![Unity-gain frequency, phase margin, DC gain and supply current against CL](family.png)

family.png: made by the same run (`make family` (which ran `tclsh bin/kosta family`)), corner tt, schematic view; the dashed lines are the sc_buffer_1p specification's limits.
