# Leak bias and source returns of the neuron

The leak of the LIF cell is one `sg13_lv_nmos` (W 0.5 um, L 2 um) from the membrane `IIN` to its return, biased in subthreshold by `VBLEAK`. Two other NMOS devices sink from the membrane when they are off, the reset (W 2 um, L 1 um) and the adaptation sink (W 0.15 um, L 0.13 um). The first inverter's NMOS has its gate on the membrane and sets the trip level. We compared four ways of returning these devices and of setting `VBLEAK`:

| scheme | leak, `inv1_n`, reset and `adp_sink` return to | `VBLEAK` | replica source |
|---|---|---|---|
| A | `VSS` | fixed at 39.26 mV, the replica's value at typical | `VSS` |
| B | `VREST` (0.2 V) | found by the replica search at each corner (committed design) | `VREST` |
| C | `VREST` (0.2 V) | fixed at 272.16 mV, the replica's value at typical | `VREST` |
| D | `VSS` | found by the replica search at each corner | `VSS` |

The replica is the bench's own W 0.5 um, L 2 um device with its drain held at 0.5 V. In B and D the rheobase and rest benches sweep its gate and apply the gate voltage at which it carries 300 pA. In A and C the same sweep runs, but `VBLEAK` is held at the typical value and the replica current at that gate is printed as `fixed_replica_pa`. C is what a user without a bias cell gets. In A and D the cell keeps its `VREST` pin, which then connects to nothing.

## Method

Every figure below is from the schematic (`--schematic`), because the layout is not drawn yet. Each scheme was run in its own worktree of commit e92e19c beside `/work/main`, with `sugartile/neuron/lif.json` at blob feb53fd (`inv2_p` W 0.5 um, L 0.13 um). The benches `trip.sp`, `kick.sp`, `rheobase.sp` and `rest.sp` were copied in with their `[[bench]]` entries before they were committed, at blobs bfdbaff, e6b0250, 93fe38f and 43b5a3e, which are the versions in commit 5510426. The changes for each scheme are in `doc/bias_study/`:

| file | scheme | change |
|---|---|---|
| (none) | B | none |
| `scheme_A.patch` | A | `TOPOLOGY` returns on `VSS`, replica source on `VSS`, fixed `VBLEAK` in `rheobase.sp` and `rest.sp` |
| `scheme_C.patch` | C | fixed `VBLEAK` in `rheobase.sp` and `rest.sp` |
| `scheme_D.patch` | D | `TOPOLOGY` returns on `VSS`, replica source on `VSS` |
| `diagnostic.patch` | B, C | `VRFR` and `VADP` at 0.15 V, see below |

In each worktree we ran `make views` and then, for every bench and corner, from the worktree's root:

```
taskset -c 6,7 signoff sim signoff/lif.toml BENCH --schematic --corner NAME
```

The trip and kick benches were not changed, since neither uses the replica (the trip bench sets `VBLEAK` to 0.2 V, the kick bench to 0 V). A and D therefore share their trip and kick figures, as do B and C. The trip bench also runs its 40 mismatch samples at each corner. The 112 runs took 554 s on two cores, and the four `make views` about 55 s each.

## Results

Figures in bold miss their row.

`VBLEAK` and the replica current at the applied gate:

| scheme | figure | typical | tt_cold | tt_hot | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|---|
| A | replica current (pA) at 39.26 mV | 300 | 82.7 | 2757 | 12.6 | 664 | 488 | 10388 |
| B | `VBLEAK` (mV) for 300 pA | 272.2 | 307.7 | 191.8 | 361.3 | 245.7 | 256.6 | 140.6 |
| C | replica current (pA) at 272.16 mV | 300 | 85.3 | 2616 | 12.6 | 614 | 519 | 10101 |
| D | `VBLEAK` (mV) for 300 pA | 39.3 | 76.2 | -44.5 | 129.6 | 9.5 | 25.4 | -95.6 |

Trip level (mV), row 450 to 750:

| scheme | typical | tt_cold | tt_hot | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| A, D | 460.9 | 476.7 | **424.3** | 529.0 | 480.9 | **425.4** | **370.5** |
| B, C | 642.7 | 656.2 | 611.3 | 695.2 | 657.7 | 615.1 | 566.4 |

