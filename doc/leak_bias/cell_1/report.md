# The whole bias cell on the schematic, attempt 1

`leak_bias.spice` (written by `gen_cell.py`) is the first netlist of the whole cell: the reference of attempt 3 with its `VBLEAK` loop, a new `VRFR` output for the revised neuron, and the `VREST` rail of attempt 5 fed from the reference. Only `VDD` and `VSS` are ideal. It is schematic only and not drawn. `run_all.sh` reruns every deck at the seven corners with `corners.sh` (one folder per corner under `run/`, cores from `CORES`) and tabulates them with `../vrest_5/table.py`; the figures below are the tables that the runs wrote.

## Circuit

| part | from | change |
|---|---|---|
| reference core, start-up, `VBLEAK` loop | attempt 3 (`../reference_3`) | unchanged: 300 pA planned through a W 0.5 um, L 2 um replica with its source on `VREST`, a 24th of the core current |
| `VRFR` | new | three units of two W 0.3 um, L 2 um fingers in series on the core's PMOS gate line (three 48ths, a 16th of the core current) feed a replica of the refractory discharge (W 0.15 um, L 0.13 um, source on `VSS`). As in the `VBLEAK` loop, a W 0.5 um, L 2 um cascode holds the replica's drain, a follower drives the cascode's gate, and a PMOS diode on a long sink (six W 0.15 um, L 10 um NMOS on the core's mirror gate) sets `VRFR` below it. Attempt 3's `VRFR` and `VADP` copies (12 pA each, for the first neuron) are gone |
| `VADP` | none | the revised neuron's adaptation leak is a PMOS to `VSS` with its gate on `VSS`, so the cell has no `VADP` pin; a referenced `VADP` is a lever for the adaptation's attempt 3 |
| `VREST` rail | attempt 5 (`../vrest_5`) | five fingers on the core's gate line feed the follower's drain and five its cascode diode, in place of the 2 nA stand-ins; the rail's `IB` diode and mirror go, since the follower's drain is fed directly |

## DC at the seven corners

`dc.sp` (`run/dc.table`). The test devices are copies of the neuron's leak (source on `VREST`, drain at 0.5 V) and of its refractory discharge (source on `VSS`, drain at 0.5 V).

| corner | `VREST` (mV) | `VBLEAK` (mV) | `VRFR` (mV) | leak copy (pA) | discharge copy (nA) | replica's drain (mV) | supply (nA) | core (nA) |
|---|---|---|---|---|---|---|---|---|
| typical | 163.3 | 229.5 | 194.3 | 300.4 | 0.465 | 484.2 | 29.04 | 7.282 |
| tt_cold | 155.2 | 254.9 | 230.3 | 290.3 | 0.446 | 497.0 | 28.21 | 7.071 |
| tt_hot | 177.3 | 170.6 | 113.8 | 347.8 | 0.548 | 450.3 | 32.67 | 8.238 |
| ss_cold | 170.6 | 325.8 | 331.8 | 283.9 | 0.427 | 573.1 | 28.02 | 7.244 |
| ss_hot | 196.3 | 244.1 | 219.0 | 323.6 | 0.498 | 531.5 | 30.95 | 8.087 |
| ff_cold | 131.4 | 177.5 | 143.8 | 300.8 | 0.469 | 419.0 | 28.68 | 6.891 |
| ff_hot | 146.0 | 90.1 | 32.3 | 425.6 | 0.702 | 324.1 | 35.36 | 8.834 |

- Supply: 28.0 nA to 35.4 nA. At ff_hot ten neurons that rest at 1.329 nA leave 36.71 nA, so one cell serves ten neurons with 1.35 nA to spare: 35.36/10 + 1.329 = 4.87 nA per neuron against 5 nA.
- Hand values: the leak's feed is a 24th of the core current and the discharge's a 16th. The leak copy is within 6% of core/24 at six corners (303.4 pA hand against 300.4 pA at typical) and 16% above it at ff_hot; the discharge copy is within 9% of core/16 at six corners (0.455 nA hand against 0.465 nA at typical) and 27% above it at ff_hot. The discharge copy sits above its hand value where its replica's drain sits below the copy's 0.5 V and below it where the drain sits above (ss_cold, ss_hot), the sense that drain-induced barrier lowering gives, and furthest at ff_hot, where the replica's drain is lowest. The `VBLEAK` replica's drain is not printed, so the leak's 16% at ff_hot is not traced.
- A first netlist fed the discharge with a 12th of the core current, 0.57 nA to 0.91 nA, and the neuron's hold on it was 0.91 ms to 1.61 ms at the five corners that ran (study run, not kept). A 16th gives 0.43 nA to 0.70 nA, under the 0.56 nA of the neuron's benches except at ff_hot, where the replica's drain sits lowest (324 mV).
- `VREST` spans 131 mV to 196 mV, as the rail of attempt 5 alone.

