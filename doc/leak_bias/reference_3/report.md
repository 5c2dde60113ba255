# leak_bias_core, attempt 3: reference core with a matched mirror

`leak_bias_core.spice` keeps the PMOS Oguey-type core, the start-up, the `VBLEAK` loop and the `VRFR` and `VADP` copies of attempt 2. The main changes are these. The pair ratio goes from 4 to 8 and the stacks from 2 and 6 to 8 and 48. The NMOS closing mirror is now built from long devices (two units per branch, each two W 0.3 um L 10 um in series) under the short cascodes of attempt 2. The `VBLEAK` sink is a long copy of that mirror. On the schematic the cell meets every row of the brief. Over 40 mismatch seeds at typical the core has a sigma of 8.5% of its mean (attempt 2 had 157%), and the test current stays between 181 pA and 455 pA. At the seven corners the core stays between 0.95 and 1.21 times typical and the test current between 277 pA and 408 pA. The cell draws 28.4 nA at ff_hot and starts from 0 V on both ramps at every corner. The cost is area. The cell has 304 um² of MOS gate (sum of W·L), against 130 um² in attempt 2.

The tables of results for `leak_bias_core.spice` come from the decks in this folder (ngspice 45, `cornerMOSlv.lib`, VDD 1.2 V, `VREST` an ideal 0.2 V source, one run per core on cores 2 to 4), and `run_all.sh` reruns them and writes `figures.txt`.

## Why attempt 2 spread

In weak inversion the pair needs UT·ln K across the triode stack, and the triode stack fed from its gate stack gives UT·ln(m/(m − n)). The core settles where moderate inversion in the triode stack makes up the difference, so the current goes roughly as the square of ln K − ln(m/(m − n)). In attempt 2 that difference was about 1, in units of UT. An error in the NMOS mirror adds its log ratio straight to ln K (the `XNA` branch) or to the gate stack's feed (the `XNC` branch). The PDK gives NMOS a threshold sigma of 3.9 mV·um/sqrt(WL), which is 27 mV at W 0.15 um L 0.13 um and a log ratio sigma of about 1.1 between two devices. That moves the crossing by decades.

We turned off mismatch group by group with `mm_ok=0` (variants `g_*` on b3 and `h_*` on e2 below). In both, the mirror devices dominate. At b3 the short cascodes add 12% as well, because a wide L 0.13 um mirror device changes its current by about 2 times between 0.1 V and 0.4 V of drain. The pair, the stacks and the outputs contribute 1% to 3% to the core.

## Changes

- Pair ratio 8 (`XPB_1` to `XPB_192` against `XPA_1` to `XPA_24`, all W 0.3 um L 2 um). With stacks of 8 and 48 the difference above is ln 8 − ln(48/40) = 1.90, so a given mirror error moves the core about half as much.
- Stacks of 8 (triode) and 48 (gate) devices of W 0.15 um L 10 um. The longer stacks bring the core back to 7.3 nA, where the larger ratio alone ran it at 31 nA to 65 nA (b2 to b5).
- NMOS mirror units of two W 0.3 um L 10 um in series, two units per branch. That is 12 um² per branch and about 1.1 mV of threshold sigma. Long NMOS leak more than short ones at ff_hot and their diode sits at 91 mV there, below 4kT/q. That is acceptable here because the cascodes hold the mirror's drains together and the current ratio then needs no saturation. Attempt 4 of the previous study failed at ff_hot (2.26 times typical) because its W 1 um L 1 um cascode diode sat at 46 mV and was itself unsaturated. We kept the cascodes at W 0.15 um L 0.13 um. Their diode `XNB2` is at about 150 mV at ff_hot, and behind long mirror devices their mismatch costs 1.6% (h_cascodes).
- The `VBLEAK` sink is a stack of six W 0.15 um L 10 um NMOS on `gv`, about I/12. The short `XPF`, `XND` and `XNS` mirror of attempt 2 took 13 nA in one seed (variant d2, seed 7) and pushed the supply to 39 nA.
- The replica feed `XPX` is two strings of two W 0.3 um L 2 um in series, the same current as one finger on four times the area. This took the test spread from 23.8% to 21.7% (e1 to e2). The rest of the test spread comes from the replica `XNR` and the test device, 0.5 um² each. It cannot be removed inside the cell.
- Every device is a single finger. Wide devices are repeated instances.

The core current in the benches is the current of `XNA2` plus the kick device `XPS`, which together feed the 24 `XPA` instances. In attempt 2's netlist that reads 0.5% under the `XPA` current at ff_hot (9.66 nA against 9.71 nA). The difference is junction leakage at `vp`.

