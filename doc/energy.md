# Energy per spike

Nearly all the energy that the neuron draws per spike is the first inverter's crowbar current while the membrane ramps through its switching region. The inverter's PMOS is W 0.15 um, L 8 um, which limits that current to 85 nA at typical, but the ramp at 1 nA is slow: about 5.5 ms of each 8 ms period.

## Bench

`benches/energy.sp` steps the input to 1 nA from rest, counts the rising edges of `SPIKE` in 200 ms, and integrates `VDD` times the current that `VDD` delivers from the second edge to the last. The energy per spike is that integral over the number of whole periods. The datasheet gives the figures after extraction at the seven corners: 47.1 pJ at ss_cold to 561.6 pJ at ff_hot, 146.7 pJ at typical. The schematic gives 137.7 pJ at typical (the same deck on `doc/leak_bias/vrest_5/lif.spice`, study run).

## Hand model

`energy/hand.sp` holds the membrane with a voltage source, sweeps it from 0.2 V to 1.2 V at typical on the schematic, and records the current into `VREST` and the current that the membrane node itself draws. `energy/hand.py` takes the first inverter's current as the first less the second (the leak and the adaptation sink also return to `VREST`), up to where `fire_n` crosses `VDD/2`, and integrates it over the ramp, each step taking C·dV/(1 nA less the node's own current) with C the 10 pF membrane and the 1 pF `Cfb`. To that it adds `Cfb`·VDD² and the rest current over one period (`energy/run.sh 7.763`, with the schematic bench's period).

| term | value |
|---|---|
| ramp from 0.2 V to the trip level of 0.582 V | 5.55 ms |
| first inverter's peak current | 85.27 nA |
| crowbar, VDD times 74.4 pC | 89.33 pJ |
| `Cfb`·VDD² | 1.44 pJ |
| rest current (55.6 pA) over 7.76 ms | 0.52 pJ |
| hand value | 91.28 pJ |
| schematic bench | 137.7 pJ |

The hand value is 0.66 of the bench. Its crowbar term is within 10% of the bench's: the `VREST` source takes back 75.7 pC per spike (a study run of the schematic bench that also integrated that current), of which 7.8 pC is the input's own charge, which leaves 67.9 pC of crowbar against the hand's 74.4 pC. `VDD` delivers 114.8 pC per spike, so about 47 pC leaves through `VSS` instead, which the model leaves out: the second inverter's crowbar current and the charge that `SPIKE` puts on `Cfb` and the hold plates. Near the trip level `fire_n` falls slowly, because the first inverter is starved, and the second inverter (PMOS W 1.5 um, L 0.3 um) conducts microamps while its input passes its own threshold. Held at DC that current would add 612 pJ over the ramp; in the transient `Cfb`'s feedback cuts the passage short. The membrane stays above the trip level for only 0.39 us per spike, so the first inverter's current after the kick adds femtocoulombs.

## Attempts at the 10 pJ row

| attempt | neuron | energy per spike after extraction | verdict |
|---|---|---|---|
| 1 | the revised neuron of the refractory and adaptation note (first inverter's PMOS W 0.15 um, L 8 um) | 47.1 pJ to 561.6 pJ | missed by 5 to 56 times |

The crowbar charge scales with the ramp's length (1/input) and with the inverter's current near its threshold, so a 10 pJ spike needs the first inverter's current cut by about ten times at typical, or the ramp through the switching region made short, for example by positive feedback that begins before the trip level. Either must keep the trip level's row and its mismatch, and the 11 transistors. These are the levers of the next attempts.
