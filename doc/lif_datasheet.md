# LIF neuron datasheet

The `lif` cell is an Axon-Hillock leaky integrate-and-fire neuron with 11 transistors (`sg13_lv_nmos`, `sg13_lv_pmos`), a 10 pF membrane capacitor `Cmem` in two equal `cap_cmim` plates, a 1 pF feedback capacitor `Cfb`, and two `cap_cmim` hold plates (2 pF on the refractory node, 1 pF on the adaptation node). Input current charges the membrane (`IIN`) until the first inverter trips. The second inverter drives `SPIKE` high, and `Cfb` kicks the membrane up by about 100 mV, which latches the spike. While `fire_n` is low, a PMOS from `SPIKE` charges the refractory node, whose reset device then pulls the membrane back to `VREST`, and a second PMOS from `SPIKE` pumps the adaptation node, whose sink device draws current from the membrane. The refractory node discharges through a referenced current on `VRFR`, and the adaptation node through a PMOS to `VSS` on `VADP`.

The leak, the first inverter's NMOS, the reset and the adaptation sink return to `VREST` (about 0.2 V, 165 mV to 198 mV from the bias cell). When they are off their gates sit at or below their sources, which cuts their off current at the hot corners. The two chargers have their sources on `SPIKE`, not on `VDD`: at rest their gates sit 1.2 V above both terminals, and only their n-well junctions (at most 1.3 pA each at ff_hot) feed the hold nodes. A charger from `VDD` conducted before the spike and stalled the membrane (design review DR-20, DR-21). The first inverter is starved on its PMOS (W 0.15 um, L 8 um), which keeps its crowbar current under 190 nA at every corner.

The binding rows are judged on the extracted layout, with wire resistance and capacitance. The schematic's figures stand beside them.

## Pins

| pin | direction | function |
|---|---|---|
| `VDD` | supply | 1.2 V |
| `VSS` | supply | ground and substrate |
| `VREST` | bias rail | rest level of the membrane, return of the membrane's NMOS devices |
| `VBLEAK` | bias | gate of the leak device |
| `VRFR` | bias | gate of the refractory discharge device |
| `VADP` | bias | gate of the adaptation leak device |
| `IIN` | input | membrane node, where the input current is injected |
| `SPIKE` | output | spike, rail to rail |

## Default biases

