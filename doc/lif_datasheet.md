# LIF neuron datasheet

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

The footprint is 1.0708 times the drawn MIM (our goal 1.10, limit 1.25). The footprint bench reads it from the GDS (`python3 -m sugartile.checks.footprint build/gds/lif.gds`), and a unit test compares it with a calculation from the plate sides: 0.6 + 57.68 + 0.6 + 57.68 + 1.8 + 11.49 + 0.6 = 130.45 um wide, 1.78 + 57.68 + 0.6 = 60.06 um high, over 2 x 57.68² + 11.49 x 57.68 = 7316.71 um². `make picture` draws both pictures from the GDS.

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

## Binding rows after extraction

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