The 40-sample trip sigma is 18.4 mV to 23.0 mV in B and C and 21.9 mV to 24.3 mV in A and D. It misses its 15 mV row in every scheme and does not bear on the choice.

Kick (mV), row 90 to 130:

| scheme | typical | tt_cold | tt_hot | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| A, D | 93.8 | 95.0 | **81.3** | 97.0 | 94.5 | **88.5** | **no spike** |
| B, C | 98.4 | 98.4 | 98.5 | 99.9 | 99.8 | 97.5 | 97.6 |

At ff_hot in A and D the off current on the membrane is above the bench's 10 nA input, so the membrane never reaches the trip level within the 1 ms transient.

Rheobase (pA), row 100 to 2000:

| scheme | typical | tt_cold | tt_hot | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| A | 751 | 251 | **7558** | **above 20000** | **3161** | 966 | **above 20000** |
| B | 336 | 338 | 336 | **4871, not confirmed** | 341 | 326 | 346 |
| C | 336 | **96, not confirmed** | **2860** | **4606, not confirmed** | 697 | 566 | **10629** |
| D | 751 | 461 | **5209** | **above 20000** | **2806** | 786 | **15273** |

"Above 20000" means that `SPIKE` never passed 0.1·VDD in the bench's DC sweep up to 20 nA. "Not confirmed" gives the DC sweep's figure where the transient at 1.1 times gave no spike within 250 ms, so the bench printed no value.

Current at rest (nA), row at most 5:

| scheme | typical | tt_cold | tt_hot | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| A | 0.050 | 0.026 | 0.399 | 0.0072 | 0.046 | 0.140 | 2.85 |
| B | 0.048 | 0.024 | 0.379 | 0.0068 | 0.044 | 0.133 | 2.71 |
| C | 0.048 | 0.024 | 0.378 | 0.0068 | 0.044 | 0.133 | 2.69 |
| D | 0.050 | 0.026 | 0.400 | 0.0072 | 0.046 | 0.140 | 2.85 |

The rest current hardly depends on the bias, because with no input the membrane settles at its return and the leak carries almost nothing. It is the inverters' off current at ff_hot.

## Rows met

| scheme | trip level | kick | rheobase | current at rest |
|---|---|---|---|---|
| A | 4 of 7 | 4 of 7 | 3 of 7 | 7 of 7 |
| B | 7 of 7 | 7 of 7 | 6 of 7 (not ss_cold) | 7 of 7 |
| C | 7 of 7 | 7 of 7 | 3 of 7 | 7 of 7 |
| D | 4 of 7 | 4 of 7 | 3 of 7 | 7 of 7 |

Returning the devices to `VSS` loses the trip row at the fast and hot corners, because the first inverter then switches 166 mV to 196 mV lower, and it loses the rheobase row even with an ideal replica (D). In D the leak carries 300 pA at every corner, yet the rheobase reaches 15.3 nA at ff_hot. The reset and the adaptation sink, with their gates near 0 V and their sources on `VSS`, sink the rest. D also needs `VBLEAK` 96 mV below `VSS` at ff_hot, which no on-chip bias can give. The rheobase in B tracks the replica closely, at 1.09 to 1.15 times its 300 pA.

## The rheobase at ss_cold

At ss_cold every scheme misses the rheobase row for a reason outside the leak bias. The rest bench shows the free refractory node at 377 mV and the adaptation node at 427 mV in B and C (221 mV and 413 mV in A and D), while both sit under 25 mV at every other corner. With `VRFR` and `VADP` at 0 V the dischargers carry almost nothing at ss_cold, so the nodes float up until their off current balances the leakage into the nodes. At 377 mV the reset's gate is 177 mV above its source, and the DC sweep reads 4.9 nA of reset current. As a diagnostic only, we raised `VRFR` and `VADP` to 0.15 V (`diagnostic.patch`, run as benches `diag_rest` and `diag_rheobase` at ss_cold in the B and C worktrees). The refractory node then rests at 1.4 mV, and B gives a confirmed rheobase of 351 pA (first spike at 69.7 ms). The nodes must be held down at ss_cold by the refractory and adaptation design, which the NMOS diode chargers of commit 5510426 do (see the check on the resized cell below).

