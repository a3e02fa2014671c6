# Family sweep: the generator over loads, sc_buffer_1p rows as a reference

Run: `make family` (which ran `tclsh bin/kosta family`), commit 3848e3e, 2026-12-18 06:55 UTC; 10 point(s) one after another in 227 s, at most 4 ngspice worker(s) at once.

- Corner tt only (mos_tt, res_typ, cap_typ, 27 C, 3.3 V), schematic view only.
- Each point: the sizing flow (lib/size.tcl, reference mode: refinement on the schematic at tt, ss_125, ff_125), then every bench at tt on the schematic netlist; its sizes and sizing steps are in `build/family/POINT/` (not committed).
- Held fixed at every point (sc_buffer_1p's values, spec/family.tcl): Cc 0.39 pF, current budget 700 uA; l_min its default 0.45 um, no pins. Only the load changes, so the sweep shows what the load alone does.

The verdicts hold each figure against the rows of the specification for sc_buffer_1p (KOSTA requirements, section "Specification for sc_buffer_1p"), used as a reference: the family points have no specification of their own, and the limits are the specification's. They are verdicts at the typical corner of the schematic only; the sign-off of a real variant runs 15 corners, both views (schematic and extracted) and the mismatch runs. Not run here: layout, DRC, LVS, extraction, the extracted view, the other 14 corners and the mismatch runs.

Points that meet every binding row of sc_buffer_1p at tt: cl0p5p_rnone, cl1p_rnone, cl2p_rnone.
Points that miss at least one: cl5p_rnone (4 of 6), cl10p_rnone (4 of 6), cl0p5p_r5k (5 of 6), cl1p_r5k (5 of 6), cl2p_r5k (5 of 6), cl5p_r5k (4 of 6), cl10p_r5k (3 of 6); the last column of the table says which rows and why.

## Figures at tt, schematic

| point | CL pF | RL | supply current at 3.3 V uA | DC gain V/V | unity-gain frequency MHz | phase margin degrees | 0.1% settling ns | DC CMRR dB | binding rows met | misses and why |
|---|---|---|---|---|---|---|---|---|---|---|
| cl0p5p_rnone | 0.5 | none | 422.2 | 12231 | 213.7 | 69.72 | 23.93 | 74.02 | 6 of 6 | none |
| cl1p_rnone | 1 | none | 583.3 | 9901 | 197.1 | 72.92 | 23.09 | 74.8 | 6 of 6 | none |
| cl2p_rnone | 2 | none | 694.1 | 9708 | 129.5 | 73.67 | 23.9 | 73.49 | 6 of 6 | none |
| cl5p_rnone | 5 | none | 684.2 | 8221 | 82.65 | 74.67 | 42.09 | 78.81 | 4 of 6 | **ugf** 82.65 MHz (limit at least 100 MHz): the sizing gave its aim up: the change made for it made phase_margin miss its aim (62.72 against 66); **settling_0p1** 42.09 ns (limit at most 40 ns): the sizing gave its aim up: the change made for it did not move it toward its aim (margin -21.31 -> -21.44) |
| cl10p_rnone | 10 | none | 694.4 | 7838 | 45.76 | 75.56 | 63.93 | 80.48 | 4 of 6 | **ugf** 45.76 MHz (limit at least 100 MHz): the sizing gave its aim up: the change made for it made phase_margin miss its aim (63.11 against 66); **settling_0p1** 63.93 ns (limit at most 40 ns): the sizing gave its aim up: the change made for it did not move it toward its aim (margin -52.12 -> -52.16) |
| cl0p5p_r5k | 0.5 | 5 kOhm | 220.8 | 1311 | 116.9 | 74.2 | 17.15 | 74.45 | 5 of 6 | **dc_gain** 1311 V/V (limit at least 5000 V/V): the sizing gave its aim up: dc_gain row: no longer pair or mirror is allowed (the pair M1/M2 at L 1.2 um: gate capacitance 203.8 fF over 0.2 x Cnet = 200 fF; the mirror M3/M4 at L 5 um: mirror pole 53.23 MHz under 2 x the crossover gm1/Cc (280 MHz); first-stage gain 218.1) |
| cl1p_r5k | 1 | 5 kOhm | 371.8 | 1792 | 126.1 | 75.09 | 17.68 | 74.76 | 5 of 6 | **dc_gain** 1792 V/V (limit at least 5000 V/V): the sizing gave its aim up: dc_gain row: no longer pair or mirror is allowed (the pair M1/M2 at L 1.2 um: gate capacitance 203.8 fF over 0.2 x Cnet = 200 fF; the mirror M3/M4 at L 5 um: mirror pole 53.23 MHz under 2 x the crossover gm1/Cc (280 MHz); first-stage gain 218.1) |
| cl2p_r5k | 2 | 5 kOhm | 694 | 2541 | 126.9 | 74.38 | 17.94 | 75.48 | 5 of 6 | **dc_gain** 2541 V/V (limit at least 5000 V/V): the sizing gave its aim up: dc_gain row: no longer pair or mirror is allowed (the pair M1/M2 at L 1.2 um: gate capacitance 203.8 fF over 0.2 x Cnet = 200 fF; the mirror M3/M4 at L 5 um: mirror pole 53.23 MHz under 2 x the crossover gm1/Cc (280 MHz); first-stage gain 218.1) |
| cl5p_r5k | 5 | 5 kOhm | 704.3 | 2554 | 74.02 | 76.04 | 32.29 | 73.91 | 4 of 6 | **dc_gain** 2554 V/V (limit at least 5000 V/V): the sizing gave its aim up: dc_gain row: one length step of the pair or the mirror would raise the first-stage gain at most from 218.1 to 236.9 (the pair M1/M2 at L 1.2 um), under 1.1 x; **ugf** 74.02 MHz (limit at least 100 MHz): the sizing gave its aim up: ugf row: 54.22 MHz; the current budget 700 uA is spent and the phase margin (69.23 degrees) has less than 4 degrees over its aim 66 to give the second stage's current to the first |
| cl10p_r5k | 10 | 5 kOhm | 694.3 | 2593 | 52.36 | 73.93 | 50.87 | 79.67 | 3 of 6 | **dc_gain** 2593 V/V (limit at least 5000 V/V): the sizing gave its aim up: dc_gain row: one length step of the pair or the mirror would raise the first-stage gain at most from 218.1 to 236.9 (the pair M1/M2 at L 1.2 um), under 1.1 x; **ugf** 52.36 MHz (limit at least 100 MHz): the sizing gave its aim up: the change made for it made phase_margin miss its aim (63.58 against 66); **settling_0p1** 50.87 ns (limit at most 40 ns): the sizing gave its aim up: the change made for it did not move it toward its aim (margin -36.16 -> -36.31) |

## Every row at tt, schematic (sc_buffer_1p's binding and stretch rows)

| point | dc_gain (binding, at least 5000 V/V) | phase_margin (binding, at least 60 degrees) | ugf (binding, at least 100 MHz) | settling_0p1 (binding, at most 40 ns) | supply_current (binding, at most 750 uA) | cmrr_dc (binding, at least 60 dB) | psrr_dc (stretch, above 60 dB) | psrr_50k (stretch, above 40 dB) | noise_rms (stretch, under 400 uV rms) | settling_fast (stretch, under 15 ns) | swing_low (stretch, within 0.3 V) | swing_high (stretch, within 0.3 V) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| cl0p5p_rnone | met | met | met | met | met | met | met | met | met | missed | met | met |
| cl1p_rnone | met | met | met | met | met | met | met | met | met | missed | met | met |
| cl2p_rnone | met | met | met | met | met | met | met | met | met | missed | met | met |
| cl5p_rnone | met | met | missed | missed | met | met | met | met | met | missed | met | met |
| cl10p_rnone | met | met | missed | missed | met | met | met | met | met | missed | met | met |
| cl0p5p_r5k | missed | met | met | met | met | met | met | met | met | missed | missed | missed |
| cl1p_r5k | missed | met | met | met | met | met | met | met | met | missed | missed | missed |
| cl2p_r5k | missed | met | met | met | met | met | met | met | met | missed | missed | missed |
| cl5p_r5k | missed | met | missed | met | met | met | met | met | met | missed | missed | missed |
| cl10p_r5k | missed | met | missed | missed | met | met | met | met | met | missed | missed | missed |

## Sizing aims not reached

The sizing flow judges the worst of the schematic at tt, ss_125, ff_125 against aims tighter than the limits (spec/sizing.tcl; settle_drift is the settling bench's own check). These gate nothing; they show where a point met at tt may miss at another corner.

- cl0p5p_rnone: phase_margin 63.29 against the aim 66 (given up: phase_margin row: Rz x 1.25 = 7117 ohm would put the zero of Rz and Cc under the loop crossover 70 MHz (Rz at most 6461 ohm))
- cl2p_rnone: dc_gain 5227 against the aim 5250 (given up: dc_gain row: one length step of the pair or the mirror would raise the first-stage gain at most from 218.1 to 236.9 (the pair M1/M2 at L 1.2 um), under 1.1 x); ugf 93.1 against the aim 125 (given up: the change made for it made phase_margin miss its aim (64.92 against 66)); settling_0p1 35.03 against the aim 34 (given up: the change made for it did not move it toward its aim (margin -1.03 -> -1.089))
- cl5p_rnone: dc_gain 4489 against the aim 5250 (given up: dc_gain row: one length step of the pair or the mirror would raise the first-stage gain at most from 218.1 to 236.9 (the pair M1/M2 at L 1.2 um), under 1.1 x); ugf 60.26 against the aim 125 (given up: the change made for it made phase_margin miss its aim (62.72 against 66)); settling_0p1 55.31 against the aim 34 (given up: the change made for it did not move it toward its aim (margin -21.31 -> -21.44))
- cl10p_rnone: dc_gain 4282 against the aim 5250 (given up: dc_gain row: one length step of the pair or the mirror would raise the first-stage gain at most from 218.1 to 236.9 (the pair M1/M2 at L 1.2 um), under 1.1 x); ugf 33.64 against the aim 125 (given up: the change made for it made phase_margin miss its aim (63.11 against 66)); settling_0p1 86.12 against the aim 34 (given up: the change made for it did not move it toward its aim (margin -52.12 -> -52.16))
- cl0p5p_r5k: dc_gain 888.9 against the aim 5250 (given up: dc_gain row: no longer pair or mirror is allowed (the pair M1/M2 at L 1.2 um: gate capacitance 203.8 fF over 0.2 x Cnet = 200 fF; the mirror M3/M4 at L 5 um: mirror pole 53.23 MHz under 2 x the crossover gm1/Cc (280 MHz); first-stage gain 218.1)); ugf 81.03 against the aim 125 (given up: the change made for it made phase_margin miss its aim (58.08 against 66))
- cl1p_r5k: dc_gain 1194 against the aim 5250 (given up: dc_gain row: no longer pair or mirror is allowed (the pair M1/M2 at L 1.2 um: gate capacitance 203.8 fF over 0.2 x Cnet = 200 fF; the mirror M3/M4 at L 5 um: mirror pole 53.23 MHz under 2 x the crossover gm1/Cc (280 MHz); first-stage gain 218.1)); ugf 88.31 against the aim 125 (given up: the change made for it made phase_margin miss its aim (60.5 against 66))
- cl2p_r5k: dc_gain 1623 against the aim 5250 (given up: dc_gain row: no longer pair or mirror is allowed (the pair M1/M2 at L 1.2 um: gate capacitance 203.8 fF over 0.2 x Cnet = 200 fF; the mirror M3/M4 at L 5 um: mirror pole 53.23 MHz under 2 x the crossover gm1/Cc (280 MHz); first-stage gain 218.1)); ugf 90.83 against the aim 125 (given up: the change made for it made phase_margin miss its aim (65.3 against 66))
- cl5p_r5k: dc_gain 1619 against the aim 5250 (given up: dc_gain row: one length step of the pair or the mirror would raise the first-stage gain at most from 218.1 to 236.9 (the pair M1/M2 at L 1.2 um), under 1.1 x); ugf 54.29 against the aim 125 (given up: ugf row: 54.22 MHz; the current budget 700 uA is spent and the phase margin (69.23 degrees) has less than 4 degrees over its aim 66 to give the second stage's current to the first); settling_0p1 45.34 against the aim 34 (given up: the change made for it did not move it toward its aim (margin -11.34 -> -11.4)); supply_current 704.8 against the aim 700 (given up: the change made for it did not move it toward its aim (margin -4.754 -> -4.754))
- cl10p_r5k: dc_gain 1676 against the aim 5250 (given up: dc_gain row: one length step of the pair or the mirror would raise the first-stage gain at most from 218.1 to 236.9 (the pair M1/M2 at L 1.2 um), under 1.1 x); ugf 38.78 against the aim 125 (given up: the change made for it made phase_margin miss its aim (63.58 against 66)); settling_0p1 70.16 against the aim 34 (given up: the change made for it did not move it toward its aim (margin -36.16 -> -36.31))

## Against CL

![Unity-gain frequency, phase margin, DC gain and supply current against CL](family.png)

family.png: made by the same run (`make family` (which ran `tclsh bin/kosta family`)), corner tt, schematic view; the dashed lines are the sc_buffer_1p specification's limits.