## Start-up

`startup_1us.sp` and `startup_10ms.sp` (`run/startup_1us.table`, `run/startup_10ms.table`): every node at 0 V, `VDD` ramped over 1 us or 10 ms, settled when the two test currents and `VREST` stay within 5% of their values at the end of the run. The end values agree with the operating points of `dc.sp` within 0.1 pA for both copies and 0.1 mV for `VREST` at every corner.

| corner | settled, 1 us ramp (us) | settled, 10 ms ramp (ms) | start-up device's current at the end (pA) | share of the core current |
|---|---|---|---|---|
| typical | 164.0 | 8.33 | 0.000009 | 1.2e-9 |
| tt_cold | 165.2 | 8.08 | 0.0000002 | 3.1e-11 |
| tt_hot | 135.6 | 8.98 | 0.0055 | 6.6e-7 |
| ss_cold | 189.3 | 9.14 | 0.000000002 | 2.4e-13 |
| ss_hot | 143.4 | 9.50 | 0.00013 | 1.6e-8 |
| ff_cold | 139.3 | 7.29 | 0.000066 | 9.6e-9 |
| ff_hot | 85.6 | 8.28 | 0.768 | 8.7e-5 |

The cell starts at every corner on both ramps, and on the 10 ms ramp it follows the supply, settling before the ramp ends. The start-up device leaves 0.77 pA at ff_hot, 0.0087% of the core current, under the 1% that the plan allows.

## Mismatch at typical

`mismatch.sh` (40 seeds with the kit's mismatch models, `run/mismatch_summary.txt`), each sample settled from a 1 us ramp.

| figure | mean | sigma | range |
|---|---|---|---|
| leak copy (pA) | 314.1 | 73.9 | 199.0 to 525.1 |
| discharge copy (nA) | 0.874 | 1.349 | 0.028 to 7.865 |
| `VREST` (mV) | 171.2 | 14.3 | 140.9 to 196.8 |
| `VBLEAK` (mV) | 238.3 | 18.7 | 201.2 to 278.3 |
| supply (nA) | 29.54 | 2.48 | 25.09 to 37.05 |

- The leak copy keeps inside the rheobase row's range in every sample (sigma 24%, against attempt 3's 22%).
- The discharge copy spreads over more than two decades. Both it and the replica are W 0.15 um, L 0.13 um devices in weak inversion, whose threshold mismatch enters the current exponentially, so the neuron's own discharge device will spread the same way against the cell. The refractory hold would then range over more than a factor of ten from neuron to neuron. A larger discharge device and replica, at the price of off current, or a discharge of another kind are the levers; this belongs to the hold's attempt 3.
- `VREST` moves by 14 mV sigma. It is common to every neuron on the rail, so it shifts the trip level of all of them together.
- One sample draws 37.05 nA at typical, above the 36.71 nA that ten neurons leave at ff_hot, so the supply budget holds at the corners but not over mismatch; mismatch at ff_hot is not run.

## Rheobase at the default bias

`rheobase.sp`: the rheobase bench's DC onset and its two confirmations (no spike at 0.9 times within 250 ms, a spike at 1.1 times) on the revised neuron's schematic, biased by this cell. Only `VDD` and the input current are ideal.

`run/rheobase.txt`:

| corner | DC onset (pA) | 0.9 times, 250 ms | 1.1 times, first spike (ms) | figure |
|---|---|---|---|---|
| typical | 331.5 | no spike | 38.4 | 331.5 pA |
| tt_cold | 345.3 | stopped at 99.7 ms, time step too small | not run | not confirmed |
| tt_hot | 382.2 | no spike | 41.8 | 382.2 pA |
| ss_cold | the DC sweep had not finished after 15 minutes, and we ended it | not run | not run | not measured |
| ss_hot | 351.5 | no spike | stopped at 57.6 ms before a spike, time step too small | not confirmed |
| ff_cold | 311.1 | no spike | 45.8 | 311.1 pA |
| ff_hot | 567.2 | no spike | 22.0 | 567.2 pA |

- Every DC onset that the sweeps reached is inside the row's 100 pA to 2 nA, from 311 pA to 567 pA, against 307 pA to 335 pA (extracted) with the bench's replica and an ideal 0.2 V `VREST`. ff_hot is highest because its leak copy carries 426 pA.
- Three corners are not confirmed, each because a run with a single neuron on the cell's rail stopped with a time step too small, and at ss_cold the sweep itself did not finish: its points fell back to transient operating points, 90 of them in 15 minutes.
- With the first netlist's `VRFR` (a 12th of the core current, study run not kept) the neuron at tt_cold fired at 0.9 times its onset after about 132 ms, so the onset there was not the least current that fires it. With the present netlist that run stops before it could show whether it fires.

