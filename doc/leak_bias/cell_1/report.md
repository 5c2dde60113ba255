# The whole bias cell on the schematic, attempt 1

`leak_bias.spice` (written by `gen_cell.py`) is the first netlist of the whole cell: the reference of attempt 3 with its `VBLEAK` loop, a new `VRFR` output for the revised neuron, and the `VREST` rail of attempt 5 fed from the reference. Only `VDD` and `VSS` are ideal. It is schematic only and not drawn. The decks run at the seven corners with `corners.sh` (one folder per corner under `run/`, cores from `CORES`), and the figures below are the tables that the runs wrote.

## Circuit

| part | from | change |
|---|---|---|
| reference core, start-up, `VBLEAK` loop | attempt 3 (`../reference_3`) | unchanged: 300 pA planned through a W 0.5 um, L 2 um replica with its source on `VREST`, a 24th of the core current |
| `VRFR` | new | two W 0.3 um, L 2 um fingers on the core's PMOS gate line (a 12th of the core current) feed a replica of the refractory discharge (W 0.15 um, L 0.13 um, source on `VSS`). As in the `VBLEAK` loop, a W 0.5 um, L 2 um cascode holds the replica's drain, a follower drives the cascode's gate, and a PMOS diode on a long sink (six W 0.15 um, L 10 um NMOS on the core's mirror gate) sets `VRFR` below it. Attempt 3's `VRFR` and `VADP` copies (12 pA each, for the first neuron) are gone |
| `VADP` | none | the revised neuron's adaptation leak is a PMOS to `VSS` with its gate on `VSS`, so the cell has no `VADP` pin; a referenced `VADP` is a lever for the adaptation's attempt 3 |
| `VREST` rail | attempt 5 (`../vrest_5`) | five fingers on the core's gate line feed the follower's drain and five its cascode diode, in place of the 2 nA stand-ins; the rail's `IB` diode and mirror go, since the follower's drain is fed directly |

## DC at the seven corners

`dc.sp` (`run/dc.table`). The test devices are copies of the neuron's leak (source on `VREST`, drain at 0.5 V) and of its refractory discharge (source on `VSS`, drain at 0.5 V).

| corner | `VREST` (mV) | `VBLEAK` (mV) | `VRFR` (mV) | leak copy (pA) | discharge copy (nA) | replica's drain (mV) | supply (nA) | core (nA) |
|---|---|---|---|---|---|---|---|---|
| typical | 163.3 | 229.5 | 204.4 | 300.4 | 0.617 | 484.7 | 29.19 | 7.282 |
| tt_cold | 155.2 | 254.9 | 239.5 | 290.3 | 0.592 | 497.5 | 28.36 | 7.071 |
| tt_hot | 177.3 | 170.6 | 125.7 | 347.8 | 0.724 | 451.7 | 32.85 | 8.238 |
| ss_cold | 170.6 | 325.8 | 340.2 | 283.9 | 0.566 | 573.0 | 28.17 | 7.244 |
| ss_hot | 196.3 | 244.1 | 230.1 | 323.7 | 0.659 | 531.5 | 31.12 | 8.087 |
| ff_cold | 131.4 | 177.5 | 153.3 | 300.8 | 0.623 | 419.8 | 28.83 | 6.891 |
| ff_hot | 146.0 | 90.2 | 43.9 | 425.7 | 0.910 | 343.2 | 35.77 | 8.840 |

- Supply: 28.2 nA to 35.8 nA. At ff_hot ten neurons that rest at 1.329 nA leave 36.71 nA, so one cell serves ten neurons with 0.94 nA to spare: 35.77/10 + 1.329 = 4.91 nA per neuron against 5 nA.
- Hand values: the leak's feed is a 24th of the core current and the discharge's a 12th. The leak copy is within 6% of core/24 at six corners (303.4 pA hand against 300.4 pA at typical) and 16% above it at ff_hot; the discharge copy is within 8% of core/12 at six corners and 24% above it at ff_hot. Both copies sit above their hand values where the replica's drain sits below the copy's 0.5 V, which is the sense that drain-induced barrier lowering gives, and most at ff_hot, where the replica's drain is lowest.
- `VRFR` meets the 0.56 nA of the neuron's benches within 1% at ss_cold and is 10% to 29% above it elsewhere, 62% above it at ff_hot. The refractory row was met with 0.56 nA at every corner, so a larger discharge at ff_hot shortens the hold there; the neuron has not been run on this `VRFR` at the corners yet.
- `VREST` spans 131 mV to 196 mV, as the rail of attempt 5 alone.

## Start-up

`startup_1us.sp` and `startup_10ms.sp` (`run/startup_1us.table`, `run/startup_10ms.table`): every node at 0 V, `VDD` ramped over 1 us or 10 ms, settled when the two test currents and `VREST` stay within 5% of their values at the end of the run. The end values agree with the operating points of `dc.sp` within 0.1 pA, 0.1 mV and 0.1 pA of the discharge copy at every corner.