The default bias is the bias cell `leak_bias` (`doc/leak_bias.md`), which makes `VREST`, `VBLEAK` and `VRFR` from `VDD` alone: connect its three rails to the neurons' pins of the same names and each neuron's `VADP` to `VSS`, since the cell makes no `VADP`. One cell serves ten neurons (design review DR-14): a tenth of its supply plus one neuron's rest current stays within the 5 nA of the rest row (4.86 nA at ff_hot). A neighbour's reset lifts `VREST` by hundreds of millivolts (196 mV to 318 mV with ten neurons on the drawn cell's schematic, `doc/leak_bias/cell_2/report.md`) and then leaves it below its level for a while. A neuron held at 0.9 times its rheobase stays silent through it, but a neuron held nearer its rheobase can fire at a neighbour's reset. Its rails, with one neuron at rest on them, from the sign-off run of commit a28a9b2 (`benches/bias.sp`, extracted):

| corner | `VREST` (mV) | `VBLEAK` (mV) | `VRFR` (mV) | current of a copy of the leak (pA) | of a copy of the refractory discharge (nA) |
|---|---|---|---|---|---|
| typical | 180.4 | 249.0 | 194.3 | 296.3 | 0.465 |
| tt_cold | 171.3 | 273.2 | 230.3 | 286.7 | 0.446 |
| tt_hot | 196.1 | 192.0 | 113.7 | 342.1 | 0.547 |
| ss_cold | 167.7 | 322.4 | 331.8 | 284.7 | 0.427 |
| ss_hot | 197.8 | 245.8 | 219.0 | 323.3 | 0.498 |
| ff_cold | 165.2 | 215.7 | 143.6 | 292.1 | 0.466 |
| ff_hot | 170.7 | 117.9 | 31.7 | 411.0 | 0.692 |

The copies have the neuron's leak and discharge sizes with their drains at 0.5 V, the leak's source on `VREST`. The rheobase, trip, kick and rest benches run the extracted neuron on the extracted cell. The firing, refractory, adaptation, f-I and energy benches still bias the neuron as before the cell: `VREST` an ideal 0.2 V source, and `VBLEAK` and `VRFR` set by replicas of the bench's own to 300 pA in the leak and 0.56 nA in the discharge (drain at 0.5 V), with `VADP` at 0 V. That is open in `signoff/pending`.

## Device sizes

| device | type | W (um) | L (um) | terminals (D G S B) |
|---|---|---|---|---|
| leak | nmos | 0.5 | 2 | IIN VBLEAK VREST VSS |
| inv1_n | nmos | 0.5 | 0.13 | fire_n IIN VREST VSS |
| inv1_p | pmos | 0.15 | 8 | fire_n IIN VDD VDD |
| inv2_n | nmos | 0.15 | 0.13 | SPIKE fire_n VSS VSS |
| inv2_p | pmos | 1.5 | 0.3 | SPIKE fire_n VDD VDD |
| reset | nmos | 2 | 2 | IIN refractory VREST VSS |
| rfr_charge | pmos | 0.15 | 0.5 | refractory fire_n SPIKE VDD |
| rfr_discharge | nmos | 0.15 | 0.13 | refractory VRFR VSS VSS |
| adp_pump | pmos | 0.15 | 10 | adaptation fire_n SPIKE VDD |
| adp_leak | pmos | 0.6 | 1 | VSS VADP adaptation VDD |
| adp_sink | nmos | 0.15 | 10 | IIN adaptation VREST VSS |

| plate | from | to | W (um) | L (um) |
|---|---|---|---|---|
| cmem1, cmem2 | IIN | VSS | 57.68 | 57.68 |
| crefractory | refractory | VSS | 23.04 | 57.68 |
| cadaptation | adaptation | VSS | 11.49 | 57.68 |
| cfb | IIN | SPIKE | 11.49 | 57.68 |

The sizes and the hold plates live in `sugartile/neuron/lif.json`, which the netlister, the tiler and `python3 -m sugartile.sizing lif` share.

- `inv1_p` is 8 um long. Its length sets both the trip level at ff_hot and the crowbar peak: from L 2 um to L 15 um the trip level at ff_hot falls from 551 mV to 473 mV and the peak from 579 nA to 109 nA (the first-inverter table in the refractory and adaptation note). At L 8 um the trip level keeps 47 mV above the row's 450 mV at ff_hot.
- `inv1_n` is 0.5 um wide and minimum length. A long NMOS off at rest leaks more (DR-22). At 0.5 um the trip level's mismatch sigma is 11.9 mV extracted (limit 15 mV), and its off current at ff and 85 °C is 348 pA.
- `inv2_p` is 1.5 um wide and 0.3 um long. At 0.3 um by 0.5 um it left `SPIKE` at 0.89 V to 1.0 V in the kick bench and the kick at 79 mV to 90 mV. At 0.5 um by 0.13 um it leaked 2.27 nA at rest at ff and 85 °C.
- The adaptation pump and sink are 10 um long and the reset 2 um, so that neither the reset nor the sink starts before the kick has landed. The refractory charger is 0.5 um long, which charges the 2 pF plate to 0.87 V to 0.98 V in one spike.
- The hold plates take the length of the `Cmem` plates, so that the plates stand in one row. Together they may not exceed 3 pF (DR-13), and the netlister refuses more.

## Layout

![The neuron's layout: two Cmem plates, the refractory and adaptation plates and Cfb in one row, the transistors at the lower right](lif_layout.png)

The cell is 167.94 um by 60.06 um. The two `Cmem` plates (57.68 um square), the refractory plate (23.04 um by 57.68 um), the adaptation plate (11.49 um) and `Cfb` (11.49 um) stand in one row on Metal5 and TopMetal1, all of the same length so that the row fills a rectangle, and every transistor sits under them. `Cmem`'s bottom plates and the two hold plates' share one Metal5 sheet on `VSS`, and `Cfb`'s bottom plate has a sheet of its own on `SPIKE`. Each top net is joined on TopMetal1 and comes down below the row through a TopVia1 on a Metal5 island.

![The transistors in their guard rings, with the buses above and below](lif_devices.png)

Each transistor is a single finger of the kit's PCell. The six NMOS devices sit in one p+ ring on `VSS` and the five PMOS devices in an n+ ring on `VDD` in their N-well. Sources and drains go up on Metal2 to one Metal3 bus per net above the rings, and gates go down from contacts below the diffusion to a bus per net below them. A net with buses on both sides is joined on Metal4 left of the rings, and each plate net (`IIN`, `SPIKE`, `VSS` and the two hold nodes) drops on Metal4 from its bus to its plate. The hold nodes and the membrane lie between quiet buses. The neuron has no matched pair, so no row of fingers and no dummies are drawn. Most devices are 0.15 um wide and cannot be split into fingers, and the one match that sets a figure, the leak against its bias replica, lies between two cells. The hold plates are entries in `lif.json` that the same floorplan places in the row.

| area | um² | share |
|---|---|---|
| drawn MIM (`cap_cmim`) | 9308.40 | 92.3% |
| plate spacing (0.6 um between the `Cmem` plates, 1.48 um twice between plates with different tops on the `VSS` sheet, 1.8 um between the two Metal5 sheets) | 309.16 | 3.1% |
| Metal5 enclosure of the row (0.6 um on each side and at the top and bottom of the plates) | 270.74 | 2.7% |
| islands below the row (Metal5 space, island and TopMetal1 over its via, 1.18 um high) | 198.17 | 2.0% |
| transistors, rings, wiring and pins | 0 | under the plates |
| bounding box | 10086.48 | 100% |

The footprint is 1.0836 times the drawn MIM (our goal 1.10, limit 1.25). The footprint bench reads it from the GDS (`python3 -m sugartile.checks.footprint build/gds/lif.gds`), and a unit test compares it with a calculation from the plate sides: 0.6 + 57.68 + 0.6 + 57.68 + 1.48 + 23.04 + 1.48 + 11.49 + 1.8 + 11.49 + 0.6 = 167.94 um wide, 1.78 + 57.68 + 0.6 = 60.06 um high, over 2 x 57.68² + 23.04 x 57.68 + 2 x 11.49 x 57.68 = 9308.40 um². The 1.48 um gap is the TopMetal1 space less the PCell's 80 nm inset on both plates. `make picture` draws both pictures from the GDS (drawn again on commit 01fc992).

## Hand values

`python3 -m sugartile.sizing lif` recomputes the hand values from the shared parameters and from the drawn plates (1.5 fF/um² and 40 aF/um).

| value | nominal | drawn plates |
|---|---|---|
| `Cmem` | 10.000 pF | 9.999 pF |
| `Cfb` | 1.000 pF | 1.000 pF |
| kick, VDD·Cfb/(Cmem+Cfb) | 109.09 mV | 109.06 mV |
| stored energy, ½·Cmem·VDD² | 7.200 pJ | 7.200 pJ |
| rest current at ff and 85 °C, sum of every device's off and gate current | 1.201 nA | |
| first inverter's peak current below its trip level, DC sweep at typical | 85.26 nA at a trip level of 579.5 mV | |
| refractory discharge on the replica's gate at typical | 0.350 nA at 0.1 V to 0.852 nA at 1.2 V on its drain; the reset lets go of 10 nA at 335.2 mV | 2.000 pF hold plate |

The kick bench reads the membrane's step at every output edge while the cell fires freely at 1 nA. On the schematic `SPIKE` reaches 1.175 V to 1.181 V at its top (the bench's `spike_high_v`), below the 1.195 V to 1.198 V of the cell before attempt 2, because the refractory charger now draws the 2 pF plate's charge from `SPIKE`. With the coupling ratio of 0.0909 that gives 106.8 mV to 107.3 mV, and the schematic's kick is 105.6 mV to 106.1 mV, about 1.2 mV below it, because the gate and junction capacitance on the membrane adds to `Cmem`.

## Binding rows after extraction

Every figure in this section comes from runs of commit a28a9b2. The extracted figures are from `taskset -c 0-7 signoff run signoff/lif.toml`, which extracts the neuron with wire resistance and capacitance and the bias cell with capacitance (the per-corner logs under `build/signoff/lif/spec`). The schematic figures, in brackets with the change from schematic to extraction, are from `signoff sim signoff/lif.toml BENCH --schematic` on the same commit. The trip, kick, rheobase and rest benches run the neuron on the bias cell, and the rest current includes a tenth of the cell's supply. The firing and refractory benches still use an ideal 0.2 V `VREST` and the benches' own replicas for `VBLEAK` and `VRFR`. A change over 5% is marked with an asterisk and explained below.

| corner | trip level (mV) | kick, least (mV) | rheobase (pA) | rest current with the cell's share (nA) | spikes within 100 ms at 1 nA | spikes within 20 ms at 5 nA |
|---|---|---|---|---|---|---|
| typical | 562.0 (562.0, -0.0%) | 106.0 (105.9, +0.1%) | 302.3 (302.4, -0.0%) | 2.959 (2.962, -0.1%) | 13 (13, +0.0%) | 7 (7, +0.0%) |
| tt_cold | 572.7 (572.8, -0.0%) | 106.0 (105.8, +0.2%) | 296.6 (296.7, -0.0%) | 2.863 (2.864, -0.0%) | 12 (13, -7.7%) * | 7 (7, +0.0%) |
| tt_hot | 534.5 (534.6, -0.0%) | 105.9 (106.0, -0.1%) | 362.1 (364.9, -0.8%) | 3.578 (3.585, -0.2%) | 13 (14, -7.1%) * | 7 (7, +0.0%) |
| ss_cold | 609.2 (609.2, -0.0%) | 106.4 (106.1, +0.2%) | 306.1 (306.0, +0.0%) | 2.818 (2.818, -0.0%) | 10 (11, -9.1%) * | 6 (7, -14.3%) * |
| ss_hot | 578.4 (578.5, -0.0%) | 106.3 (106.3, +0.0%) | 346.5 (346.4, +0.0%) | 3.179 (3.179, -0.0%) | 11 (11, +0.0%) | 6 (6, +0.0%) |
| ff_cold | 529.0 (529.1, -0.0%) | 105.6 (105.6, +0.0%) | 291.4 (292.1, -0.2%) | 2.956 (2.973, -0.6%) | 15 (15, +0.0%) | 8 (8, +0.0%) |
| ff_hot | 480.4 (480.6, -0.1%) | 105.4 (105.6, -0.2%) | 510.0 (511.7, -0.3%) | 4.864 (4.910, -0.9%) | 16 (17, -5.9%) * | 8 (8, +0.0%) |
| limit | 450 to 750 | 90 to 130 | 100 to 2000 | at most 5 | at least 5 | at least 3 (our own) |

| corner | refractory time (ms) | reset margin at rest (mV) | sink margin at rest (mV) | crowbar peak at 1 nA (nA) |
|---|---|---|---|---|
| typical | 2.007 (1.801, +11.4%) * | 180.4 (180.3, +0.0%) | 89.1 (81.6, +9.2%) * | 85.61 (85.59) |
| tt_cold | 1.885 (1.746, +8.0%) * | 171.2 (171.2, +0.0%) | 52.2 (43.6, +19.7%) * | 76.85 (76.83) |
| tt_hot | 2.193 (1.988, +10.4%) * | 195.9 (195.9, -0.0%) | 76.8 (76.6, +0.3%) | 106.22 (106.20) |
| ss_cold | 2.011 (1.783, +12.7%) * | 167.6 (167.6, +0.0%) | 33.4 (24.7, +35.4%) * | 27.96 (27.93) |
| ss_hot | 2.345 (2.112, +11.0%) * | 197.6 (197.6, +0.0%) | 36.7 (36.7, +0.1%) | 51.74 (51.71) |
| ff_cold | 1.726 (1.554, +11.1%) * | 165.2 (165.2, -0.0%) | 62.8 (54.6, +14.9%) * | 160.95 (160.94) |
| ff_hot | 1.991 (1.840, +8.3%) * | 169.0 (169.5, -0.3%) | 91.2 (90.8, +0.4%) | 184.16 (184.07) |
| limit | 1.4 to 2.6 (stretch row, and our own binding copy) | at least 0 (our own) | at least 0 (our own) | none |

The refractory figures hold on the benches' replica biases. On the drawn bias cell, the default bias, the refractory time misses the stretch row at ss_cold (3.19 ms) and ff_hot (1.19 ms) (the first cell's schematic, `doc/leak_bias/cell_1/report.md`).