Note also that the confirmation transient is 250 ms long. Near the 100 pA limit the membrane takes longer than that to reach the trip level at 1.1 times the swept current, so a DC figure just under 100 pA (C at tt_cold) is not confirmed either way.

## Choice

We keep scheme B. It is the only scheme that meets the trip, kick and rest rows at every corner, and it meets the rheobase row at every corner except ss_cold, where the cause is the free nodes and the leak part is 351 pA. Returning the membrane devices to `VREST` is what keeps the reset and sink off current out of the rheobase, and the replica-held `VBLEAK` is what keeps the leak itself inside the row. B needs a transistor-level leak-bias cell, which is the open part of the `lif:spec:rheobase` row.

## Check on the resized cell

Commit 5510426 charges the refractory and adaptation nodes through NMOS diodes from `SPIKE` and resizes `inv1_n` and `inv2_p` (`lif.json` blob 109af87, `inv2_p` W 1.5 um, L 0.3 um). We ran the rheobase and rest benches of B and C once more in a worktree of that commit, with the same commands and `scheme_C.patch` for C (28 runs, 60 s). The other figures in this note are for e92e19c.

| scheme | typical | tt_cold | tt_hot | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| B | 335 | 330 | 530 | 339 | **383, not confirmed** | 329 | **1010, not confirmed** |
| C | 335 | **95** | **2941** | **14.2, not confirmed** | 721 | 563 | **10923, not confirmed** |

The free nodes now rest under 0.2 mV at every corner, and B meets the row at ss_cold without help. Two new misses in B come with the resized cell, not with the bias, since `VBLEAK` is the same at every corner as on e92e19c. We did not trace them. At ss_hot the transient fires at 0.9 times the swept current, and at ff_hot `SPIKE` stops at 0.13 V to 0.14 V over 250 ms at both 0.9 and 1.1 times. The rest current is at most 2.51 nA (B, ff_hot). C misses the rheobase row at four corners, as before.

## The case of a fixed VBLEAK

The second review states that no fixed `VBLEAK` can meet the rheobase row, because the leak at one gate voltage spreads over a ratio of about 1,150 across the corners while the row allows a ratio of 20. This holds for our circuit. In C the replica carries 12.6 pA at ss_cold and 10.1 nA at ff_hot at the same 272.16 mV gate, a ratio of 801 (825 in A, with the source on `VSS`). The rheobase follows it, from 20.7 pA at ss_cold (with the free nodes held down by the diagnostic, DC figure) and 96 pA at tt_cold up to 10.6 nA at ff_hot, and it meets the row only at typical, ss_hot and ff_cold. Another fixed value shifts the spread but leaves it of the same order (1,150 at the review's 0 V gate on a grounded source, 801 at ours), far from 20. Temperature alone breaks the row: at tt the replica current goes from 85.3 pA at 0 °C to 2.6 nA at 85 °C, a ratio of 31, so a per-die trim of `VBLEAK` would not be enough either.

A transistor-level leak-bias cell must therefore do what the bench's replica search does:

- run a reference current through a replica of the leak (W 0.5 um, L 2 um, source on `VREST`, bulk on `VSS`) with its drain held near the membrane's working level (0.5 V), and drive `VBLEAK` to the gate voltage that balances them;
- swing `VBLEAK` from 141 mV (ff_hot) to 361 mV (ss_cold), which at tt_hot and ff_hot is up to 59 mV below `VREST`, so a diode-connected replica cannot do it and the loop must hold the drain while the gate goes below the source;
- hold the reference current between about 90 pA and 1.7 nA at every corner, because the rheobase is 1.09 to 1.17 times the replica current and must stay between 100 pA and 2 nA;
- start up at the right operating point and keep `VBLEAK` between `VSS` and `VDD` (an ideal feedback loop tried in the rheobase bench found a false point with the gate tens of volts below `VSS`);
- keep its own size apart from the cell's leak, so that the `leak_widened` fault still breaks the row.

Each neuron loads `VBLEAK` with its leak's gate alone, at most 17 fA at ff_hot, so one cell can bias many neurons. If the bias cell is counted per neuron in the rest row, it has 2.3 nA left at ff_hot.