## Variants

Each variant ran a copy of `bench_mismatch.sp` on its own subcircuit at each corner and over seeds 1 to 40 at typical. The variant subcircuits and benches and the scripts that wrote them are not kept, nor is the NMOS deck behind the drain figure above. Sizes in um. "Mirror" is the unit of `XNB`, `XNA` and `XNC`. Unless noted, the cascodes are W 0.15 L 0.13 and the sink is attempt 2's.

| variant | change | core typical (nA) | core over corners | test over corners (pA) | supply ff_hot (nA) | mc core mean (nA) | mc core sigma | mc core min to max (nA) | mc test min to max (pA) (sigma) |
|---|---|---|---|---|---|---|---|---|---|
| b0 | attempt 2 rebuilt as single fingers | 6.70 | 0.86 to 1.44 | 217 to 437 | 32.3 | 47.25 | 99.8 (211%) | 0.057 to 569 | 2 to 11826 (201%) |
| b1 | mirror W 2 L 0.13 | 7.06 | 0.83 to 1.55 | 221 to 489 | 35.9 | 10.46 | 8.45 (81%) | 0.27 to 38.9 | 11 to 1628 (86%) |
| b2 | b1, K 8, stacks 1 and 6 | 62.95 | 0.81 to 1.23 | 170 to 3092 | 244.3 | 61.28 | 41.3 (67%) | 11.0 to 229 | 4 to 4768 (62%) |
| b3 | b1, K 8, stacks 2 and 12 | 31.59 | 0.81 to 1.24 | 516 to 1610 | 124.1 | 33.55 | 17.4 (52%) | 9.44 to 80.3 | 83 to 2673 (53%) |
| b4 | b2, mirror W 4 L 0.13 | 64.81 | 0.81 to 1.23 | 158 to 3167 | 250.9 | 61.35 | 29.1 (47%) | 18.8 to 164 | 9 to 4451 (54%) |
| b5 | b2, mirror W 2 L 0.3 | 67.95 | 0.84 to 1.20 | 130 to 3245 | 257.9 | 63.91 | 30.9 (48%) | 19.0 to 180 | 9 to 4636 (55%) |
| c1 | attempt 2, mirror W 0.15 L 10 | 6.56 | 0.89 to 1.58 | 221 to 466 | 34.5 | 6.94 | 2.27 (33%) | 2.03 to 11.1 | 74 to 729 (42%) |
| c2 | K 8, stacks 4 and 24, mirror W 0.15 L 10 | 16.26 | 0.93 to 1.14 | 511 to 795 | 61.0 | 16.42 | 2.76 (17%) | 11.6 to 23.0 | 401 to 1474 (31%) |
| c3 | c2 with stacks 6 and 36 | 10.34 | 0.95 to 1.19 | 365 to 543 | 40.2 | 9.95 | 2.19 (22%) | 5.54 to 16.8 | 219 to 618 (27%) |
| c4 | K 4, stacks 2 and 8, mirror W 0.15 L 10 | 9.95 | 0.90 to 1.38 | 333 to 600 | 45.4 | 10.89 | 3.76 (35%) | 5.20 to 19.6 | 182 to 813 (33%) |
| c5 | c2, mirror two W 0.15 L 10 in series | 16.21 | 0.94 to 1.11 | 512 to 773 | 59.6 | 16.09 | 1.85 (12%) | 12.1 to 20.5 | 403 to 1061 (22%) |
| d1 | c5 with stacks 8 and 48 | 7.26 | 0.95 to 1.18 | 272 to 396 | 28.7 | 7.36 | 1.16 (16%) | 5.34 to 9.53 | 136 to 461 (25%) |
| d2 | d1, mirror two W 0.3 L 10 in series | 7.28 | 0.95 to 1.17 | 271 to 393 | 28.5 | 7.38 | 0.97 (13%) | 5.74 to 9.33 | 137 to 448 (23%) |
| d3 | d1 with stacks 7 and 42 | 8.57 | 0.94 to 1.16 | 314 to 450 | 33.1 | 8.60 | 1.13 (13%) | 6.58 to 10.9 | 193 to 557 (23%) |
| d4 | d1 with K 6, stacks 6 and 36 | 7.88 | 0.95 to 1.20 | 284 to 431 | 31.7 | 8.15 | 1.24 (15%) | 5.18 to 10.1 | 188 to 668 (24%) |
| e1 | d2, sink of eight W 0.15 L 10 on `gv` | 7.27 | 0.95 to 1.16 | 271 to 384 | 28.0 | 7.36 | 0.97 (13%) | 5.73 to 9.31 | 170 to 453 (24%) |
| e2 | e1, `XPX` two strings of two | 7.27 | 0.95 to 1.16 | 273 to 388 | 28.0 | 7.36 | 0.97 (13%) | 5.73 to 9.31 | 174 to 444 (22%) |
| e3 | e2, two mirror units per branch | 7.29 | 0.95 to 1.21 | 278 to 413 | 28.0 | 7.38 | 0.63 (8.5%) | 6.32 to 9.47 | 170 to 457 (22%) |
| f1 (`leak_bias_core.spice`) | e3 with a sink of six | 7.29 | 0.95 to 1.21 | 277 to 408 | 28.4 | 7.39 | 0.63 (8.5%) | 6.32 to 9.48 | 181 to 455 (23%) |

