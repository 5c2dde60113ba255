# leak_bias_core: current reference and bias outputs

`leak_bias_core.spice` holds a self-biased PMOS Oguey-type reference with a cascoded short NMOS closing mirror, a PMOS kick start-up, the cascoded `VBLEAK` loop and the `VRFR` and `VADP` copies. On the schematic at the seven corners it meets the corner rows. The core runs at 6.7 nA at typical and stays between 0.86 and 1.45 times that. The test device on `VBLEAK` carries 217 pA to 437 pA. It starts from 0 V on both ramps at every corner, and the whole cell draws 32.3 nA at ff_hot. It fails the mismatch row badly. Over 40 samples at typical the core spans 0.035 nA to 315 nA, so the circuit is not ready for layout. The tables of results and the figures of attempt 4 come from the decks in this folder (ngspice 45, `cornerMOSlv.lib`, VDD 1.2 V, `VREST` an ideal 0.2 V source), and `run_all.sh` reruns them and writes `figures.txt`.

## Circuit

- Core: `XPA` (diode) and `XPB` (4 times `XPA`, source on `s`) form the PMOS pair. The triode stack `XPR1`, `XPR2` (two W 0.15 um L 10 um in series) runs from `VDD` to `s`. Its gate `gr` is the gate of a diode stack `XPG1` to `XPG6` (six in series) fed by a copy of the core current. In weak inversion the pair needs a drop of UT·ln 4 across the triode stack, while the triode stack carrying the gate stack's current needs UT·ln(1/(1 − 2/6)). The core therefore settles where the triode stack is in moderate inversion, at a few times the PMOS specific current, and no threshold enters.
- Closing mirror: `XNB`, `XNA` and `XNC` (W 0.15 um L 0.13 um) are cascoded by `XNB2`, `XNA2` and `XNC2` of the same size, with `XNB2` diode-connected on top of `XNB`. The cascodes hold all three drains within about 20 mV of `gv`, so the drain dependence of the short devices cancels. At ff_hot `gv` sits at 0.16 V, above 4kT/q.
- Copies: every L 2 um PMOS uses 0.3 um fingers, the width of one `XPA` finger. A copy of width w then carries I·w/7.2 um at every corner within 4%. The deck that compared the copies is not kept. In our first build the narrow copies (W 0.3 um against one 6 um finger) moved by 1.7 times between corners.
- Start-up: `XPS` (W 0.15 um L 10 um) runs from `vp` to `d2` with its gate on `h`. `h` starts at 0 V on the `cap_cmim` `XCH`, is charged by the sense copy `XPH` (I/12) and is pulled down only by the off current of `XNH`. Once the core runs, `h` ends above `vp`, so the kick device's gate sits 62 mV to 288 mV above its source.
- `VBLEAK`: `XPX` feeds I/24 into the replica `XNR` (W 0.5 um L 2 um, source on `VREST`) through the cascode `XNK`. The cascode's gate is the follower's source `y`, so the replica's drain `z` stays between 0.47 V and 0.61 V while the high node `x` moves from 0.51 V to 1.06 V. The follower `XNF`, the shift `XPT` (W 0.15 um L 10 um, bulk on `VDD`) and the sink `XNS` (fed by `XPF` through `XND`, about 0.9 nA) follow the first attempt's loop. The longer shift device gives the headroom that the cascode needs at ff_hot.
- `VRFR`, `VADP`: each is fed by a stack of six W 0.3 um L 10 um PMOS (about I/620) into a diode-connected W 0.15 um L 0.13 um NMOS.

The ratios are parameters `wrep`, `wsf` and `wsense` of the subcircuit. The stack counts are noted in its header.

## Results at the corners

From `bench_dc.sp`. The test device is W 0.5 um L 2 um with its gate on `VBLEAK`, source 0.2 V and drain 0.5 V.

