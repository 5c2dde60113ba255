# LIF neuron datasheet (draft)

The `lif` cell is an Axon-Hillock leaky integrate-and-fire neuron with 11 transistors (`sg13_lv_nmos`, `sg13_lv_pmos`), a 10 pF membrane capacitor `Cmem` in two equal `cap_cmim` plates and a 1 pF feedback capacitor `Cfb`. Input current charges the membrane (`IIN`) until the first inverter trips. The second inverter drives `SPIKE` high, and `Cfb` kicks the membrane up by about 100 mV, which latches the spike. An NMOS diode from `SPIKE` charges the refractory node, whose reset device then pulls the membrane back to `VREST`. A second NMOS diode pumps the adaptation node at each spike, and that node's sink device draws current from the membrane.

The leak, the first inverter's NMOS, the reset and the adaptation sink return to `VREST` (0.2 V). When they are off their gates sit at or below their sources, which cuts their off current at the hot corners. The refractory and adaptation nodes are charged only from `SPIKE`. A PMOS charger was tried first, and its n-well junction to `VDD` lifted both nodes to 0.38 V and 0.43 V at rest at ss and 0 °C.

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

| bias | default | how it is set |
|---|---|---|
| `VREST` | 0.2 V | voltage |
| `VBLEAK` | 300 pA in a W 0.5 um, L 2 um `sg13_lv_nmos` replica with its source on `VREST` and its drain at 0.5 V | current; 140.6 mV at ff and 85 °C to 361.3 mV at ss and 0 °C |
| `VRFR` | 0 V | voltage; the referenced current comes with the bias cell |
| `VADP` | 0 V | voltage; the referenced current comes with the bias cell |

`VBLEAK` is a current reference, not a voltage. The testbenches model its bias loop with a replica of their own. No bias cell is built yet, and one fixed `VBLEAK` cannot hold the rheobase over the corners (the bias study gives the figures), so a transistor-level leak-bias cell is an open item of release 0.1.

## Device sizes

| device | type | W (um) | L (um) | terminals (D G S B) |
|---|---|---|---|---|
| leak | nmos | 0.5 | 2 | IIN VBLEAK VREST VSS |
| inv1_n | nmos | 1.0 | 0.13 | fire_n IIN VREST VSS |
| inv1_p | pmos | 0.15 | 2 | fire_n IIN VDD VDD |
| inv2_n | nmos | 0.15 | 0.13 | SPIKE fire_n VSS VSS |
| inv2_p | pmos | 1.5 | 0.3 | SPIKE fire_n VDD VDD |
| reset | nmos | 2 | 2 | IIN refractory VREST VSS |
| rfr_charge | nmos | 0.15 | 10 | SPIKE SPIKE refractory VSS |
| rfr_discharge | nmos | 0.15 | 0.13 | refractory VRFR VSS VSS |
| adp_pump | nmos | 0.15 | 10 | SPIKE SPIKE adaptation VSS |
| adp_leak | nmos | 0.15 | 0.13 | adaptation VADP VSS VSS |
| adp_sink | nmos | 0.15 | 10 | IIN adaptation VREST VSS |

The sizes live in `sugartile/neuron/lif.json`, which the netlister and `python3 -m sugartile.sizing lif` share.

- `inv1_n` is 1 um wide to bring the trip level's mismatch sigma from 20.9 mV (at 0.15 um) to 8.7 mV. Its off current at ff and 85 °C (786 pA) is the largest term of the rest budget after the spike driver.
- `inv2_p` is 1.5 um wide and 0.3 um long. At 0.3 um by 0.5 um it left `SPIKE` at 0.89 V to 1.0 V in the kick bench and the kick at 79 mV to 90 mV. At 0.5 um by 0.13 um it leaked 2.27 nA at rest at ff and 85 °C.
- The refractory charger and the adaptation pump are 10 um long, the adaptation sink 10 um and the reset 2 um, so that neither the reset nor the sink starts before the kick has landed. With the earlier sizes (charger and pump 2 um, sink 0.13 um, reset 1 um) both nodes followed `SPIKE` within a few nanoseconds and the two devices pulled the membrane down during the 30 ns edge. Firing freely at 1 nA, that cell kicked 88.5 mV at ff_hot and 94.1 mV at tt_hot (see the kick table below).