The trip level's sigma over 40 fixed-seed mismatch samples at typical, with the cell's devices sampled too, is 12.03 mV extracted and 13.14 mV on the schematic (limit 15 mV); the cell's `VREST` moves with 7.4 mV of sigma under it. The footprint bench reads 1.0836 (limit 1.25). The adaptation ratio (a stretch row) is missed at every corner that gives a value, and two corners' runs stop with a time step too small (the refractory and adaptation note).

- Trip level, kick and rheobase hardly move, because DC currents that wiring does not carry set them.
- Refractory time. The extracted node peaks 60 mV to 90 mV higher after a spike than the schematic's, and at about 0.6 nA of discharge 60 mV on 2 pF is 0.2 ms, which is the difference. Why the extracted spike charges the node further we did not test.
- Spikes within 100 ms at 1 nA, and at 5 nA within 20 ms at ss_cold. A count in a fixed window moves by one when the last spike moves across its end, and the longer extracted hold moves every spike later. The counts keep twice the row's 5 and 3 at every corner.
- Sink margin. The adaptation node rests where the chargers' n-well leakage balances the PMOS leak's subthreshold current, so a few picoamps either way move it by millivolts, and a margin of tens of millivolts moves by tens of percent. The extracted node rests up to 9 mV lower than the schematic's, which we did not trace. On the cell's `VREST` (168 mV at ss_cold) the leak is W 0.6 um, and the smallest margin is 24.7 mV on the schematic at ss_cold.