Mismatch in one group only (mc core sigma, then mc test sigma). The test device in the bench always carries its own mismatch.

| group | on b3 | on e2 |
|---|---|---|
| pair `XPA`, `XPB` | 1.2%, 12.8% | 1.6%, 13.1% |
| stacks `XPR`, `XPG` | 3.0%, 14.1% | 1.8%, 13.7% |
| mirror `XNB`, `XNA`, `XNC` | 53.8%, 53.1% | 10.4%, 16.1% |
| cascodes `XNB2`, `XNA2`, `XNC2` | 12.3%, 17.5% | 1.6%, 12.4% |
| outputs (start-up, loop, sink, copies) | 0%, 18.5% | 0%, 16.0% |
| replica feed `XPX` | 0%, 14.2% | 0%, 14.1% |

- Wider short mirror devices (b1, b4) help far less than their area suggests, because the cascodes' mismatch reaches the core through the short devices' drain dependence.
- The ratio 8 with longer stacks flattens the corners (ff_hot 1.11 to 1.21 times against 1.38 to 1.58 at ratio 4, c1 and c4 against c2 to f1).
- Stacks of 7 and 42 (d3) run 18% higher and leave 1.9 nA of supply margin at ff_hot. We kept 8 and 48.

## Results at the corners

From `bench_dc.sp`. The test device is W 0.5 um L 2 um with its gate on `VBLEAK`, source 0.2 V and drain 0.5 V. The `VADP` copy equals the `VRFR` copy to the digit at every corner.

| corner | core (nA) | core / typical | replica (pA) | test (pA) | `VBLEAK` (mV) | `VRFR` copy (pA) | off, W 0.15 L 0.13, Vds 0.6 V (pA) | `VRFR` node (mV) | sink (nA) | `gv` (mV) | supply (nA) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| typical | 7.29 | 1.00 | 306 | 292 | 271.3 | 11.8 | 2.39 | 80.3 | 0.97 | 181.5 | 23.1 |
| tt_cold | 7.08 | 0.97 | 297 | 280 | 305.7 | 11.7 | 0.48 | 124.4 | 0.95 | 201.9 | 22.5 |
| tt_hot | 8.24 | 1.13 | 350 | 342 | 196.6 | 15.2 | 43.2 | 16.8 | 1.08 | 137.8 | 26.0 |
| ss_cold | 7.25 | 0.99 | 303 | 277 | 359.0 | 12.0 | 0.012 | 232.9 | 0.58 | 254.2 | 22.5 |
| ss_hot | 8.09 | 1.11 | 341 | 323 | 248.4 | 14.5 | 2.39 | 96.1 | 0.72 | 188.5 | 24.7 |
| ff_cold | 6.91 | 0.95 | 291 | 287 | 255.3 | 11.6 | 7.51 | 42.0 | 1.50 | 150.2 | 22.5 |
| ff_hot | 8.86 | 1.21 | 401 | 408 | 152.0 | 17.9 | 367 | 2.7 | 1.68 | 91.3 | 28.4 |

- The test current is within 277 pA to 408 pA, inside 200 pA to 450 pA.
- At 28.4 nA at ff_hot, one cell per 10 neurons costs 2.84 nA per neuron. The sense branch takes 0.50 nA of it.
- As in attempt 2, the `VRFR` and `VADP` copies are under the discharge device's own leakage at tt_hot and ff_hot, so those devices still need a raised source.

## Start-up

All nodes start at 0 V (`uic`). `VDD` and `VREST` ramp together. The time is the last instant at which the current is 5% away from its final value. The final values equal `bench_dc.sp` within 0.01%.

