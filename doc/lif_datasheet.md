# LIF neuron datasheet (draft)

The `lif` cell is an Axon-Hillock leaky integrate-and-fire neuron with 11 transistors (`sg13_lv_nmos`, `sg13_lv_pmos`), a 10 pF membrane capacitor `Cmem` in two equal `cap_cmim` plates and a 1 pF feedback capacitor `Cfb`. Input current charges the membrane (`IIN`) until the first inverter trips. The second inverter drives `SPIKE` high, and `Cfb` kicks the membrane up by about 100 mV, which latches the spike. An NMOS diode from `SPIKE` charges the refractory node, whose reset device then pulls the membrane back to `VREST`. A second NMOS diode pumps the adaptation node at each spike, and that node's sink device draws current from the membrane.

The leak, the first inverter's NMOS, the reset and the adaptation sink return to `VREST` (0.2 V). When they are off their gates sit at or below their sources, which cuts their off current at the hot corners. The refractory and adaptation nodes are charged only from `SPIKE`. A PMOS charger was tried first, and its n-well junction to `VDD` lifted both nodes to 0.38 V and 0.43 V at rest at ss and 0 °C.

The layout is not drawn yet, so every figure below is from the schematic.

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
| `VRFR` | 0 V | voltage; first attempt, see below |
| `VADP` | 0 V | voltage; first attempt, see below |

`VBLEAK` is a current reference, not a voltage. The testbenches model its bias loop with a replica of their own. No bias cell is built yet, and one fixed `VBLEAK` cannot hold the rheobase over the corners (the bias study gives the figures), so a transistor-level leak-bias cell is an open item of release 0.1.

## Device sizes

| device | type | W (um) | L (um) | terminals (D G S B) |
|---|---|---|---|---|
| leak | nmos | 0.5 | 2 | IIN VBLEAK VREST VSS |
| inv1_n | nmos | 1.0 | 0.13 | fire_n IIN VREST VSS |
| inv1_p | pmos | 0.15 | 2 | fire_n IIN VDD VDD |
| inv2_n | nmos | 0.15 | 0.13 | SPIKE fire_n VSS VSS |
| inv2_p | pmos | 1.5 | 0.3 | SPIKE fire_n VDD VDD |
| reset | nmos | 2 | 1 | IIN refractory VREST VSS |
| rfr_charge | nmos | 0.15 | 2 | SPIKE SPIKE refractory VSS |
| rfr_discharge | nmos | 0.15 | 0.13 | refractory VRFR VSS VSS |
| adp_pump | nmos | 0.15 | 2 | SPIKE SPIKE adaptation VSS |
| adp_leak | nmos | 0.15 | 0.13 | adaptation VADP VSS VSS |
| adp_sink | nmos | 0.15 | 0.13 | IIN adaptation VREST VSS |

The sizes live in `sugartile/neuron/lif.json`, which the netlister and `python3 -m sugartile.sizing lif` share.

- `inv1_n` is 1 um wide to bring the trip level's mismatch sigma from 20.9 mV (at 0.15 um) to 8.7 mV. Its off current at ff and 85 °C (786 pA) is the largest term of the rest budget after the spike driver.
- `inv2_p` is 1.5 um wide and 0.3 um long. At 0.3 um by 0.5 um it left `SPIKE` at 0.89 V to 1.0 V in the kick bench and the kick at 79 mV to 90 mV. At 0.5 um by 0.13 um it leaked 2.27 nA at rest at ff and 85 °C.

## Hand values

`python3 -m sugartile.sizing lif` recomputes the hand values from the shared parameters and from the drawn plates (1.5 fF/um² and 40 aF/um).

| value | nominal | drawn plates |
|---|---|---|
| `Cmem` | 10.000 pF | 9.999 pF |
| `Cfb` | 1.000 pF | 1.000 pF |
| kick, VDD·Cfb/(Cmem+Cfb) | 109.09 mV | 109.12 mV |
| stored energy, ½·Cmem·VDD² | 7.200 pJ | 7.200 pJ |
| rest current at ff and 85 °C, sum of every device's off and gate current | 1.551 nA | |

The simulated kick is about 7% under the hand value, because the gate capacitance on the membrane adds to `Cmem` and `SPIKE` reaches about 1.13 V while the kick bench holds the reset off.

## Binding rows on the schematic

From `taskset -c 0,1 signoff run signoff/lif.toml` on the schematic, with the rheobase bench that confirms its figure by transients at 0.9 and 1.1 times. At ff and 85 °C the reset carries 50 pA to 100 pA near the trip level, which lifts the rheobase there by about 80 pA.

| corner | trip level (mV) | kick (mV) | rheobase (pA) | VBLEAK (mV) | rest current (nA) |
|---|---|---|---|---|---|
| typical | 591.7 | 101.5 | 325.2 | 272.2 | 0.052 |
| tt_cold | 609.4 | 101.3 | 329.2 | 307.7 | 0.025 |
| tt_hot | 551.6 | 101.9 | 334.1 | 191.8 | 0.534 |
| ss_cold | 641.2 | 102.0 | 337.4 | 361.3 | 0.007 |
| ss_hot | 589.4 | 102.5 | 328.0 | 245.7 | 0.087 |
| ff_cold | 578.6 | 100.8 | 320.6 | 256.6 | 0.092 |
| ff_hot | 518.2 | 101.5 | 406.3 | 140.6 | 2.507 |
| limit | 450 to 750 | 90 to 130 | 100 to 2000 | | at most 5 |

The trip level's sigma over 40 fixed-seed mismatch samples at typical is 8.7 mV (limit 15 mV). The rest bench adds the magnitudes of the currents in every supply and rail, so current that flows from `VDD` into `VREST` is counted twice. The figure therefore errs high, and the sizing script's 1.55 nA at ff and 85 °C is the current that the supplies deliver.