## Spike rate against input current

The `fi` bench steps the input from rest to 0.5, 1, 2 and 5 nA and takes the rate from the second rising edge of `SPIKE` to the last within 200 ms, which leaves out the first interval. It is the curve that the behavioural model will track, and no row judges it yet. Figures from `signoff sim signoff/lif.toml fi` on the extracted neuron, on the commit that added the bench; `doc/fi_plot.py` draws `fi.svg` and writes `fi.csv` from that run.

![spike rate against input current at the seven corners](fi.svg)

| corner | 0.5 nA (Hz) | 1 nA (Hz) | 2 nA (Hz) | 5 nA (Hz) |
|---|---|---|---|---|
| typical | 49.04 | 125.12 | 215.51 | 329.26 |
| tt_cold | 46.63 | 122.08 | 214.49 | 334.75 |
| tt_hot | 52.86 | 131.19 | 216.59 | 315.68 |
| ss_cold | 37.47 | 103.22 | 186.30 | 298.87 |
| ss_hot | 41.86 | 109.41 | 187.03 | 281.94 |
| ff_cold | 61.08 | 149.42 | 254.05 | 385.93 |
| ff_hot | 70.37 | 162.85 | 258.10 | 364.66 |

The curve bends over above 2 nA, where the refractory hold (1.7 ms to 2.4 ms extracted) takes most of each period.

