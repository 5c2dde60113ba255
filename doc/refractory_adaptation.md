# Refractory time and adaptation

After a spike the refractory node holds the reset (W 2 um, L 2 um) on, and the adaptation node holds the adaptation sink on. Both rows are stretch rows of the specification, and the plan allows three attempts at each. This note records attempt 2, which is the cell as committed, and keeps attempt 1 and the earlier cells below it. Attempt 3 belongs to issue 11.

In attempt 2 each node is charged during the spike by an `sg13_lv_pmos` with its source on `SPIKE` and its gate on `fire_n` (`rfr_charge`, `adp_pump`), and each carries a `cap_cmim` hold plate to `VSS` (2 pF on the refractory node, 1 pF on the adaptation node, 3 pF in all, DR-13). The refractory node discharges through a minimum-length `sg13_lv_nmos` on `VRFR` (`rfr_discharge`), which a replica in each bench sets to 0.56 nA with the replica's drain at 0.5 V. The adaptation node discharges through `adp_leak`, an `sg13_lv_pmos` from the node to `VSS` with its gate on `VADP` at 0 V. In attempt 1 both chargers were NMOS diodes from `SPIKE`, both nodes held only gate capacitance, and both discharges were NMOS devices to `VSS`.

## Testbenches

Both benches set `VBLEAK` from the bench's own replica at 300 pA and, since attempt 2, `VRFR` from a replica of the discharge at 0.56 nA with its drain at 0.5 V, as the binding benches do, and neither forces the refractory or adaptation node. Both use Gear integration with a fixed largest step.

- `benches/refractory.sp` steps the input from 0 to 10 nA at 100 us. The second spike then comes one hold plus one charge from rest after the first, and the charge is taken as the latency of the first spike. `time_ms` is the interval between the spikes less that latency. The run pauses at the onset of each spike and ends at the second, or at 8 ms, in which case the figure is a lower bound. The earlier bench also ran a two-spike test at 1 nA (`second_at_1na_ms`, at most 15 ms), the first wording of the DR-2 test. The `firing` bench now counts spikes within 100 ms of a 1 nA step in its place, and the refractory bench fails a run that stops neither at its second spike nor at 8 ms.
- `benches/adaptation.sp` holds 500 pA for 500 ms and prints `ratio`, the last interspike interval over the first.

| bench | printed figure | meaning |
|---|---|---|
| refractory | `time_ms` | hold in ms, the row's figure |
| | `interval_ms`, `latency_ms` | interval between the two spikes, latency of the first |
| | `peak_refractory_v` | highest refractory node voltage between the two spikes |
| adaptation | `ratio` | last over first interspike interval, the row's figure |
| | `first_ms`, `last_ms` | first and last interspike interval |
| | `peak_adaptation_v` | highest adaptation node voltage |

An input of 10 nA is ten times the input of the cell's typical use, so the charge from rest takes 0.28 ms to 0.54 ms (attempt 2, extracted). A stronger input would end the hold earlier, because the reset lets go once it sinks less than the input.

The figures of attempt 2 name the sign-off run or the deck that made them. Every figure of attempt 1 and of the earlier cells was made with ngspice-45 from the project's root by

```
taskset -c 6,7 benches/lif_corners.sh benches/BENCH.sp RUN_FOLDER
```

which writes the netlist with `python3 -m sugartile netlist lif`, puts the kit's `.spiceinit` (with `set num_threads=1` added) and one deck per corner in the run folder, and runs the seven corners one after the other with `mos_tt`, `mos_ss` or `mos_ff` and `cap_typ`, `cap_wcs` or `cap_bcs`. The variants were run the same way in a copy of the project with their patch applied (`git apply doc/refractory_adaptation/NAME.patch`). At typical and ff_hot, `signoff sim signoff/lif.toml refractory adaptation --schematic` printed the same figures to the last digit. One corner takes 0.7 s to 2.1 s of CPU time for the refractory bench and 13 s to 22 s for the adaptation bench.

## Attempt 2

### What changed

| device or part | attempt 1 cell (after the kick repair) | attempt 2 | why (design review) |
|---|---|---|---|
| `rfr_charge` | NMOS diode from `SPIKE`, W 0.15 um, L 10 um | PMOS, source on `SPIKE`, gate on `fire_n`, W 0.15 um, L 0.5 um | the diode drained the node at rest (DR-15); a charger from `VDD` stalls the membrane before the spike (DR-20) |
| `adp_pump` | NMOS diode from `SPIKE`, W 0.15 um, L 10 um | PMOS, source on `SPIKE`, gate on `fire_n`, W 0.15 um, L 10 um | as above, and a pump from `VDD` lifts the node at rest (DR-21) |
| `rfr_discharge` | NMOS on `VRFR` at 0 V | NMOS W 0.15 um, L 0.13 um on `VRFR`, set to 0.56 nA by a replica with its drain at 0.5 V | a referenced current above the leakage floor (DR-16, DR-23) |
| `adp_leak` | NMOS W 0.15 um, L 0.13 um on `VADP` | PMOS W 0.15 um, L 1 um from the node to `VSS`, gate on `VADP` at 0 V | no NMOS on `VSS` holds the node (DR-18) |
| `inv1_n`, `inv1_p` | W 1.0 um, L 0.13 um; W 0.15 um, L 2 um | W 0.5 um, L 0.13 um; W 0.15 um, L 8 um | the crowbar current loads `VREST` (DR-17, DR-22) |
| hold plates | none | 2 pF on the refractory node, 1 pF on the adaptation node | capacitance that neither depletes nor tunnels (DR-13) |