| corner | settled, 1 us ramp (us) | settled, 10 ms ramp (ms) | start-up device's current at the end (pA) | share of the core current |
|---|---|---|---|---|
| typical | 164.5 | 8.33 | 0.000009 | 1.2e-9 |
| tt_cold | 165.7 | 8.08 | 0.0000002 | 3.1e-11 |
| tt_hot | 135.8 | 8.97 | 0.0055 | 6.6e-7 |
| ss_cold | 189.8 | 9.17 | 0.000000002 | 2.4e-13 |
| ss_hot | 143.7 | 9.50 | 0.00013 | 1.6e-8 |
| ff_cold | 139.6 | 7.29 | 0.000066 | 9.6e-9 |
| ff_hot | 85.6 | 8.28 | 0.768 | 8.7e-5 |

The cell starts at every corner on both ramps, and on the 10 ms ramp it follows the supply, settling before the ramp ends. The start-up device leaves 0.77 pA at ff_hot, 0.0087% of the core current, under the 1% that the plan allows.

## Mismatch at typical

`mismatch.sh` (40 seeds with the kit's mismatch models, `run/mismatch_summary.txt`), each sample settled from a 1 us ramp.

| figure | mean | sigma | range |
|---|---|---|---|
| leak copy (pA) | 297.2 | 64.1 | 174.7 to 469.9 |
| discharge copy (nA) | 1.241 | 1.728 | 0.049 to 9.372 |
| `VREST` (mV) | 172.2 | 13.2 | 147.8 to 205.9 |
| `VBLEAK` (mV) | 239.5 | 16.8 | 202.8 to 276.9 |
| supply (nA) | 29.75 | 2.37 | 24.63 to 35.85 |

- The leak copy keeps inside the rheobase row's range in every sample, as attempt 3's did (sigma 22%).
- The discharge copy spreads over more than two decades. Both it and the replica are W 0.15 um, L 0.13 um devices in weak inversion, whose threshold mismatch enters the current exponentially, so the neuron's own discharge device will spread the same way against the cell. The refractory hold would then range over more than a factor of ten from neuron to neuron. A larger discharge device and replica, at the price of off current, or a discharge of another kind are the levers; this belongs to the hold's attempt 3.
- `VREST` moves by 13 mV sigma. It is common to every neuron on the rail, so it shifts the trip level of all of them together.

## Rheobase at the default bias

`rheobase.sp`: the rheobase bench's DC onset and its two confirmations (no spike at 0.9 times within 250 ms, a spike at 1.1 times) on the revised neuron's schematic, biased by this cell. Only `VDD` and the input current are ideal.

`run/rheobase.txt`:

| corner | DC onset (pA) | 0.9 times, 250 ms | 1.1 times, first spike (ms) | figure |
|---|---|---|---|---|
| typical | 336.9 | no spike | 36.0 | 336.9 pA |
| tt_cold | 340.3 | a spike at about 132 ms | about 34 | not confirmed |
| tt_hot | 382.2 | no spike | 41.8 | 382.2 pA |
| ss_cold | 360.6 | stopped at 97.3 ms, time step too small | not run | not confirmed |
| ss_hot | 351.5 | no spike | 57.6 | 351.5 pA |
| ff_cold | 311.0 | no spike | 45.9 | 311.0 pA |
| ff_hot | 567.1 | no spike | 22.0 | 567.1 pA |

- Every DC onset is inside the row's 100 pA to 2 nA, from 311 pA to 567 pA, against 307 pA to 335 pA (extracted) with the bench's replica and an ideal 0.2 V `VREST`. ff_hot is highest because its leak copy carries 426 pA.
- At tt_cold the neuron fired at 0.9 times the onset, after about 132 ms, so the onset there is not the least current that fires it; with the bench's own biases the same confirmation holds at every corner. The cell's rails move with the membrane (the neuron's crowbar current returns to `VREST`, and `VBLEAK` follows `VREST`), which a DC sweep and a slow transient may treat differently; this is not traced yet.
- At ss_cold the run at 0.9 times stopped at 97.3 ms with a time step too small, with a single neuron on the cell's rail. Both count as failed corners.

## Not run yet

- The neuron's refractory, adaptation, kick, trip and rest benches on this cell, and the ten-neuron rail study with the cell's own feeds.
- Mismatch at the other corners, and the supply crossings.
- The drawing: the cell's 346 transistors and five plates are not laid out, so nothing here has been through DRC, LVS or extraction.

## Files

| file | contents |
|---|---|
| `gen_cell.py`, `leak_bias.spice` | the writer and the netlist it writes from `../reference_3/leak_bias_core.spice` and `../vrest_5/vrest_rail.spice` |
| `dc.sp`, `startup_1us.sp`, `startup_10ms.sp`, `rheobase.sp` | the corner decks |
| `mismatch.sp`, `mismatch.sh` | one mismatch sample, and the 40 seeds with their statistics |
| `corners.sh`, `table.py` | the corner runner and the table printer |