## Layout

![The neuron's layout: two Cmem plates and Cfb in one row, the transistors at the lower right](lif_layout.png)

The cell is 130.45 um by 60.06 um. The two `Cmem` plates (57.68 um square) and `Cfb` (11.49 um by 57.68 um, the same length, so the row fills a rectangle) stand in one row on Metal5 and TopMetal1, and every transistor sits under them. `Cmem`'s bottom plates share one Metal5 sheet on `VSS`, and `Cfb`'s bottom plate has a sheet of its own on `SPIKE`. The tops are joined on TopMetal1 as `IIN`, which comes down below the row through a TopVia1 on a Metal5 island.

![The transistors in their guard rings, with the buses above and below](lif_devices.png)

Each transistor is a single finger of the kit's PCell. The nine NMOS devices sit in one p+ ring on `VSS` and the two PMOS devices in an n+ ring on `VDD` in their N-well. Sources and drains go up on Metal2 to one Metal3 bus per net above the rings, and gates go down from contacts below the diffusion to a bus per net below them. A net with buses on both sides is joined on Metal4 left of the rings, and `IIN`, `SPIKE` and `VSS` drop on Metal4 to their plates. The hold nodes and the membrane lie between quiet buses. The neuron has no matched pair, so no row of fingers and no dummies are drawn. Most devices are 0.15 um wide and cannot be split into fingers, and the one match that sets a figure, the leak against its bias replica, lies between two cells. Hold plates (at most 3 pF in all, DR-13) are entries in `lif.json` that the same floorplan places in the row. With 2 pF on the refractory node and 1 pF on the adaptation node, the layout was clean in sign-off's DRC, LVS and extraction and in the kit's KLayout LVS deck, with a footprint ratio of 1.0836 (a run on a copy with those entries added).

| area | um² | share |
|---|---|---|
| drawn MIM (`cap_cmim`) | 7316.71 | 93.4% |
| plate spacing (0.6 um between the `Cmem` plates, 1.8 um between the two Metal5 sheets) | 138.43 | 1.8% |
| Metal5 enclosure of the row (0.6 um on each side and at the top and bottom of the plates) | 225.76 | 2.9% |
| islands below the row (Metal5 space, island and TopMetal1 over its via, 1.18 um high) | 153.93 | 2.0% |
| transistors, rings, wiring and pins | 0 | under the plates |
| bounding box | 7834.83 | 100% |

The footprint is 1.0708 times the drawn MIM (our goal 1.10, limit 1.25). The footprint bench reads it from the GDS (`python3 -m sugartile.checks.footprint build/gds/lif.gds`), and a unit test holds it to the plate sides by hand: 0.6 + 57.68 + 0.6 + 57.68 + 1.8 + 11.49 + 0.6 = 130.45 um wide, 1.78 + 57.68 + 0.6 = 60.06 um high, over 2 x 57.68² + 11.49 x 57.68 = 7316.71 um². `make picture` draws both pictures from the GDS.

## Hand values

`python3 -m sugartile.sizing lif` recomputes the hand values from the shared parameters and from the drawn plates (1.5 fF/um² and 40 aF/um).

| value | nominal | drawn plates |
|---|---|---|
| `Cmem` | 10.000 pF | 9.999 pF |
| `Cfb` | 1.000 pF | 1.000 pF |
| kick, VDD·Cfb/(Cmem+Cfb) | 109.09 mV | 109.12 mV |
| stored energy, ½·Cmem·VDD² | 7.200 pJ | 7.200 pJ |
| rest current at ff and 85 °C, sum of every device's off and gate current | 1.552 nA | |

The kick bench reads the membrane's step at every output edge while the cell fires freely at 1 nA. `SPIKE` swings to 1.195 V to 1.198 V, and with the coupling ratio of 0.0909 that would give 108.7 mV to 108.9 mV. The simulated kick is 2.3 mV to 5.5 mV below it, because the gate and junction capacitance on the membrane adds to `Cmem` and the reset and the sink still take a little charge before the peak at the fast corners. With the reset and the sink disconnected, the earlier cell's membrane rose by about 107 mV at ff_hot across the same edge.

## Binding rows on the schematic

Every figure in this section is from `taskset -c 0,1 signoff run signoff/lif.toml` on this commit, which holds the neuron on its schematic (the per-corner logs under `build/signoff/lif/spec`). The rheobase bench sets `VBLEAK` from its own replica at 300 pA and `VREST` is an ideal 0.2 V source, until the bias cell is built.

| corner | trip level (mV) | kick, least and greatest over the edges (mV) | `SPIKE` high (V) | rheobase (pA) | VBLEAK (mV) | rest current (nA) | sunk by `VREST` (nA) | spikes within 100 ms at 1 nA |
|---|---|---|---|---|---|---|---|---|
| typical | 591.7 | 105.1, 105.1 | 1.197 | 325.2 | 272.2 | 0.032 | 0.020 | 16 |
| tt_cold | 609.4 | 105.4, 105.4 | 1.197 | 329.1 | 307.7 | 0.014 | 0.011 | 14 |
| tt_hot | 551.6 | 104.4, 104.5 | 1.196 | 330.6 | 191.8 | 0.362 | 0.173 | 19 |
| ss_cold | 641.2 | 106.4, 106.4 | 1.198 | 337.5 | 361.3 | 0.004 | 0.003 | 7 |
| ss_hot | 589.4 | 105.5, 105.5 | 1.197 | 327.5 | 245.7 | 0.070 | 0.017 | 15 |
| ff_cold | 578.6 | 104.3, 104.4 | 1.196 | 320.5 | 256.6 | 0.055 | 0.036 | 19 |
| ff_hot | 518.2 | 103.3, 103.3 | 1.195 | 381.1 | 140.6 | 1.623 | 0.884 | 24 |
| limit | 450 to 750 | 90 to 130 | | 100 to 2000 | | at most 5 | | at least 5 |

The trip level's sigma over 40 fixed-seed mismatch samples at typical is 8.7 mV (limit 15 mV). The kick was read at 3 to 11 edges per corner (65 in all), each edge with 25 or more time points between 10% and 90% of the swing. The membrane rests within 3.7 mV of `VREST`, and the refractory and adaptation nodes within 0.2 mV of `VSS`.

- The rest current is what the supplies and rails deliver, each current counted once. At ff_hot `VDD` delivers 1.623 nA, of which `VREST` sinks 0.884 nA and `VSS` 0.739 nA. The sizing script's sum of device currents is 1.552 nA there, 4.4% below the bench, because it evaluates each device at the nominal rest voltages and not at the solved operating point.
- The rheobase is the DC sweep's figure, and two transients at 0.9 and 1.1 times it confirm it. Those now take 2 us steps, because long steps let Gear integration damp the regeneration. On the earlier cell at ff_hot the first spike at 1.1 times came at 21.4 ms with 20 us steps and at 17.69 ms with 5 us, 2 us, 1 us and 0.5 us steps (the same bench with the step edited, on the previous commit's netlist). On the present cell `benches/lif_corners.sh` gives 20.690 ms with 20 us steps and 20.687 ms with 1 us steps at ff_hot, against 20.69 ms in sign-off, so halving the 2 us step moves the figure by well under 1%. A run that ends before its 250 ms without a spike fails the bench.
- The keeps-firing test of DR-2 asks for at least five spikes within 100 ms of a 1 nA step. The fifth spike comes at 20.5 ms (ff_hot) to 65.2 ms (ss_cold), and the first at 4.1 ms to 7.2 ms. The row `keeps_firing` is our own and stays a stretch row until the layout lets sign-off judge the cell.

### Earlier figures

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