## Energy per spike

The `energy` bench integrates the power that `VDD` delivers at 1 nA of input over whole periods, from the second rising edge of `SPIKE` to the last within 200 ms, and divides by the number of periods. The `VREST` source's share is printed apart (negative: it takes charge back). Figures from `signoff sim signoff/lif.toml energy` on the extracted neuron, on the commit that added the bench.

| corner | energy per spike (pJ) | `VREST` source (pJ) | period (ms) |
|---|---|---|---|
| typical | 146.7 | -15.4 | 7.99 |
| tt_cold | 116.7 | -13.2 | 8.19 |
| tt_hot | 254.9 | -21.2 | 7.62 |
| ss_cold | 47.1 | -6.1 | 9.69 |
| ss_hot | 114.8 | -11.5 | 9.14 |
| ff_cold | 230.1 | -23.3 | 6.69 |
| ff_hot | 561.6 | -32.0 | 6.14 |
| limit | at most 10 (stretch) | | |

The stretch row misses by 5 to 56 times. `doc/energy.md` gives the hand model and where the energy goes.

## Earlier figures

### The cell before attempt 2


Every figure in this section comes from two runs of commit cf4e58a. The extracted figures are from `taskset -c 0,1 make signoff`, which extracts the layout with wire resistance and capacitance (the per-corner logs under `build/signoff/lif/spec`). The schematic figures, in brackets with the change from schematic to extraction, are from `signoff sim signoff/lif.toml BENCH --schematic` on the same commit. The rheobase bench sets `VBLEAK` from its own replica at 300 pA and `VREST` is an ideal 0.2 V source, until the bias cell is built. A change over 5% is marked with an asterisk and explained below.

