# The bias cell as drawn

`leak_bias.spice` here is written by `../cell_1/gen_cell.py --rail-scale=4`. It is the circuit that `sugartile/bias/leak_bias.py` types out for the drawn cell: `tests/test_leak_bias.py` compares the two with netgen (same circuit, no property errors), and a netlist with the first cell's rail (`rail_scale=1`) fails that comparison. The figures below are on the extracted cell, from the sign-off run named at the end of this note, unless the text says otherwise.

## Change against the first cell (`cell_1`)

The `VREST` rail's bias stack (its cascode diode, five bias devices and five pull-down devices) goes from W 0.15 um to W 0.6 um, and its follower M1 from W 5 um in two fingers to W 20 um in eight fingers of 2.5 um. Lengths stay at 0.13 um, and every ratio of the rail stays as it was.

Why: with the first cell in the trip bench, the trip level's sigma over 40 samples at typical was 17.6 mV against the row's 15 mV, because the cell's `VREST` moved with a sigma of 13.5 mV at the trip (extracted). Its minimum devices set `VREST`, and their threshold mismatch reaches it almost whole. Four times their area halves that sigma.

| figure | first cell | this cell |
|---|---|---|
| `VREST` sigma, 40 samples at typical, schematic (mV) | 14.3 (`cell_1/report.md`) | 5.89 |
| `VREST` sigma, 40 samples at typical, extracted (mV) | 16.8 | 7.41 |
| trip level sigma with the cell in the bench, extracted (mV) | 17.6 | 12.03 |
| `VREST` at the corners, extracted (mV) | 131.4 to 196.3 | 165.2 to 197.8 |

The schematic figures of this cell are from `signoff sim signoff/lif.toml bias --schematic` on a copy of the project with this cell (study run, not kept); those of the first cell from its report. The extracted figures of the first cell are from `signoff sim signoff/lif.toml bias` and `trip` on commit 41120e5's cell (study runs, not kept), and this cell's from the sign-off run below. `VREST` rises by up to 34 mV at the fast corners, where the wider stack's threshold is lower (narrow devices keep a higher threshold); it stays within the row's 100 mV to 250 mV.

Not rerun with the wider rail: the refractory hold on the cell's `VRFR` in segments (`../cell_1/segmented.py`). Ten neurons on the rail are below.

## Layout

`sugartile/bias/floorplan.py` draws the cell as 13 rows of strands. A strand is one diffusion from one kit PCell whose fingers share one gate net; a run of fingers whose middle strips nothing else uses is a series stack, so the 48-device gate stack takes four strands of 12 and the 192 fingers of the mirror's current-setting side four strands of 48. Strips that stay unwired are widened and lengthened to the least Metal1 area. The mirror's strands on the PMOS gate line (24 and 4 x 48 fingers) carry a dummy finger at each end on their source. The NMOS mirror's long fingers interleave its three branches as A B B C C A.

| | |
|---|---|
| size | 128.64 um x 61.195 um, 7,872 um² |
| devices | 357 transistors (298 PMOS, 59 NMOS) and 10 dummy fingers, in an n+ ring on `VDD` (PMOS, 10 rows) and a p+ ring on `VSS` (NMOS, 3 rows); 5 plates over the NMOS rows |
| wiring | each row has one Metal3 track per gate net below it and one per strip net above it, each as wide as the cell; a net with two or more tracks is joined by a Metal4 column; each ring reaches its rail through a via stack on its left side; each plate's top comes down on Metal4 to the nearest track of its net, and the plates' common `VSS` sheet likewise |
| checks | sign-off's DRC (the kit's deck), LVS (362 devices and 5 ports) and extraction clean; the kit's KLayout LVS deck matches (`make klayout-lvs`); our ring check: 2 rings, 367 of 367 devices enclosed |
| extraction | capacitance only (`parasitics = "c"`): the cell's currents are nanoamps, so its wires drop microvolts, and the smaller netlist keeps the neuron's long runs on it within CI's time |

The cell is not compacted. The row of short devices holds 16 strands in under 50 um but carries 33 tracks across the whole width, about 14 um of height; tracks that only span their own strands, or the short devices spread over the wide rows, would take most of that back.

## Benches on the extracted cell

Every table is from the sign-off run named at the end of this section.

| corner | `VREST` (mV) | `VBLEAK` (mV) | `VRFR` (mV) | leak copy (pA) | discharge copy (nA) | cell supply (nA) | supply per neuron (nA) |
|---|---|---|---|---|---|---|---|
| typical | 180.4 | 249.0 | 194.3 | 296.3 | 0.465 | 29.01 | 2.959 |
| tt_cold | 171.3 | 273.2 | 230.3 | 286.7 | 0.446 | 28.21 | 2.863 |
| tt_hot | 196.1 | 192.0 | 113.7 | 342.1 | 0.547 | 32.60 | 3.579 |
| ss_cold | 167.7 | 322.4 | 331.8 | 284.7 | 0.427 | 28.03 | 2.819 |
| ss_hot | 197.8 | 245.8 | 219.0 | 323.3 | 0.498 | 30.96 | 3.179 |
| ff_cold | 165.2 | 215.7 | 143.6 | 292.1 | 0.466 | 28.54 | 2.957 |
| ff_hot | 170.7 | 117.9 | 31.7 | 411.0 | 0.692 | 35.06 | 4.866 |
| row | 100 to 250 | | | 150 to 600 | 0.3 to 0.9 | | at most 5 |