| corner | 1 us ramp: core (us) | test (us) | 10 ms ramp: core (ms) | test (ms) | kick device at the end (pA) |
|---|---|---|---|---|---|
| typical | 156.0 | 157.8 | 8.48 | 9.93 | 0.00001 |
| tt_cold | 156.7 | 158.5 | 8.24 | 9.93 | 0.0000002 |
| tt_hot | 130.4 | 132.0 | 9.09 | 9.92 | 0.0055 |
| ss_cold | 186.6 | 188.1 | 8.97 | 9.94 | 0.000000002 |
| ss_hot | 143.6 | 146.0 | 9.55 | 9.93 | 0.00013 |
| ff_cold | 122.2 | 123.8 | 7.49 | 9.93 | 0.000066 |
| ff_hot | 78.9 | 76.8 | 8.56 | 9.92 | 0.77 |

The kick device leaves 0.77 pA at ff_hot, 0.009% of the core. On the 1 us ramp the core now takes 79 us to 187 us to settle, against 18 us to 39 us in attempt 2, because the kick current charges the 48-device gate stack and the long mirror. The dead `.op` state of attempt 2 was not revisited, so the transient benches still start from 0 V.

## VREST step

`bench_step.sp`, as in attempt 2 (`VREST` from 0.2 V to 0.22 V at 1 ms and to 0.18 V at 3 ms, 1 ns edges).

| corner | `VBLEAK` change, +20 mV step (mV) | settling to 0.4 mV (us) | overshoot (mV) | change, −40 mV step (mV) | settling (us) | undershoot (mV) |
|---|---|---|---|---|---|---|
| typical | 22.7 | 7.4 | 5.6 | −45.4 | 7.9 | 17.0 |
| tt_cold | 22.6 | 6.2 | 5.2 | −45.2 | 7.6 | 15.7 |
| tt_hot | 22.9 | 7.8 | 5.9 | −45.9 | 8.7 | 17.1 |
| ss_cold | 22.5 | 8.1 | 6.4 | −45.2 | 10.6 | 22.5 |
| ss_hot | 22.9 | 8.9 | 6.1 | −45.9 | 11.6 | 20.0 |
| ff_cold | 22.6 | 5.0 | 3.9 | −45.2 | 6.6 | 9.1 |
| ff_hot | 22.9 | 5.7 | 4.5 | −45.8 | 7.5 | 10.6 |

The loop behaves as in attempt 2. The undershoot at ss_cold grows from 19.7 mV to 22.5 mV, where the new sink runs at 0.58 nA against about 0.9 nA.

## Mismatch (typical, 40 seeds)

From `bench_mismatch.sp` (`mos_tt_mismatch`, seeds 1 to 40, state read after a 400 us start from 0 V).

| figure | mean | sigma | sigma / mean | min | max |
|---|---|---|---|---|---|
| core (nA) | 7.39 | 0.63 | 8.5% | 6.32 | 9.48 |
| test current (pA) | 281.4 | 63.4 | 22.5% | 180.7 | 454.6 |
| `VBLEAK` (mV) | 271.1 | 5.6 | 2.1% | 261.6 | 284.2 |
| `VRFR` copy (pA) | 12.0 | 1.18 | 9.9% | 9.99 | 15.82 |
| `VADP` copy (pA) | 12.0 | 1.12 | 9.3% | 9.81 | 15.19 |
| sink (nA) | 0.98 | 0.073 | 7.5% | 0.84 | 1.14 |
| supply (nA) | 23.3 | 1.65 | 7.1% | 20.16 | 28.27 |

Every sample started, and every test current lies inside the 100 pA to 2000 pA window.

## What missed and what was not run

- No row of the brief missed on the schematic.
- Mismatch was run at typical only. At ff_hot the mirror diode sits at 91 mV and its units are not saturated, so the ratio there depends on the cascodes holding the drains together. The spread at ff_hot is likely larger than at typical and was not simulated.
- The test spread of 22.5% is mostly the replica against the test device (about 13% with only those two and the bench varying). Only a larger leak device in the neuron would reduce it.
- The area about doubles. `XPB` is 192 fingers, and the stacks are 56 devices of W 0.15 um L 10 um. No layout was drawn.
- The dead `.op` state, the `VBLEAK` loop with 10 neurons' gates, supply dips and the discharge devices behind `VRFR` and `VADP` were not simulated, as in attempt 2.

## Devices

Every PMOS bulk is on `VDD` and every NMOS bulk on `VSS`. Every instance is a single finger (`ng=1`). A row with a range stands for that many identical instances.