| corner | trip level (mV) | kick, least (mV) | rheobase (pA) | rest current (nA) | spikes within 100 ms at 1 nA |
|---|---|---|---|---|---|
| typical | 591.7 (591.7, 0.0%) | 104.1 (105.1, -0.9%) | 325.2 (325.2, 0.0%) | 0.0313 (0.0323, -3.0%) | 16 (16, 0.0%) |
| tt_cold | 609.4 (609.4, 0.0%) | 104.6 (105.4, -0.7%) | 329.0 (329.1, 0.0%) | 0.0137 (0.0145, -5.1%) * | 13 (14, -7.1%) * |
| tt_hot | 551.6 (551.6, 0.0%) | 103.1 (104.4, -1.3%) | 330.6 (330.6, 0.0%) | 0.3600 (0.3619, -0.5%) | 19 (19, 0.0%) |
| ss_cold | 641.2 (641.2, 0.0%) | 105.5 (106.3, -0.8%) | 345.9 (337.5, +2.5%) | 0.0213 (0.0041, +420%) * | 9 (7, +28.6%) * |
| ss_hot | 589.4 (589.4, 0.0%) | 104.3 (105.4, -1.1%) | 327.6 (327.5, 0.0%) | 0.0695 (0.0700, -0.8%) | 15 (15, 0.0%) |
| ff_cold | 578.6 (578.6, 0.0%) | 103.4 (104.3, -0.8%) | 320.9 (320.5, +0.1%) | 0.0524 (0.0551, -4.9%) | 19 (19, 0.0%) |
| ff_hot | 518.2 (518.2, 0.0%) | 101.5 (103.3, -1.7%) | 381.1 (381.1, 0.0%) | 1.6132 (1.6232, -0.6%) | 24 (24, 0.0%) |
| limit | 450 to 750 | 90 to 130 | 100 to 2000 | at most 5 | at least 5 |

The trip level's sigma over 40 fixed-seed mismatch samples at typical is 7.00 mV extracted and 8.74 mV on the schematic (limit 15 mV). The kick was read at 6 to 14 edges per corner (68 in all), and its greatest reading is within 0.1 mV of its least at every corner. The footprint bench reads 1.0708 (limit 1.25), and `make handvalues` finds the typical mean kick at 0.955 of the hand value of 109.1 mV and ½·C·VDD² from the extracted plates at 1.000 of 7.2 pJ.

