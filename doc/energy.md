# Energy per spike

Most of the energy that the neuron draws per spike, about 60% at typical, is the first inverter's crowbar current while the membrane ramps through its switching region, and most of the rest is the second inverter's near the trip level. The inverter's PMOS is W 0.15 um, L 8 um, which limits that current to 85 nA at typical, but the ramp at 1 nA is slow: about 5.5 ms of each 8 ms period.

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

The hand value is 0.66 of the bench. Its crowbar term is within 10% of the bench's: the `VREST` source takes back 75.7 pC per spike (a study run of the schematic bench that also integrated that current), of which 7.8 pC is the input's own charge, which leaves 67.9 pC of crowbar against the hand's 74.4 pC. `VDD` delivers 114.8 pC per spike, so about 47 pC (56 pJ) leaves through `VSS` instead, which the model leaves out: the second inverter's crowbar current and the charge that `SPIKE` puts on `Cfb` and the hold plates. Near the trip level `fire_n` falls slowly, because the first inverter is starved, and the second inverter (PMOS W 1.5 um, L 0.3 um) conducts microamps while its input passes its own threshold. Held at DC that current would add 612 pJ over the ramp; in the transient `Cfb`'s feedback cuts the passage short. The membrane stays above the trip level for only 0.39 us per spike, so the first inverter's current after the kick adds femtocoulombs.

## Attempts at the 10 pJ row

| attempt | neuron | energy per spike | verdict |
|---|---|---|---|
| 1 | the revised neuron of the refractory and adaptation note (first inverter's PMOS W 0.15 um, L 8 um; second inverter's PMOS W 1.5 um, L 0.3 um) | 47.1 pJ to 561.6 pJ after extraction | missed by 5 to 56 times |
| 2 | the first inverter's PMOS 20 um long, the second inverter's PMOS 0.5 um wide, and both, on the schematic | 31.8 pJ to 474.6 pJ with the longer first PMOS, 31.2 pJ to 428.2 pJ with both, on the schematic | missed by 3 to 47 times |

Attempt 2 is a schematic study (`attempt_2/variants.sh`, `attempt_2/run/variants.txt`) of the energy and trip benches at the seven corners:

| variant | typical | tt_cold | tt_hot | ss_cold | ss_hot | ff_cold | ff_hot | trip level at ff_hot |
|---|---|---|---|---|---|---|---|---|
| attempt 1, schematic | 137.7 | 108.9 | 243.3 | 41.7 | 106.2 | 221.1 | 548.9 | 496.6 mV |
| first PMOS L 20 um | 97.8 | 75.5 | 190.8 | 31.8 | 80.1 | 153.0 | 474.6 | 461.7 mV |
| second PMOS W 0.5 um | 152.6 | 120.2 | 258.3 | stopped | 109.6 | 259.2 | stopped | 501.7 mV |
| both | 108.3 | 83.9 | 194.0 | 31.2 | 80.4 | 181.2 | 428.2 | 466.7 mV |

(energy per spike in pJ; the trip row asks for at least 450 mV)

- The longer first PMOS takes 29% off at typical, about the 40 pJ by which its own crowbar falls, and leaves the trip level 11.7 mV above the row at ff_hot. The share that leaves through `VSS`, about 56 pJ at typical, does not move with it.
- A narrower second PMOS costs more, not less: `SPIKE` rises more slowly, so the kick lands later and `fire_n` spends longer near the second inverter's threshold. Its runs at ss_cold and ff_hot stopped with a time step too small at 16.3 ms and 87.4 ms, so those two figures are missing.
- Both levers together stay 3 to 43 times over the row, and the longer PMOS alone 3 to 47 times.

The crowbar charge is the inverter's current near its threshold times the ramp's length, about 11 pF times 0.38 V over 0.7 nA, 6 ms at 1 nA. Under 10 pJ the current averaged over the ramp must stay under about 1.4 nA, where the first inverter now averages 13 nA, and the second inverter's passage must shrink with it. Within the 11 transistors and the trip row's 450 mV to 750 mV this needs a PMOS some ten times weaker still at the same trip level, which lengthening alone cannot give without pulling the trip level under 450 mV at ff_hot. The third attempt is not made; its candidates are a first inverter whose PMOS is cut off until the membrane nears the trip level, and feedback from `SPIKE` that takes `fire_n` through the second inverter's threshold at once.