| name | type | W | L | D G S B |
|---|---|---|---|---|
| XPA_1 to XPA_24 | pmos | 0.3 | 2 | vp vp VDD VDD |
| XPB_1 to XPB_192 | pmos | 0.3 | 2 | d2 vp s VDD |
| XPR1 | pmos | 0.15 | 10 | r1 gr VDD VDD |
| XPR2 to XPR7 | pmos | 0.15 | 10 | r(i) gr r(i−1) VDD |
| XPR8 | pmos | 0.15 | 10 | s gr r7 VDD |
| XPG1 | pmos | 0.15 | 10 | q1 gr VDD VDD |
| XPG2 to XPG47 | pmos | 0.15 | 10 | q(i) gr q(i−1) VDD |
| XPG48 | pmos | 0.15 | 10 | gr gr q47 VDD |
| XNB_1_s1, XNB_2_s1 | nmos | 0.3 | 10 | gv gv gv_1_1 (gv_2_1) VSS |
| XNB_1_s2, XNB_2_s2 | nmos | 0.3 | 10 | gv_1_1 (gv_2_1) gv VSS VSS |
| XNB2 | nmos | 0.15 | 0.13 | d2 d2 gv VSS |
| XNA_1_s1, XNA_2_s1 | nmos | 0.3 | 10 | a1 gv a1_1_1 (a1_2_1) VSS |
| XNA_1_s2, XNA_2_s2 | nmos | 0.3 | 10 | a1_1_1 (a1_2_1) gv VSS VSS |
| XNA2 | nmos | 0.15 | 0.13 | vp d2 a1 VSS |
| XNC_1_s1, XNC_2_s1 | nmos | 0.3 | 10 | c1 gv c1_1_1 (c1_2_1) VSS |
| XNC_1_s2, XNC_2_s2 | nmos | 0.3 | 10 | c1_1_1 (c1_2_1) gv VSS VSS |
| XNC2 | nmos | 0.15 | 0.13 | gr d2 c1 VSS |
| XPS | pmos | 0.15 | 10 | d2 h vp VDD |
| XPH_1, XPH_2 | pmos | 0.3 | 2 | h vp VDD VDD |
| XNH | nmos | 0.15 | 0.13 | h VSS VSS VSS |
| XCH | cap_cmim | 5 (w) | 5 (l) | h VSS (plus, minus) |
| XPX_1_s1, XPX_2_s1 | pmos | 0.3 | 2 | x1_1 (x2_1) vp VDD VDD |
| XPX_1_s2, XPX_2_s2 | pmos | 0.3 | 2 | x vp x1_1 (x2_1) VDD |
| XNK | nmos | 0.5 | 2 | x y z VSS |
| XNR | nmos | 0.5 | 2 | z VBLEAK VREST VSS |
| XNF | nmos | 0.5 | 2 | VDD x y VSS |
| XPT | pmos | 0.15 | 10 | VBLEAK VBLEAK y VDD |
| XNS1 | nmos | 0.15 | 10 | VBLEAK gv k1 VSS |
| XNS2 to XNS5 | nmos | 0.15 | 10 | k(i−1) gv k(i) VSS |
| XNS6 | nmos | 0.15 | 10 | k5 gv VSS VSS |
| XPRF1 | pmos | 0.3 | 10 | rf1 vp VDD VDD |
| XPRF2 to XPRF5 | pmos | 0.3 | 10 | rf(i) vp rf(i−1) VDD |
| XPRF6 | pmos | 0.3 | 10 | VRFR vp rf5 VDD |
| XNRF | nmos | 0.15 | 0.13 | VRFR VRFR VSS VSS |
| XPAD1 | pmos | 0.3 | 10 | ad1 vp VDD VDD |
| XPAD2 to XPAD5 | pmos | 0.3 | 10 | ad(i) vp ad(i−1) VDD |
| XPAD6 | pmos | 0.3 | 10 | VADP vp ad5 VDD |
| XNAD | nmos | 0.15 | 0.13 | VADP VADP VSS VSS |

In the PMOS stacks device i has its source on node i−1 and its drain on node i, counted down from `VDD`. In the sink it is the other way round, counted down from `VBLEAK`.

## Files

| file | content |
|---|---|
| `leak_bias_core.spice` | the subcircuit (variant f1) |
| `bench_dc.sp` | operating point, test device and Vgs-0 leakage |
| `bench_startup_1us.sp`, `bench_startup_10ms.sp` | start-up from 0 V |
| `bench_step.sp` | `VREST` steps |
| `bench_mismatch.sp` | settled state for one corner or one mismatch seed |
| `sim.sh`, `runpar.py` | one run at one corner, and the runner on cores 2 to 4 (from attempt 2) |
| `run_all.sh` | reruns the figures of these decks into `run/` and writes `figures.txt` |