- Trip level and rheobase do not move, because they are set by DC currents that wiring does not carry. The kick falls by 0.7% to 1.7%, and the 54 fF of wiring on `IIN` is a likely cause that we did not test.
- Trip sigma. The same seed draws different mismatch in the two netlists, because the devices are listed in a different order (the correlation of the 40 pairs was +0.06). Over seeds 1 to 200 the sigma was 8.81 mV on the schematic and 8.29 mV on the extracted netlist of the neuron's first layout commit, and blocks of 40 seeds ranged from 7.0 mV to 10.2 mV, so the drop to 7.00 mV is the draw and not the layout.
- Rest current at tt_cold. Magic writes the extracted transistors with `pre_layout=0`, which shortens the model's gate overlap. Adding that flag to the schematic gave the extracted current within 0.03% at typical, tt_cold and ff_cold on the first layout's netlist. The change is 0.7 pA.
- Rest current at ss_cold. The operating point of the extracted cell converges only through ngspice's transient fallback (gmin and source stepping fail), and the sources' currents then do not balance (19.5 pA from `VDD`, 1.1 pA from `VREST` and 0.7 pA through `VBLEAK`, while `VSS` takes 0.8 pA). The 21 pA is therefore good to some tens of picoamps only, which is still 230 times under the limit.
- Spikes within 100 ms. At the cold corners the refractory node holds only gate and wiring capacitance and drains through off current, so the hold, and with it the spike count, follows every femtofarad on that node. With the buses in their first order (the hold nodes beside `fire_n`) the count at ss_cold was 5, and removing the wiring capacitors from that netlist gave back the schematic's 7. The present order puts quiet rails beside the hold nodes and leaves 11.9 fF of wiring on the refractory node, and the count at ss_cold is 9. The count at ss_cold should be read as a margin of a few spikes either way, and the hold plates of the refractory row will change it.
- The kick, firing and rheobase benches now let the step grow to 5 us between spikes. Against the earlier limits (0.2 us, 0.5 us and 2 us) the kicks moved by under 0.02 mV, the spike counts did not change at any corner, and the rheobase confirmations' first spikes moved by under 0.03%, on the extracted neuron. Sign-off's spec check took 183 s instead of 540 s.

### Before the kick repair

The previous version of this sheet was made with the earlier cell and the earlier benches, which counted the current into `VREST` twice and read the kick with the reset held off. Those figures, with the kick of the earlier cell under the present kick bench (`benches/lif_corners.sh benches/kick.sp` in a copy of the previous commit), are:

| corner | kick, reset held off (mV) | kick firing freely, earlier cell (mV) | rheobase, 20 us steps (pA) | rest current, double-counted (nA) |
|---|---|---|---|---|
| typical | 101.5 | 97.1 | 325.2 | 0.052 |
| tt_cold | 101.3 | 98.4 | 329.2 | 0.025 |
| tt_hot | 101.9 | 94.1 | 334.1 | 0.534 |
| ss_cold | 102.0 | 102.4 | 337.4 | 0.007 |
| ss_hot | 102.5 | 98.9 | 328.0 | 0.087 |
| ff_cold | 100.8 | 93.5 | 320.6 | 0.092 |
| ff_hot | 101.5 | 88.5 | 406.3 | 2.507 |

The kick with the reset held off was read while `VRFR` and `VADP` sat at `VDD`, which loaded `SPIKE` to about 1.13 V. Firing freely, the earlier cell missed the kick row at ff_hot and kept under 10 mV of margin at five more corners, which is why the reset, the charger, the pump and the sink were resized. The rheobase at ff_hot fell from 406.3 pA to 381.1 pA with the longer reset, which carries less current near the trip level. The rest current is unchanged by the resizing.