| corner | core (nA) | core / typical | replica (pA) | test (pA) | `VBLEAK` (mV) | `VRFR` copy (pA) | off, W 0.15 L 0.13, Vds 0.6 V (pA) | `VRFR` node (mV) | supply (nA) |
|---|---|---|---|---|---|---|---|---|---|
| typical | 6.70 | 1.00 | 280 | 268 | 268.6 | 10.9 | 2.39 | 77.5 | 22.0 |
| tt_cold | 6.22 | 0.93 | 260 | 246 | 302.0 | 10.3 | 0.48 | 120.3 | 20.5 |
| tt_hot | 8.19 | 1.22 | 345 | 337 | 196.0 | 15.1 | 43.2 | 16.7 | 26.9 |
| ss_cold | 5.75 | 0.86 | 239 | 217 | 352.2 | 9.5 | 0.012 | 226.2 | 18.9 |
| ss_hot | 7.32 | 1.09 | 306 | 288 | 244.2 | 13.3 | 2.39 | 92.9 | 24.0 |
| ff_cold | 6.64 | 0.99 | 278 | 277 | 254.3 | 11.1 | 7.51 | 40.9 | 21.8 |
| ff_hot | 9.71 | 1.45 | 427 | 437 | 154.5 | 19.0 | 367 | 2.8 | 32.3 |

- The `VADP` copy equals the `VRFR` copy to the digit at every corner.
- The test current is within 0.72 to 1.46 times 300 pA. At ff_hot it is 3% under the limit of 450 pA.
- The `VRFR` and `VADP` copies are below the discharge device's own Vgs-0 leakage at tt_hot (15 pA against 43 pA) and ff_hot (19 pA against 367 pA), and only 1.5 times above it at ff_cold. At ff_hot the copy's diode sits at 2.8 mV. This confirms that the discharge devices need a raised source there.
- Supply at ff_hot is 32.3 nA, so one cell per 10 neurons costs 3.23 + 1.61 = 4.84 nA per neuron, inside 5 nA. The sense branch takes 0.50 nA of this and the `VBLEAK` sink 1.5 nA.

## Start-up

All nodes start at 0 V (`uic`). `VDD` and `VREST` ramp together. The time is the last instant at which the core current (or the test current) is 5% away from its final value. The final values equal `bench_dc.sp` to five digits.

| corner | 1 us ramp: core (us) | test (us) | 10 ms ramp: core (ms) | test (ms) |
|---|---|---|---|---|
| typical | 20.5 | 21.1 | 7.58 | 9.93 |
| tt_cold | 20.7 | 21.0 | 7.61 | 9.93 |
| tt_hot | 20.0 | 20.3 | 8.10 | 9.92 |
| ss_cold | 38.7 | 39.2 | 8.49 | 9.94 |
| ss_hot | 22.9 | 23.4 | 8.37 | 9.92 |
| ff_cold | 19.1 | 19.6 | 7.41 | 9.94 |
| ff_hot | 17.9 | 18.0 | 8.11 | 9.92 |

On the 10 ms ramp both currents settle before the ramp ends, because the core current depends on `VDD` only weakly and the test current follows `VREST`. The kick device leaves 0.64 pA at ff_hot (0.007% of the core current). The sense branch draws 0.50 nA there, which we count in the supply.

Note that `.op` can land on a dead state in which `h` has floated up through `XPH`'s off current. The gear-method decks found it at every corner, and `bench_dc.sp` found the running state. A start from 0 V always ran in our benches, but a supply dip that leaves `h` charged could hold the core off. The transient benches therefore start from 0 V rather than from `.op`.

## VREST step

`bench_step.sp` starts from 0 V, then steps `VREST` from 0.2 V to 0.22 V at 1 ms and to 0.18 V at 3 ms (1 ns edges).

| corner | `VBLEAK` change, +20 mV step (mV) | settling to 0.4 mV (us) | overshoot (mV) | change, −40 mV step (mV) | settling (us) | undershoot (mV) |
|---|---|---|---|---|---|---|
| typical | 22.7 | 7.6 | 5.7 | −45.4 | 8.7 | 17.8 |
| tt_cold | 22.6 | 7.5 | 5.6 | −45.2 | 8.0 | 18.0 |
| tt_hot | 22.9 | 7.5 | 5.6 | −45.8 | 8.4 | 16.3 |
| ss_cold | 22.5 | 7.9 | 5.7 | −45.1 | 10.3 | 19.7 |
| ss_hot | 22.9 | 8.3 | 5.7 | −45.8 | 10.5 | 18.0 |
| ff_cold | 22.6 | 6.1 | 5.2 | −45.2 | 7.7 | 16.0 |
| ff_hot | 22.9 | 5.1 | 4.0 | −45.7 | 7.1 | 9.9 |