The cell keeps its 11 transistors. The netlister refuses a device whose flavour does not match its body (an NMOS with its body on `VDD`, for example), which a test in `tests/test_lif.py` covers. The benches set `VRFR` from a replica of the discharge (W 0.15 um, L 0.13 um, drain at 0.5 V, the middle of the node's swing) at 0.56 nA, and leave `VADP` at 0 V. Both replicas are the benches' own devices on ideal rails until the bias cell exists, and a test checks that every neuron bench's replicas carry the currents and sizes of `lif.json`.

The discharge current was chosen from the first extracted run at 0.5 nA, which held 1.924 ms (ff_cold) to 2.644 ms (ss_hot). Integrating the node over the discharge (below) gives a hold that scales as one over the current, so 0.56 nA was taken to bring ss_hot under 2.6 ms with ff_cold still above 1.4 ms.

### Figures at seven corners

Extracted figures are from `taskset -c 0,1 signoff run signoff/lif.toml` on commit 01fc992 (logs under `build/signoff/lif/spec`), with the schematic's in brackets from `signoff sim signoff/lif.toml BENCH --schematic` on the same commit.

| corner | `VRFR` (mV) | hold (ms) | peak refractory node (V) | latency at 10 nA (ms) | spikes within 100 ms at 1 nA | spikes within 20 ms at 5 nA |
|---|---|---|---|---|---|---|
| typical | 201.0 | **1.967** (1.776) | 0.906 (0.845) | 0.419 | 12 (13) | 7 (7) |
| tt_cold | 237.7 | **1.921** (1.730) | 0.939 (0.875) | 0.443 | 12 (12) | 7 (7) |
| tt_hot | 114.7 | **2.216** (2.028) | 0.887 (0.827) | 0.366 | 13 (13) | 7 (7) |
| ss_cold | 339.9 | **2.050** (1.837) | 0.978 (0.914) | 0.541 | 10 (10) | 6 (7) |
| ss_hot | 223.6 | **2.360** (2.085) | 0.921 (0.842) | 0.466 | 11 (11) | 6 (6) |
| ff_cold | 149.7 | **1.743** (1.539) | 0.908 (0.819) | 0.355 | 15 (15) | 8 (8) |
| ff_hot | 22.3 | **2.010** (1.829) | 0.866 (0.786) | 0.279 | 16 (17) | 8 (8) |
| row | | 1.4 to 2.6 | | | at least 5 | at least 3 (our own, DR-20) |

The refractory row is met at all seven corners, after extraction and on the schematic. Since it is met, `signoff/lif.toml` carries it as a binding row of our own (`refractory_held`, same limits), so that CI fails if it is missed again. The extracted hold is 8% to 13% longer than the schematic's, and the extracted node peaks 60 mV to 90 mV higher. At the mean discharge of about 0.6 nA, 60 mV on 2 pF is 0.2 ms, which is the difference, so the longer hold follows from the higher peak. Why the extracted spike charges the node further we did not test.

Both chargers leave the membrane alone before the spike: from rest, with the hold nodes free, the neuron fires 6 to 8 times within 20 ms at 5 nA and 10 to 16 times within 100 ms at 1 nA at every corner.

| corner | ratio | first interval (ms) | last interval (ms) | peak adaptation node (V) |
|---|---|---|---|---|
| typical | stopped at 37.3 ms | | | |
| tt_cold | 1.026 | 20.83 | 21.37 | 0.347 |
| tt_hot | stopped at 429.8 ms | | | |
| ss_cold | stopped at 289.1 ms | | | |
| ss_hot | 1.005 | 23.64 | 23.75 | 0.304 |
| ff_cold | 1.010 | 16.14 | 16.31 | 0.275 |
| ff_hot | 1.002 | 14.13 | 14.16 | 0.179 |
| row | at least 1.5 | | | |

The adaptation row is missed at the four corners that give a value. At typical, tt_hot and ss_cold the run ends with "time step too small" at a spike edge (see Simulation notes), and those corners are listed in `signoff/pending` with the time at which they stopped. For a second look we ran the same extracted decks with `reltol=1e-4` added to `.option` (not a sign-off run, and not the bench's setting): tt_cold 1.022, tt_hot 1.004, ss_cold 1.025, ff_cold 1.008 and ff_hot 1.002, while typical and ss_hot then stopped at 302.3 ms and 163.9 ms. No corner comes near 1.5. The clean-clone CI run of commit 836a675, whose extraction split the wires differently, gave 1.030 at typical, 1.025 at tt_cold, 1.005 at tt_hot, 1.028 at ss_cold, 1.003 at ss_hot and 1.001 at ff_hot, and stopped at ff_cold at 405.8 ms, so which corners stop changes from run to run. Its refractory time was 1.715 ms to 2.322 ms (2.004 ms at typical against 1.967 ms here), and we did not trace why the two extractions of one layout differ.

### At rest

From the same sign-off run (`benches/rest.sp`), with the schematic in brackets where it differs by more than 1 mV:

| corner | rest current (nA) | refractory node (mV) | adaptation node (mV) | reset margin (mV) | sink margin (mV) |
|---|---|---|---|---|---|
| typical | 0.054 | 0.008 | 118.8 (128.1) | 199.99 | 81.2 (71.9) |
| tt_cold | 0.038 | 0.006 | 149.9 (159.7) | 199.99 | 50.1 (40.3) |
| tt_hot | 0.312 | 0.089 | 126.5 | 199.91 | 73.5 |
| ss_cold | 0.014 | 0.002 | 179.5 (188.1) | 200.00 | 20.5 (11.9) |
| ss_hot | 0.079 | 0.071 | 182.5 | 199.93 | 17.5 |
| ff_cold | 0.091 | 0.021 | 110.8 (120.0) | 199.98 | 89.2 (80.0) |
| ff_hot | 1.329 | 0.136 | 68.7 (70.8) | 199.86 | 131.3 (129.2) |

The margins are `VREST` less the node, that is how far the reset's and the sink's gates rest below their sources, and both are rows of our own (at least 0 mV). The refractory node rests at `VSS`. The adaptation node rests between 69 mV and 183 mV, where the n-well junction leakage of the two PMOS chargers into it balances the PMOS leak's subthreshold current (table below). Its smallest margin, 11.9 mV on the schematic at ss_cold, is the one to watch in attempt 3.

Since the rest bench runs the neuron on the drawn bias cell (commit b9d626e), `VREST` rests at 168 mV at ss_cold rather than 200 mV, and with `adp_leak` at W 0.15 um the adaptation node rested 8.8 mV above it there, which missed the sink row. `adp_leak` is now W 0.6 um: four times the subthreshold current lowers the node's rest level by about 45 mV at ss_cold on the schematic (study runs, not kept), and on the cell the sink margin is 33.4 mV (ss_cold) to 91.2 mV (ff_hot) in the sign-off run of commit a28a9b2. The wider leak takes charge from the node faster, which weakens adaptation further; attempt 3 of the adaptation row has to choose the leak again.

No bench's operating point needs ngspice's transient fallback any more: the logs of the sign-off run show gmin stepping on some DC sweeps and no transient operating point. The benches start `VBLEAK` at 0.27 V and `VRFR` at 0.2 V, near their typical levels, before the replicas set them. From 0 V the leak and the discharge are off, the membrane and the refractory node are held by picoamps, and that first operating point converged only through the transient fallback.

### Leakage of the hold nodes' devices

`doc/refractory_adaptation/attempt2_leakage.sp`, run with `benches/lif_corners.sh` on commit 01fc992, forces a node at 0.1 V to 0.9 V on single devices. Currents in pA. Committed `adp_leak`, PMOS W 0.15 um, L 1 um, from the node to `VSS` with its gate at 0 V (negative where the n-well junction feeds more into the node than the channel takes out):

| corner | 0.1 V | 0.3 V | 0.5 V | 0.7 V | 0.9 V |
|---|---|---|---|---|---|
| typical | 0.0327 | 50.8 | 3.92e4 | 5.87e5 | 1.97e6 |
| tt_cold | 0.00904 | 17.3 | 3.02e4 | 6.0e5 | 2.11e6 |
| tt_hot | -0.0647 | 340 | 6.33e4 | 5.83e5 | 1.77e6 |
| ss_cold | 0.00133 | 1.44 | 4.69e3 | 3.4e5 | 1.57e6 |
| ss_hot | -0.571 | 50.5 | 1.91e4 | 3.59e5 | 1.33e6 |
| ff_cold | 0.124 | 323 | 1.31e5 | 1.01e6 | 2.8e6 |
| ff_hot | 5.76 | 3.06e3 | 1.76e5 | 9.22e5 | 2.33e6 |

The same PMOS at L 10 um takes 0.2 pA to 450 pA at 0.3 V and 771 pA to 20.9 nA at 0.5 V; at L 0.13 um it takes 0.9 pA to 13.2 nA at 0.3 V. A minimum-length NMOS to `VSS` at Vgs 0 (DR-18) takes 0.0053 pA (ss_cold) to 219 pA (ff_hot) at 0.1 V and 0.023 pA to 438 pA at 0.9 V, almost independent of the node.

Current that enters the node from each PMOS charger at rest (source on `SPIKE` at 0 V, gate on `fire_n` at `VDD`, body on `VDD`), in pA. The two chargers (L 0.5 um and L 10 um) agree within 0.02 pA, because the n-well junction of their drains, not their channel, sets it:

| corner | 0.1 V | 0.3 V | 0.5 V | 0.7 V | 0.9 V |
|---|---|---|---|---|---|
| typical | 0.095 | 0.061 | 0.038 | 0.022 | 0.012 |
| tt_cold | 0.074 | 0.047 | 0.029 | 0.017 | 0.009 |
| tt_hot | 0.863 | 0.677 | 0.518 | 0.368 | 0.224 |
| ss_cold | 0.021 | 0.013 | 0.0075 | 0.0039 | 0.0015 |
| ss_hot | 0.709 | 0.570 | 0.443 | 0.319 | 0.196 |
| ff_cold | 0.259 | 0.172 | 0.110 | 0.066 | 0.037 |
| ff_hot | 1.27 | 0.96 | 0.71 | 0.49 | 0.28 |

On the refractory node the chargers' leakage (under 3 pA for both at ff_hot) is under 0.5% of the 0.56 nA discharge, so it does not move the hold. On the adaptation node it sets the rest level.

### First inverter

`doc/refractory_adaptation/attempt2_inverter.sp` sweeps the membrane through both inverters, with `inv1_n` at W 0.5 um, L 0.13 um and `inv1_p` at W 0.15 um, and prints the trip level (where `SPIKE` crosses 0.6 V) and the largest current into `VREST` below it. Trip level in mV / crowbar peak in nA, schematic, run with `benches/lif_corners.sh` on commit 01fc992:

| corner | L 2 um | L 5 um | L 8 um | L 10 um | L 15 um |
|---|---|---|---|---|---|
| typical | 620 / 244.8 | 593 / 123.4 | 579 / 85.3 | 573 / 71.3 | 561 / 51.4 |
| tt_cold | 635 / 215.6 | 611 / 110.1 | 599 / 76.5 | 593 / 64.1 | 582 / 46.3 |
| tt_hot | 584 / 314.1 | 552 / 154.6 | 536 / 105.9 | 528 / 88.2 | 514 / 63.2 |
| ss_cold | 665 / 70.9 | 647 / 38.6 | 637 / 27.6 | 632 / 23.4 | 623 / 17.3 |
| ss_hot | 620 / 144.2 | 594 / 73.7 | 580 / 51.4 | 573 / 43.2 | 561 / 31.4 |
| ff_cold | 606 / 485.9 | 577 / 236.7 | 562 / 160.6 | 555 / 133.2 | 543 / 94.5 |
| ff_hot | 551 / 578.8 | 515 / 275.4 | 497 / 185.6 | 488 / 153.6 | 473 / 108.5 |

L 8 um keeps 47 mV between the trip level at ff_hot and the row's 450 mV and cuts the crowbar peak to a third of L 2 um's. `inv1_n` went from W 1.0 um to 0.5 um. The weaker NMOS raises the trip level (551 mV at ff_hot with `inv1_p` at L 2 um, against 520 mV at W 1.0 um in DR-22), which buys back part of what the long PMOS takes, and it halves the off current at rest (348 pA at ff_hot in the sizing script, 786 pA before). The trip level's sigma over 40 fixed-seed samples at typical is 11.875 mV extracted and 12.27 mV on the schematic (limit 15 mV), against 7.00 mV extracted and 8.74 mV on the schematic at W 1.0 um.

The firing bench prints the crowbar peak while the membrane ramps at 1 nA. After extraction it is 85.62 nA at typical, 76.86, 106.23, 27.96, 51.74, 160.95 and 184.13 nA at tt_cold, tt_hot, ss_cold, ss_hot, ff_cold and ff_hot, within 1.5% of the DC column for L 8 um at every corner. `make handvalues` compares the typical figure with the sizing script's DC sweep (85.26 nA), ratio 1.004.

### The hold by hand (DR-23)

On the replica's gate at typical, the discharge carries 0.350 nA at 0.1 V, 0.560 nA at 0.5 V and 0.737 nA at 0.9 V on its drain (the sizing script's table, `python3 -m sugartile.sizing lif`). The reset lets go of the bench's 10 nA when its gate falls to 335 mV. Integrating 2.000 pF over that current from the extracted peak of 0.906 V down to 335 mV gives 1.889 ms, against the extracted 1.967 ms (ratio 1.041, band 0.80 to 1.25 in `make handvalues`). A constant 0.56 nA from the replica's point would give 2.04 ms, and the drain dependence makes the upper part of the swing fall faster.

### Why adaptation is still missed

The pump charges the node through an L 10 um PMOS for the length of the spike, and the leak, a PMOS whose source is the node, turns on as the node rises: at 0.5 V it already draws 39 nA at typical and 176 nA at ff_hot. The node therefore never gets above 0.18 V to 0.35 V, even during a spike. The sink has its source on `VREST` at 0.2 V, so at a gate of 0.35 V it carries almost nothing, and every interval starts from the same state. Between spikes the node falls back to its rest level of 69 mV to 183 mV within milliseconds.

A pump from `SPIKE` adds its charge in one spike: the node rises by 110 mV to 200 mV from its rest level to its peak at the four corners with a value, 110 fC to 200 fC on the 1 pF plate, while a charge that builds up over a 500 ms train must be small against C·n·UT (about 35 fC on 1 pF) and must leak away at under a picoamp. An NMOS leak with a referenced 3 pA current (tried on the schematic while choosing this attempt, not committed) gave ratios of 1.8 to 3.2 at typical, tt_cold, ss_cold, ss_hot and ff_cold but missed tt_hot and ff_hot, where the NMOS's floor at Vgs 0 (34 pA and 286 pA) is above any useful reference, and it dropped the spikes within 100 ms at 1 nA to 4 at four corners. The levers for attempt 3 are a pump charge of the order of C·n·UT per spike, a `VADP` above 0 V that lifts the PMOS leak's gate so that its current at the node's working level is a referenced one, and a sink whose source is not lifted by `VREST`.

## Attempt 3, first step: VADP above 0 V

One of attempt 2's levers, tried on the schematic without changing the cell: the adaptation bench at the seven corners with the leak's gate `VADP` raised from 0 V (`attempt3_vadp/vadp.sh`, runs `attempt3_vadp/run/vadp_*.out`). The ratio is the last interspike interval over the first; "one spike" means the neuron fired once and fell silent, "none" that it never fired at 500 pA.

| `VADP` (V) | typical | tt_cold | tt_hot | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| 0 | 1.027 | 1.023 | 1.004 | 1.032 | 1.004 | 1.008 | run stopped |
| 0.05 | 1.119 | 1.109 | 1.008 | 1.143 | 1.008 | 1.038 | 1.005 |
| 0.10 | 1.212 | 1.177 | 1.000 | **1.585** | 1.002 | 1.047 | 1.000 |
| 0.15 | 1.069 | 1.043 | none | 1.375 | none | 1.005 | none |
| 0.20 | one spike | one spike | none | one spike | none | none | none |
| 0.30 | none | none | none | one spike | none | none | none |

From 0.15 V up the neuron fires once and stops, or never fires, at more and more corners (0.4 V and 0.5 V behave as 0.3 V): the weaker leak lets the node sit high enough at rest for the sink to take the input, and one spike's charge then holds it there. Between 0 V and 0.15 V the ratio stays under 1.25 except at ss_cold, and at the hot corners it does not move from 1.00. The ratio hides that the adaptation then acts from the first spike and holds: at typical the first interval is 19.4 ms at 0 V, 39.5 ms at 0.10 V and 137 ms at 0.15 V, and at ff_hot 99.3 ms at 0.10 V. A fixed `VADP` cannot serve seven corners, because the PMOS leak's current at the node's level changes by decades over them while the window between no adaptation and silence is a few tens of millivolts. What remains for attempt 3 is a `VADP` set by a referenced current in a replica of the leak, which the bias cell would make (it has no `VADP` output yet), together with a smaller pump charge per spike. The row stays listed with attempt 2's figures after extraction.

## Attempt 1 and the earlier cells

The rest of this note is attempt 1, on the earlier cell with NMOS diode chargers and no hold plates.

### Circuit as committed before attempt 1

| corner | hold (ms) | peak refractory node (V) | second spike at 1 nA (ms) | ratio | first interval (ms) | last interval (ms) |
|---|---|---|---|---|---|---|
| typical | 0.106 | 0.800 | 11.5 | 1.000 | 18.23 | 18.23 |
| tt_cold | 0.416 | 0.843 | 12.5 | 1.000 | 19.73 | 19.72 |
| tt_hot | 0.014 | 0.880 | 10.2 | 1.000 | 16.06 | 16.06 |
| ss_cold | 4.569 | 0.825 | 19.0 | 1.000 | 28.36 | 28.37 |
| ss_hot | 0.097 | 0.861 | 12.6 | 1.000 | 20.10 | 20.10 |
| ff_cold | 0.040 | 0.880 | 9.9 | 1.000 | 15.41 | 15.41 |
| ff_hot | 0.005 | 0.881 | 8.5 | 1.000 | 13.34 | 13.34 |
| row | 1.4 to 2.6 | | at most 15 (DR-2) | at least 1.5 | | |

Both rows are missed at every corner. The two-spike test of DR-2 is missed at ss_cold, where the first spike at 1 nA comes after 7.2 ms, so two charges from rest alone take 14.5 ms.

The first version of this note gave a first interval of 454 ms at ff_hot and no value at tt_cold. Those runs took steps of 50 us, which damp the regeneration at ff_hot (see Simulation notes), and the run at tt_cold ended with a time step too small.

### Attempt 1

We kept the topology and its 11 transistors, and both nodes are still charged from `SPIKE` only. The levers were the reset's length, the charger's length, a current-referenced `VRFR` and `VADP`, and the sizes of the pump, the sink and the adaptation leak.

| parameter | committed | attempt 1 |
|---|---|---|
| `reset` | W 2 um, L 1 um | W 2 um, L 10 um (the kit's longest) |
| `rfr_charge` | W 0.15 um, L 2 um | W 0.15 um, L 0.13 um |
| `VRFR` | 0 V | 10 pA in a W 0.15 um, L 0.13 um replica of the discharger with its drain at 0.4 V, left at 0 V where that replica carries more at 0 V |
| `VRFR` per corner (mV) | 0 | 58.9, 108.3, 0, 221.8, 65.7, 15.7, 0 (typical, tt_cold, tt_hot, ss_cold, ss_hot, ff_cold, ff_hot) |
| pump, sink, adaptation leak, `VADP` | as committed | as committed |

The parameters and the bench lines that set `VRFR` are in `doc/refractory_adaptation/attempt1_variant.patch`. The sizing script still reads `VRFR` as 0 V, which is its value at ff_hot.

| corner | hold (ms) | peak refractory node (V) | second spike at 1 nA (ms) | ratio | first interval (ms) | last interval (ms) |
|---|---|---|---|---|---|---|
| typical | **1.913** | 0.728 | 13.4 | 1.000 | 20.11 | 20.11 |
| tt_cold | **2.018** | 0.718 | 14.2 | 1.000 | 21.42 | 21.42 |
| tt_hot | 0.533 | 0.749 | 10.6 | 1.000 | 16.23 | 16.23 |
| ss_cold | **2.118** | 0.680 | 16.7 | 0.999 | 25.92 | 25.91 |
| ss_hot | **2.501** | 0.712 | 15.1 | 1.000 | 22.56 | 22.56 |
| ff_cold | 1.116 | 0.744 | 11.0 | 1.000 | 16.56 | 16.56 |
| ff_hot | 0.082 | 0.772 | 8.1 | 1.000 | 12.31 | 12.31 |

Holds in bold meet the row. The refractory row is met at four corners and missed at tt_hot, ff_cold and ff_hot. The adaptation row is missed at every corner. The longer hold at 1 nA now also takes the two-spike test of DR-2 past 15 ms at ss_hot (15.1 ms), besides ss_cold (16.7 ms). The rest of the cell keeps its rows, from `benches/rest.sp` and `benches/rheobase.sp` with the same patch:

| corner | rest current (nA) | refractory node at rest (V) | adaptation node at rest (V) | rheobase (pA) |
|---|---|---|---|---|
| typical | 0.052 | 9.4e-5 | 1.4e-6 | 322.4 |
| tt_cold | 0.025 | 7.2e-5 | 4.0e-6 | 325.9 |
| tt_hot | 0.535 | 4.9e-5 | 8.1e-7 | 318.7 |
| ss_cold | 0.007 | 1.5e-5 | 1.5e-5 | 333.8 |
| ss_hot | 0.087 | 4.9e-5 | 6.1e-7 | 325.2 |
| ff_cold | 0.092 | 2.3e-4 | 1.2e-6 | 319.6 |
| ff_hot | 2.516 | 3.7e-5 | 2.4e-6 | 321.9 |

Against the committed cell the rest current rises by 9 pA at ff_hot (2.507 nA before), and both nodes stay within 0.3 mV of `VSS` at rest. The rheobase at ff_hot falls from 406.3 pA to 321.9 pA. The sizing script's rest sum at ff_hot stays at 1.551 nA, and the unit tests of `tests/test_lif.py` and `tests/test_sizing.py` pass with the patch.

On the way to these values we tried the reset at L 1 um, 4 um and 10 um, the charger at L 2 um and 0.13 um, and `VRFR` at 0 pA to 40 pA. The longer reset and the shorter charger each lengthen the hold at every corner, and a larger `VRFR` current shortens it and narrows the spread between the cold corners. None of them moves ff_hot past 0.1 ms. For adaptation we tried the sink from W 0.15 um, L 0.13 um up to W 20 um, L 10 um, the pump at L 0.13 um, 2 um, 5 um and 10 um, and `VADP` at 0 pA, 2 pA and 10 pA (same replica form as `VRFR`). Every one of these 28 runs at typical gave a ratio of 0.998 to 1.000.

### Cell after the kick repair

The kick bench now reads the kick while the cell fires freely, and the earlier cell's reset and adaptation sink pulled the membrane down during the output edge. The repair lengthened the reset to L 2 um, the charger and the pump to L 10 um and the sink to L 10 um (see the datasheet). From `taskset -c 0,1 signoff run signoff/lif.toml` on that commit, with `VRFR` = `VADP` = 0 V:

| corner | hold (ms) | peak refractory node (V) | ratio | first interval (ms) | last interval (ms) |
|---|---|---|---|---|---|
| typical | 0.317 | 0.806 | 1.000 | 18.42 | 18.42 |
| tt_cold | 0.913 | 0.802 | 1.000 | 20.23 | 20.23 |
| tt_hot | 0.039 | 0.820 | 1.000 | 16.01 | 16.01 |
| ss_cold | 6.813 | 0.796 | 1.000 | 31.14 | 31.13 |
| ss_hot | 0.246 | 0.815 | 1.000 | 20.21 | 20.21 |
| ff_cold | 0.107 | 0.814 | 1.000 | 15.48 | 15.48 |
| ff_hot | 0.010 | 0.816 | 1.000 | 13.06 | 13.06 |

The longer reset doubles the gate area on the refractory node and the longer charger changes its backward leak, so every hold is 1.5 to 3 times longer than in the committed earlier cell, and the spread over the corners (0.010 ms to 6.8 ms) is as wide as before. Both rows are still missed at every corner. The ratio reads 0.9997 to 1.0003. At ss_cold the hold still leaves seven spikes within 100 ms at 1 nA. Attempt 1's levers are measured on the earlier cell, so attempts 2 and 3 start from these figures.

### Why the rows are missed

The refractory node holds almost nothing. The reset's gate (W 2 um, L 1 um) holds 20 fF at 0.6 V, but only 5.1 fF at 0.3 V, where the channel is depleted rather than inverted. At L 10 um the same figures are 208 fF and 34 fF. These are from a 1 V/ms ramp on the gate at typical, less the gate current. To hold 2 ms while the node falls by 0.5 V, a 17 fF node may lose about 4 pA, and the 200 fF node of attempt 1 about 50 pA.

The paths that empty the node, at 0.4 V on the node (gate current at 0.6 V on the gate, source and drain at 0.2 V):

| corner | charger L 2 um, backwards (pA) | charger or discharger L 0.13 um at 0 V (pA) | reset gate, L 1 um (pA) | reset gate, L 10 um (pA) |
|---|---|---|---|---|
| typical | 41.6 | 2.02 | 3.4 | 31.6 |
| tt_cold | 9.84 | 0.40 | 2.7 | 24.8 |
| tt_hot | 492 | 36.9 | 5.4 | 51.5 |
| ss_cold | 0.54 | 0.0086 | 0.55 | 5.6 |
| ss_hot | 54.0 | 2.04 | 1.1 | 11.4 |
| ff_cold | 166 | 6.36 | 12.1 | 107 |
| ff_hot | 4030 | 314 | 24.5 | 228 |

- In the committed cell the charger alone leaks ten times the budget at typical and a thousand times at ff_hot. That is why the hold spans 0.005 ms to 4.6 ms. At ss_cold every path is under a picoamp, and the hold is long.
- At minimum length the charger and the discharger together leak 4 pA at typical and 628 pA at ff_hot. No bias can lower that, because `VRFR` cannot go below `VSS`. With the largest node the topology allows (L 10 um, about 200 fF), the hold at ff_hot is therefore about 0.1 ms, whatever `VRFR` is.
- The 10 pA reference of attempt 1 is above the floor at five corners, so there the hold depends on the reference and on the gate's capacitance rather than on leakage, and four of them land in the row. At ff_cold the tunnelling through the 20 um² gate (107 pA at 0.6 V) still sets the hold.

Adaptation fails for a different reason. The pump raises the adaptation node to 0.91 V to 1.07 V at every spike, whatever the node held before, so each spike leaves the same state behind it. The node then falls back to within a few millivolts of `VSS` long before the next spike, through the pump's backward current and the leak. With a W 20 um, L 10 um sink and an L 10 um pump, for example, the node stood at 0.34 V to 0.41 V after each spike and at about 1 mV 7 ms later. Every interval starts from the same state, so the ratio stays at 1.000. To carry charge from one 20 ms interval to the next the node would need both a pump that adds a small fixed charge per spike and a loss well under a picoamp per 100 fF, and the diode's backward current (0.5 pA to 4 nA at L 2 um) rules out the second at every corner but ss_cold.

## Simulation notes

- At 500 pA the membrane crosses the trip level slowly, and Gear integration damps the regeneration if the step is long. Steps of 50 us lengthened the intervals at tt_hot by 26% and gave no spike at all at ff_hot. Steps of 20 us and 5 us agree within 0.1% at typical and tt_hot. At ff_hot single intervals still came out between 13.3 ms and 18.6 ms for steps of 2.5 us to 20 us, which is the slow passage past the trip level at 1.2 times the rheobase. The bench takes 5 us, at which the first and the last interval at ff_hot are both 13.34 ms.
- In the refractory bench, steps of 2 us moved the hold at ss_cold by up to 30% with `VRFR` at 8 pA or 12 pA. For attempt 1, steps of 1 us and 0.5 us agree within 6% at typical, ss_cold, ss_hot and ff_cold. The committed cell's hold at typical reads 0.106 ms or 0.126 ms depending on the step, because its spike leaves the node at 0.80 V or 0.87 V.
- A run can end with a time step too small at a spike edge, which voids it in sign-off. Of the 42 runs of the two benches in this note (committed, attempt 1 and the plate of attempt 2, seven corners each), one ended that way (adaptation with the plate at tt_hot, at 35.9 ms). On the earlier PMOS-charger circuit about one run in ten ended that way whatever options we set (`abstol`, `reltol`, `vntol`, `trtol`, `maxord`, `gmin`, `cshunt`, `rshunt`, KLU, trapezoidal). In a local copy of the kit's model card with either the gate current or the impact ionisation of the PSP model switched off, none of the same 42 decks failed. The solution in a failed run is NaN in every device, so we take it to be a NaN from the model's evaluation at an overshooting Newton step. The refractory bench ends at its second spike to keep the number of spike edges per run low.
- ngspice evaluates the models on every core that its process may use unless `num_threads` is set. Two plain runs sharing cores 6 and 7 each took 320 s of CPU time where one alone took about 2 s. Sign-off sets `num_threads=1` itself, and `benches/lif_corners.sh` adds it.

### Attempts 2 and 3 as planned after attempt 1

Both rows need a change to the topology, which is described here and not applied.

For the refractory row, attempt 2 would put a 2 pF `cap_cmim` plate (36.5 um square) from the refractory node to `VSS`, keep the reset at L 1 um, use the charger at L 0.13 um, and raise `VRFR` to 250 pA in the same replica form. The plate gives the node a capacitance that neither depletes nor tunnels, and the reference is then above the floor at every corner but ff_hot. `doc/refractory_adaptation/hold_plate.patch` holds the change, and it gives:

| corner | hold (ms) | peak refractory node (V) | second spike at 1 nA (ms) | `VRFR` (mV) | rheobase (pA) | rest current (nA) |
|---|---|---|---|---|---|---|
| typical | **2.032** | 0.584 | 13.9 | 175.4 | 321.6 | 0.052 |
| tt_cold | **1.698** | 0.574 | 14.2 | 214.4 | 325.6 | 0.025 |
| tt_hot | **2.046** | 0.534 | 12.9 | 83.7 | 324.6 | 0.534 |
| ss_cold | **1.537** | 0.588 | 16.4 | 318.6 | 334.2 | 0.007 |
| ss_hot | **2.384** | 0.573 | 15.5 | 195.2 | 325.8 | 0.087 |
| ff_cold | **1.847** | 0.577 | 10.9 | 125.6 | 318.4 | 0.092 |
| ff_hot | 1.020 | 0.547 | 9.3 | 0 | 369.3 | 2.507 |

Six corners meet the row. At ff_hot the charger and the discharger leak 628 pA with `VRFR` at 0 V, against about 250 pA elsewhere, and the hold is half as long. The plate adds about 1,330 um² to the 7,320 um² of MIM, the spike charges it to about 0.57 V from `SPIKE` (about 1.4 pJ per spike), and the bias cell must deliver 250 pA for each neuron. The next step is a larger plate with a larger reference, chosen so that the reference is at least the ff_hot floor.

For the adaptation row, the same kind of plate is not enough by itself. A 5 pF plate (`cap_cmim`, 57.7 um square) from the adaptation node to `VSS` was added to the netlist of attempt 1 (that netlist is not committed) and the adaptation bench was run the adaptation bench with the same command. It gave ratios of 1.36 at typical, 2.19 at tt_cold and 0.997 to 1.04 at the other five corners. At the hot corners the pump's backward current still empties the node between spikes, and why it does not accumulate at ss_cold and ff_cold has not been looked at yet. Attempt 2 for this row would pump a fixed charge per spike through a small plate from `SPIKE` and leak it through a current-referenced device whose reference is above the hot-corner floor, with the main plate sized for a time constant of some hundreds of milliseconds at that current.

Attempt 3 would be kept for whichever of the two rows still misses, with the figures of attempt 2 to size it. If both attempts leave ff_hot short, the row stays open with its best figures and this analysis.