## Refractory time at the cell's `VRFR`

`refractory.sp`: the refractory bench (two spikes under a 10 nA step, the hold taken as the interval less the first spike's latency) on the revised neuron's schematic biased by this cell (`run/refractory.txt`).

| corner | hold (ms) | row, 1.4 ms to 2.6 ms |
|---|---|---|
| typical | 1.955 | met |
| tt_cold | 2.097 | met |
| tt_hot | 1.630 | met |
| ss_cold | 3.213 | missed |
| ss_hot | stopped at 3.15 ms, time step too small | failed run |
| ff_cold | stopped at 0.45 ms, time step too small | failed run |
| ff_hot | 1.176 | missed |

With the bench's 0.56 nA replica the extracted neuron holds for 1.715 ms to 2.360 ms. The cell's discharge follows the core current and the replica's drain, so the hold spreads from 1.18 ms to 3.21 ms: long at ss_cold, where the discharge is least (0.43 nA), and short at ff_hot, where the replica's drain sits at 324 mV and the copy at 0.5 V carries 27% more than its feed. A replica drain held nearer 0.5 V at ff_hot is the lever for the short end; the mismatch spread of the discharge above is the larger problem. With a 12th of the core current (the first netlist) the holds were 0.91 ms to 1.61 ms where the runs completed.

## Rheobase and hold with runs in segments

`segmented.py` repeats both benches with every transient in segments (`sugartile.segments`, as in the rail study of `../vrest_5/report.md`), so that a stop at a spike edge no longer ends a run: KLU, `reltol=1e-4`, a 20 us step limit for the 250 ms confirmations and 1 us for the hold. Each corner first settles 30 ms without input, and its runs start from that state. The DC onset keeps the default solver, because with KLU every point of the cell's sweep at the cold corners fell back to a transient operating point; it sweeps 0 to 2 nA in 2 pA steps (to 0.6 nA at ss_cold, where every point falls back even so). Figures from this study's runs: `run/segmented_rerun.out` (typical, ff_cold, ff_hot), `run/segmented_cold.out` (tt_cold), `run/segmented_mid.out` (tt_hot, ss_hot) and `run/segmented_ss_cold.out`; `run/segmented_try.out` is an earlier run with KLU and 5 pA steps in the sweep, superseded. `run_all.sh` writes all corners as one `run/segmented.out`.

| corner | DC onset (pA) | 0.9 times, spikes in 250 ms | 1.1 times, first spike (ms) | rheobase | hold (ms) | hold row, 1.4 ms to 2.6 ms |
|---|---|---|---|---|---|---|
| typical | 326.2 | 0 | 41.01 | 326.2 pA | 1.925 | met |
| tt_cold | 300.4 | 0 | 58.88 | 300.4 pA | 2.061 | met |
| tt_hot | 386.3 | 0 | 39.16 | 386.3 pA | 1.623 | met |
| ss_cold | 412.2 | 4, first at 47.04 ms | 26.27 | 320 pA by search (below) | 3.187 | missed |
| ss_hot | 353.4 | 0 | 55.72 | 353.4 pA | 2.084 | met |
| ff_cold | 312.5 | 0 | 44.42 | 312.5 pA | 1.665 | met |
| ff_hot | 571.8 | 0 | 20.94 | 571.8 pA | 1.193 | missed |

- The rheobase at the cell's bias is confirmed at six corners, from 300 pA to 572 pA, inside the row's 100 pA to 2 nA. At ss_cold the neuron fires at 0.9 times the sweep's onset, so 412.2 pA is not its least firing current: every point of that sweep fell back to a transient operating point, which leaves the cell's slow nodes where the fallback stops. A search by 250 ms runs from the settled state (`segmented.py --probe`, `run/probe_ss_cold*.out`) finds no spike at 220, 260, 300 and 310 pA and a first spike at 112.2 ms at 320 pA, 84.8 ms at 330 pA and 69.9 ms at 340 pA. The rheobase at ss_cold is therefore 320 pA to within 10 pA. The bench's own confirmations at 0.9 and 1.1 times it (288 pA, 352 pA) were not run; they follow from the runs at 300 pA and 340 pA only if firing rises with the input, as it does in every run here.
- The onsets differ from the single runs above by 0.5% to 1.6% where both exist (326.2 pA against 331.5 pA at typical), which is the sweep's step: the onset is read between points of the sweep's derivative. At tt_cold the onset is 300.4 pA against 345.3 pA; that earlier sweep fell back to transient operating points 18 times, and the new one is confirmed on both sides.
- The holds agree with the single runs within 1.7% where those ran (1.925 ms against 1.955 ms at typical, 1.193 ms against 1.176 ms at ff_hot, 3.187 ms against 3.213 ms at ss_cold). ss_cold and ff_hot miss the row as before, and the hold spans 1.19 ms to 3.19 ms over the corners.

## Ten neurons on the cell

`../vrest_5/ten.py --cell` repeats the rail study's ten-neuron runs on this netlist: `VREST`, `VBLEAK` and `VRFR` all come from the cell, so only `VDD`, `VSS` and the inputs are ideal. The decks are `ten_bias.sp` (the cell's outputs and neuron 1's DC onset, default solver) and `ten_base.sp`, and every run goes in segments; the cell stops at most spike edges, so a run with busy neighbours takes up to about 50 segments, and runs that hit the first limit of 40 segments were run again with 200 (they kept 43 to 48) (`ten.py --runs`). Figures from `../vrest_5/run/ten_cell/` read by `python3 -m sugartile.crosstalk` (`../vrest_5/run/crosstalk_cell.txt`).

| corner | rheobase on the cell (pA) | `VREST` (mV) | idle, spikes | near, spikes | neighbour's spikes, least | rate alone (Hz) | rate busy (Hz) | rate shift (%) | rise / dip (mV) |
|---|---|---|---|---|---|---|---|---|---|
| typical | 330.6 | 163.33 | 0 | 0 | 18 | 118.62 | 125.48 | 5.78 | 272.4 / 81.4 |
| tt_cold | 300.4 | 155.24 | 0 | 0 | 17 | 117.58 | 116.41 | 0.99 | 310.7 / 80.2 |
| tt_hot | 386.3 | 177.64 | 0 | 0 | 21 | 130.81 | 140.60 | 7.49 | 221.3 / 80.4 |
| ss_cold | the DC sweep of ten neurons on the cell fell back to transient operating points at every point and had not finished after an hour | | | | | | | | |
| ss_hot | 353.4 | 196.25 | 0 | 0 | 17 | 111.35 | 111.91 | 0.50 | 285.7 / 80.8 |
| ff_cold | 316.6 | 131.49 | 0 | 0 | 20 | 111.78 | 104.79 | 6.25 | 243.5 / 80.2 |
| ff_hot | 571.5 | 150.14 | 0 | 0 | 27 | 126.32 | 137.99 | 9.24 | 175.6 / 77.4 |
| limit | | | 0 | 0 | | | | at most 5 | |

- Neither an idle neuron nor one at 0.9 times its rheobase fires at the six corners that ran.
- The rate shift misses the 5% at typical (5.78%), tt_hot (7.49%), ff_cold (6.25%) and ff_hot (9.24%). With the rail's stand-ins it missed at tt_cold, ff_cold and ff_hot instead (`../vrest_5/report.md`), 8.81% at tt_cold against 0.99% here. The figure rests on five to seven spikes of neuron 1 in 50 ms; on the rail with stand-ins, runs of 200 ms gave larger shifts than 50 ms at all four corners tried, so the misses are not an artefact of the short window, but which corners miss may be.
- The resets lift `VREST` by 176 mV to 311 mV and leave it 77 mV to 81 mV under rest, as on the rail with stand-ins.

## Not run yet

- The neuron's adaptation, kick, trip and rest benches on this cell, and the ten-neuron study at ss_cold.
- Mismatch at the other corners, and the supply crossings.
- The drawing: the cell's 350 transistors (298 PMOS, 52 NMOS) and five plates are not laid out, so nothing here has been through DRC, LVS or extraction.

## Files

| file | contents |
|---|---|
| `gen_cell.py`, `leak_bias.spice` | the writer and the netlist it writes from `../reference_3/leak_bias_core.spice` and `../vrest_5/vrest_rail.spice` |
| `dc.sp`, `startup_1us.sp`, `startup_10ms.sp`, `rheobase.sp`, `refractory.sp` | the corner decks |
| `mismatch.sp`, `mismatch.sh` | one mismatch sample, and the 40 seeds with their statistics |
| `segmented.py` | the rheobase confirmations and the hold at the seven corners, run in segments |
| `ten_bias.sp`, `ten_base.sp` | ten neurons on the cell, written by `benches/make_rail_benches.py` and run by `../vrest_5/ten.py --cell` |
| `corners.sh`, `run_all.sh` | the corner runner and the whole run |