`VBLEAK` settles within about 10 us at every corner. It overshoots by about a quarter of the +20 mV step and a third to two fifths of the −40 mV step. We measured only the first peak and the settling time. Whether that peak is a single overshoot from the edge's coupling or the start of a ring was not checked, and neither was the loop with the neurons' gate load.

## Mismatch (typical, 40 seeds)

From `bench_mismatch.sp` (`mos_tt_mismatch`, seeds 1 to 40, state read after a 400 us start from 0 V).

| figure | mean | sigma | min | max |
|---|---|---|---|---|
| core (nA) | 38.0 | 59.8 | 0.035 | 314.5 |
| test current (pA) | 978 | 1265 | 3.8 | 4417 |
| `VBLEAK` (mV) | 257.8 | 77.4 | 141.6 | 358.8 |
| `VRFR` copy (pA) | 67.7 | 98.7 | 0.41 | 489 |
| `VADP` copy (pA) | 67.6 | 100.1 | 0.41 | 505 |
| supply (nA) | 100.3 | 117.3 | 0.18 | 530.5 |

This row fails. The core's operating point is the crossing of two curves that differ only by a ratio of two stack lengths, so a few millivolts of mismatch between the minimum-size NMOS mirror devices or the W 0.15 um triode and gate stacks move it by decades. Twelve seeds ended between 0.035 nA and 0.21 nA, and twelve above 50 nA. With the NMOS mirror and cascodes at W 1 um L 1 um (attempt 4 below) the spread falls to a sigma of 4.3 nA on 8.4 nA, but ff_hot rises to 2.26 times typical.

## Attempts

| attempt | topology | figures |
|---|---|---|
| 1 | first attempt's PMOS Oguey core (K 4 and 8, triode and gate stacks of equal length, n = m) with a cascoded W 0.15 um L 0.13 um NMOS mirror | 0.02 nA to 3 nA, set by leakage. With an exact mirror, n = m has no weak or moderate inversion solution. The first attempt's currents came from its mirror errors. |
| 2 | the same with a gate stack longer than the triode stack (K 4, 1 to 2) | 6.00 nA typical, 0.83 to 1.56 times. Narrow copies off by up to 1.7 times. |
| 3 (best, `leak_bias_core.spice`) | K 4, stacks 2 to 6, 0.3 um fingers throughout, `XPA` 24 fingers | table above, 0.86 to 1.45 times. Mismatch fails. |
| 4 (`leak_bias_core_a4.spice`) | attempt 3 with the NMOS mirror and cascodes at W 1 um L 1 um | 7.13 nA typical, 0.87 to 2.26 times (ff_hot 16.1 nA, test 695 pA, supply 50.5 nA). Mismatch sigma 4.3 nA on 8.4 nA, min 1.75, max 19.7. |

The variants of attempt 2 and the ratios that led to attempt 3 came from two core sweeps, whose decks are not kept. A larger ratio of gate stack to triode stack lowers ff_hot, for example 1.31 times at 1 to 4 (10 nA), because a part of the ff_hot excess is an absolute leakage that matters less at higher current. We did not find its source. The deck of attempt 1 was overwritten by the sweep of attempt 2, so its figures are not rerun by `run_all.sh`.

## What missed and what was not run

- Mismatch is the open problem. The next step is larger-area devices in the mirror and the stacks, with the NMOS area held where ff_hot stays under about 1.5 times. A mismatch run at the corners was not done.
- ff_hot core is 1.45 times typical, inside the factor of 1.5 but outside the ±30% aimed for.
- The dead `.op` state was not removed. The stability of the `VBLEAK` loop with 10 neurons' gates, the `VREST` rail itself and the supply crossings were not simulated.
- `VRFR` and `VADP` are copies only. Their discharge devices with raised sources were not built.

## Devices

Every PMOS bulk is on `VDD` and every NMOS bulk on `VSS`. Width is the total over the fingers, in um.