`benches/bias.sp`: the cell with one neuron at rest on its rails and the two test copies (the neuron's leak with its source on `VREST`, and its refractory discharge with its source on `VSS`, each with its drain at 0.5 V). The supply per neuron is a tenth of the cell's supply plus the neuron's own (design review DR-14: one cell serves ten neurons). Over 40 samples at typical: `VREST` 167.6 mV to 198.1 mV (sigma 7.41 mV), the leak copy 189.4 pA to 491.4 pA, the supply per neuron 2.378 nA to 3.763 nA, all within their rows; the discharge copy 0.092 nA to 15.7 nA, 23 of 40 outside 0.3 nA to 0.9 nA (the stretch row `bias_discharge_mismatch`), because the discharge and its replica are minimum devices in weak inversion.

Hand values: the leak's feed is a 24th of the core current and the discharge's three 48ths. At typical the core current, from a copy of one of the diode's 24 fingers in the start-up bench, is 7.280 nA, so the hand values are 303.3 pA and 0.455 nA against 296.3 pA and 0.465 nA (0.98 and 1.02).

| corner | settled after a 1 us ramp (us) | after a 10 ms ramp (ms) | start-up device's current after it, share of the core current (%) |
|---|---|---|---|
| typical | 340.9 | 8.17 | 0.00052 |
| tt_cold | 362.0 | 7.97 | 0.00037 |
| tt_hot | 250.3 | 8.81 | 0.0073 |
| ss_cold | 615.4 | 9.07 | 0.000065 |
| ss_hot | 452.7 | 9.39 | 0.0051 |
| ff_cold | 201.6 | 7.10 | 0.0020 |
| ff_hot | 215.6 | 8.01 | 0.020 |
| row | at most 1000 | at most 12 | at most 1 |

`benches/startup.sp`: the cell with no neuron on its rails, every node at 0 V, `VDD` ramped over 1 us and then over 10 ms; settled when both test copies and `VREST` stay within 5% of their DC values, and each run must end settled. The start-up device's current is read through a copy of it that sees its three nodes through ideal followers.

The neuron on the cell (only `VDD` and the input ideal):

| corner | rheobase (pA) | first spike at 1.1 times (ms) | trip level (mV) | `VREST` at the trip (mV) | least kick (mV), edges in 35 ms | rest current with the cell's share (nA) | sink margin at rest (mV) |
|---|---|---|---|---|---|---|---|
| typical | 302.3 | 58.8 | 562.0 | 181.4 | 106.0, 4 | 2.959 | 89.1 |
| tt_cold | 296.6 | 61.2 | 572.7 | 172.0 | 106.0, 4 | 2.863 | 52.2 |
| tt_hot | 362.1 | 42.6 | 534.5 | 198.8 | 105.9, 5 | 3.578 | 76.8 |
| ss_cold | 306.1 | 74.2 | 609.2 | 168.1 | 106.4, 3 | 2.818 | 33.4 |
| ss_hot | 346.5 | 58.4 | 578.4 | 198.7 | 106.3, 4 | 3.179 | 36.7 |
| ff_cold | 291.4 | 46.3 | 529.0 | 166.4 | 105.6, 5 | 2.956 | 62.8 |
| ff_hot | 510.0 | 16.6 | 480.4 | 184.0 | 105.4, 5 | 4.864 | 91.2 |
| row | 100 to 2000 | | 450 to 750 | | 90 to 130 | at most 5 | at least 0 |

## Ten neurons on the drawn cell (schematic)

`run_all.sh` runs `../vrest_5/ten.py --drawn`: ten neurons as they are now (`lif.spice`, written by the netlister) on this cell's schematic, with only `VDD`, `VSS` and the inputs ideal, every run 50 ms in segments from a state settled for 30 ms, and `python3 -m sugartile.crosstalk` on each corner (design review DR-11). Runs made on commit d61df48's files; ss_cold is left out, because its DC sweep of neuron 1's onset with the whole cell in it falls back to a transient operating point at every point and did not finish in an hour on the first cell. All 24 runs reached 50 ms.

| corner | settled `VREST` (mV) | rise (mV) | dip (mV) | idle neuron's spikes | spikes at 0.9 times its rheobase | rate at 1 nA, neighbours at 5 nA (Hz) | neighbours idle (Hz) | shift (%) |
|---|---|---|---|---|---|---|---|---|
| typical | 180.4 | 285.3 | 101.9 | 0 | 0 | 137.07 | 130.08 | 5.38 |
| tt_cold | 171.3 | 318.1 | 101.3 | 0 | 0 | 137.25 | 123.06 | 11.53 |
| tt_hot | 196.4 | 228.3 | 96.4 | 0 | 0 | 144.32 | 143.17 | 0.80 |
| ss_hot | 197.7 | 291.3 | 98.7 | 0 | 0 | 120.32 | 114.93 | 4.69 |
| ff_cold | 165.3 | 252.8 | 102.7 | 0 | 0 | 151.63 | 147.97 | 2.47 |
| ff_hot | 177.2 | 196.3 | 87.3 | 0 | 0 | 193.86 | 164.48 | 17.86 |

Neither an idle neuron nor one at 0.9 times its rheobase fires while nine neighbours fire at 5 nA. The resets lift `VREST` by 196 mV to 318 mV, far from DR-11's 25 mV, and the rate of a neuron at 1 nA moves by up to 17.9% (ff_hot), more than on the first cell's schematic (0.5% to 9.2% at six corners); whether the wider follower's gate capacitance, which the resets' steps couple into its bias node, or the neuron's wider adaptation leak makes the difference was not separated.

Sign-off run: `taskset -c 0-7 signoff run signoff/lif.toml` on commit a28a9b2 (per-corner logs under `build/signoff/lif/spec`).