| name | type | W | L | fingers | D G S B |
|---|---|---|---|---|---|
| XPA | pmos | 7.2 | 2 | 24 | vp vp VDD VDD |
| XPB | pmos | 28.8 | 2 | 96 | d2 vp s VDD |
| XPR1 | pmos | 0.15 | 10 | 1 | r1 gr VDD VDD |
| XPR2 | pmos | 0.15 | 10 | 1 | s gr r1 VDD |
| XPG1 | pmos | 0.15 | 10 | 1 | q1 gr VDD VDD |
| XPG2 | pmos | 0.15 | 10 | 1 | q2 gr q1 VDD |
| XPG3 | pmos | 0.15 | 10 | 1 | q3 gr q2 VDD |
| XPG4 | pmos | 0.15 | 10 | 1 | q4 gr q3 VDD |
| XPG5 | pmos | 0.15 | 10 | 1 | q5 gr q4 VDD |
| XPG6 | pmos | 0.15 | 10 | 1 | gr gr q5 VDD |
| XNB | nmos | 0.15 | 0.13 | 1 | gv gv VSS VSS |
| XNB2 | nmos | 0.15 | 0.13 | 1 | d2 d2 gv VSS |
| XNA | nmos | 0.15 | 0.13 | 1 | a1 gv VSS VSS |
| XNA2 | nmos | 0.15 | 0.13 | 1 | vp d2 a1 VSS |
| XNC | nmos | 0.15 | 0.13 | 1 | c1 gv VSS VSS |
| XNC2 | nmos | 0.15 | 0.13 | 1 | gr d2 c1 VSS |
| XPS | pmos | 0.15 | 10 | 1 | d2 h vp VDD |
| XPH | pmos | 0.6 | 2 | 2 | h vp VDD VDD |
| XNH | nmos | 0.15 | 0.13 | 1 | h VSS VSS VSS |
| XCH | cap_cmim | 5 (w) | 5 (l) | | h VSS (plus, minus) |
| XPX | pmos | 0.3 | 2 | 1 | x vp VDD VDD |
| XNK | nmos | 0.5 | 2 | 1 | x y z VSS |
| XNR | nmos | 0.5 | 2 | 1 | z VBLEAK VREST VSS |
| XNF | nmos | 0.5 | 2 | 1 | VDD x y VSS |
| XPT | pmos | 0.15 | 10 | 1 | VBLEAK VBLEAK y VDD |
| XPF | pmos | 0.9 | 2 | 3 | sd vp VDD VDD |
| XND | nmos | 0.15 | 0.13 | 1 | sd sd VSS VSS |
| XNS | nmos | 0.15 | 0.13 | 1 | VBLEAK sd VSS VSS |
| XPRF1 | pmos | 0.3 | 10 | 1 | rf1 vp VDD VDD |
| XPRF2 | pmos | 0.3 | 10 | 1 | rf2 vp rf1 VDD |
| XPRF3 | pmos | 0.3 | 10 | 1 | rf3 vp rf2 VDD |
| XPRF4 | pmos | 0.3 | 10 | 1 | rf4 vp rf3 VDD |
| XPRF5 | pmos | 0.3 | 10 | 1 | rf5 vp rf4 VDD |
| XPRF6 | pmos | 0.3 | 10 | 1 | VRFR vp rf5 VDD |
| XNRF | nmos | 0.15 | 0.13 | 1 | VRFR VRFR VSS VSS |
| XPAD1 | pmos | 0.3 | 10 | 1 | ad1 vp VDD VDD |
| XPAD2 | pmos | 0.3 | 10 | 1 | ad2 vp ad1 VDD |
| XPAD3 | pmos | 0.3 | 10 | 1 | ad3 vp ad2 VDD |
| XPAD4 | pmos | 0.3 | 10 | 1 | ad4 vp ad3 VDD |
| XPAD5 | pmos | 0.3 | 10 | 1 | ad5 vp ad4 VDD |
| XPAD6 | pmos | 0.3 | 10 | 1 | VADP vp ad5 VDD |
| XNAD | nmos | 0.15 | 0.13 | 1 | VADP VADP VSS VSS |

## Files

| file | content |
|---|---|
| `leak_bias_core.spice` | the subcircuit |
| `bench_dc.sp` | operating point, test device and Vgs-0 leakage |
| `bench_startup_1us.sp`, `bench_startup_10ms.sp` | start-up from 0 V |
| `bench_step.sp` | `VREST` steps |
| `bench_mismatch.sp` | one mismatch seed |
| `leak_bias_core_a4.spice`, `bench_dc_a4.sp`, `bench_mismatch_a4.sp` | attempt 4, with the two benches that gave its figures |
| `sim.sh`, `runpar.py` | one run at one corner, and the runner on cores 2 to 4 |
| `run_all.sh` | reruns the figures of these decks into `run/` and writes `figures.txt` |
