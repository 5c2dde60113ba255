# VREST rail, attempt 5

Attempt 5 keeps the flipped voltage follower of attempt 4 and changes three things: every stack is five devices or fewer, a plate from the follower's drain `top` to `VSS` sets the loop's dominant pole, and the benches' `VBLEAK` replica sits on the rail's own `VREST`. It also finds why the runs of neurons on a shared rail stop, and measures the crosstalk of ten neurons on the rail by running each transient in segments. Everything is schematic, with ideal 2 nA stand-ins for the reference's two feeds, and is rerun by `run_all.sh` (corner runs on cores 2 to 7, one folder per corner; set `CORES` to choose others).

## Circuit

| part | attempt 4 | attempt 5 |
|---|---|---|
| bias stack and its copy, the sink's pull-down | 16 devices W 0.5 um, L 0.13 um | 5 devices W 0.15 um, L 0.13 um |
| level shift from `top` to the sink's gate | 16 devices W 0.15 um | 4 devices W 0.15 um |
| plate from `top` to `VSS` | none | 8 x 8 um |
| M1 (W 5 um, two fingers), cascode, sink M2 (W 1 um), clamp (PMOS W 1.5 um, L 1 um), 14 x 14 um on `VREST`, 6 x 6 um on each bias node | | unchanged |

- The stacks are shorter because with 16 devices even one neuron on the rail stops at its first output edge (below). Five devices W 0.15 um keep the bias stack's current density near that of sixteen W 0.5 um, but not its threshold (DC below).
- Under a load of microamps the follower oscillates. With attempt 4's circuit and stacks of four, 1.85 uA on the pulse bench at typical made `VREST` swing between 40 mV and 605 mV with a period of about 3 us, because the sink's gate is pulled up by the level-shift follower but down only by the 2 nA pull-down. The crowbar rise of 238 mV to 429 mV recorded for attempt 4 is probably the same oscillation rather than a slow follower, though we did not plot attempt 4's own waveform. The plate on `top` makes that node the dominant pole. A 6 x 6 um plate held the rail at six corners with M1 at W 5 um (124 mV at ss_cold) and let it oscillate again with M1 at W 10 um; 8 x 8 um holds it at every corner with M1 at W 5 um (study runs in a scratch folder; the pulse table below is the kept run).

## DC and supply

From `dc.sp` and `supply.sp` (`run/dc.table`, `run/supply.table`). The supply is the reference of attempt 3 and this rail on one `VREST`, with the rail's two feeds counted in the rail.

| corner | `VREST` (mV) | rise at 7 uA, DC (mV) | rail (nA) | reference (nA) | sum (nA) |
|---|---|---|---|---|---|
| typical | 163.7 | 2.2 | 7.97 | 23.12 | 31.08 |
| tt_cold | 155.5 | 1.7 | 7.97 | 22.46 | 30.43 |
| tt_hot | 177.3 | 3.9 | 7.95 | 25.99 | 33.94 |
| ss_cold | 171.1 | 2.3 | 7.97 | 22.52 | 30.48 |
| ss_hot | 196.6 | 2.5 | 7.97 | 24.71 | 32.68 |
| ff_cold | 131.7 | 2.0 | 7.98 | 22.50 | 30.48 |
| ff_hot | 142.6 | 11.9 | 7.75 | 28.26 | 36.01 |

The sum meets the 36.7 nA that ten neurons resting at 1.329 nA leave at ff_hot, by 0.7 nA. The shorter stacks cost level: `VREST` spans 132 mV to 197 mV against 170 mV to 206 mV in attempt 4, 30 mV to 45 mV lower at the fast corners. The trip level follows `VREST`, so a drawn cell must lift it there (a longer bias stack, as far as the simulator allows, or a larger M1).

## Loads in time

From `pulse.sp` on the rail alone (`run/pulse.table`): 10 fC in 1 ns, one reset's 5 pC as 20 uA for 250 ns, and 1.85 uA (ten crowbar peaks at ff_hot) for 400 us with 10 us edges.

| corner | short charge (mV) | reset, rise (mV) | dip after the reset (mV) | crowbar, rise after 380 us (mV) | dip after the crowbar (mV) |
|---|---|---|---|---|---|
| typical | 36.4 | 795 | 48.8 | 1.7 | 71.4 |
| tt_cold | 36.4 | 792 | 50.9 | 1.4 | 65.6 |
| tt_hot | 36.4 | 800 | 39.0 | 3.4 | 85.1 |
| ss_cold | 33.1 | 816 | 51.2 | 1.0 | 59.0 |
| ss_hot | 33.1 | 824 | 44.0 | 2.0 | 79.4 |
| ff_cold | 40.3 | 771 | 49.4 | 1.6 | 67.0 |
| ff_hot | 40.3 | 787 | 29.6 | 11.0 | 78.7 |

- The crowbar of ten neurons now costs 1 mV to 11 mV, as at DC, where attempt 4 gave 238 mV to 429 mV.
- The short charge matches the hand value of attempt 4 (10 fC on 0.296 pF, 33.8 mV) within 20%, as before: the plate on `VREST` is unchanged and the loop does not move within 1 ns.
- An ideal 20 uA for 250 ns still lifts the rail by 771 mV to 824 mV, to 0.90 V to 1.02 V, where the clamp stops it, and the rail then falls 30 mV to 51 mV under rest. After the crowbar ends it falls 59 mV to 85 mV under rest: the plate on `top` slows the loop in both directions, so the sink stays on after its load has gone. This undershoot is what may trip a neighbour held near its threshold.

## Why the runs stop

Most transients with more than one neuron on a `VREST` that is not an ideal source stop with "time step too small" at a spike edge, and no option that we tried removes the stops everywhere. We traced them in three steps, with the decks kept here.

1. Stacks (`stacks.sh`, `run/stacks.txt`): one neuron at 5 nA on rails that differ only in their stack lengths, typical, 8 ms. With bias and pull-down stacks of 16 the run stops at 0.94 ms (level shift of 16 or of 4); with 8 it stops at 6.28 ms; with 5 or 4 it runs to the end. Attempt 4's 16-device stacks made even one neuron stop.
2. Shared node (`shared.sh`, `run/shared.txt`): ten neurons, nine of them stepped to 5 nA, on an ideal 163.7 mV source behind a resistance, with no rail at all. Behind 1 mOhm the run completes; behind 10 kOhm it stops at 4.56 ms with gear and at 1.87 ms with the trapezoidal method, both at ngspice's default step limit. With the step held to 50 ns or 20 ns it completes, and the second spike of a busy neuron comes at 4.509 ms (gear), 4.421 ms and 4.422 ms (backward Euler). So the stops need neurons that share a node which is not ideal, and not the rail.
3. The neuron's devices (`chargers.sh`, `run/chargers.txt`): in copies of the neuron on that 10 kOhm node (trapezoidal, default step limit, 50 ms), removing the refractory charger alone moved the stop from 1.87 ms to 2.39 ms and the adaptation pump alone to 4.73 ms, and removing both let the run reach 50 ms. Both are PMOS from `SPIKE` whose source and drain sit within millivolts of each other at the start of each output edge, the point where every stop happens. Naming their source and drain the other way round, which is the same circuit, moved the stop to 10.9 ms. Attempt 3 found the same point with the first neuron's diode chargers.

4. What a stop leaves (`nan.sh`): ten neurons on the rail, nine at 5 nA, in one run with the settings of the ten-neuron study below. The run stops at 1.857 ms, and afterwards every capacitor of the circuit reports a current of NaN (54 of 54), so the last Newton iterate holds NaN.

We take the stops to be ngspice's rather than the circuit's, for this reason. Reading ngspice's source: when Newton's method fails at a time point, the transient loop cuts the step by 8 and retries in a mode in which SPICE's built-in device models start from values predicted from their history, not from the failed iterate. The OSDI device load, through which the kit's PSP model runs, ignores that mode and evaluates every device at the last iterate. Once an iterate holds NaN, every retry starts from it, and the step falls to 6.25e-18 s; ngspice then names the first node of the deck (here the stand-in `ib`), which is why earlier attempts blamed that node. We did not find which device first returns NaN. No option removed the stops: in a reduced run that stops at 14.2 ms (scratch runs in a folder outside the project, not kept) we tried `itl4=100`, `gmin=1e-15`, `rshunt=1e12`, `cshunt` of 0.1 fF and 1 fF, `trtol=1`, `chgtol=1e-17`, gear of order 2, and step limits from 5 us to 50 ns, and each run stopped somewhere between 1.9 ms and 28.8 ms. The KLU solver (`.option klu`) got the 10 kOhm node of step 2 through 6 ms, but not the rail.

A stopped run can go on, however. `sugartile.segments` runs a transient in segments. When a segment stops, it is cut 20 us before its last accepted point, and the next segment starts there, with every node voltage of that point held by `.ic` while the operating point settles only the devices' internal nodes. A stop within 40 us of the last one is the same hard point, and the segment after it runs to 0.5 ms past it with a fifth of the step limit. The ten-neuron study below uses KLU, `reltol=1e-4` and a 5 us step limit. On the 10 kOhm node that setting puts the second spike of a busy neuron at 4.511 ms (a scratch run, not kept), against 4.509 ms with gear and 4.507 ms with the trapezoidal method at 20 ns (step 2), and it runs ten neurons for 50 ms in under a minute a segment.

## Ten neurons on the rail

`ten.py` puts ten revised neurons on the rail. `ten_bias.sp` sets `VBLEAK` from a W 0.5 um, L 2 um replica with its source on the rail's `VREST`, at 300 pA with 0.5 V on its drain, and `VRFR` from the neuron benches' discharge replica at 0.56 nA, and finds neuron 1's own rheobase on the rail (the rheobase bench's DC onset). `ten_base.sp` is the circuit at that bias, with the `VBLEAK` replica's gate on `VBLEAK`. Both decks are written by `benches/make_rail_benches.py`. Every corner first runs 30 ms without input, because at ss_cold ngspice's operating point fails and its transient fallback leaves `VREST` at 1 mV, from where the rail takes about 20 ms to settle. The four runs start from that settled state: neuron 1 without input, at 0.9 times its rheobase and at 1 nA while neurons 2 to 10 step to 5 nA at 1 ms, and at 1 nA with the neighbours idle, each 50 ms in segments. `python3 -m sugartile.crosstalk` reads them (`run/ten_segments/`, `run/ten_segments.out`, `run/crosstalk_segments.txt`). All 28 runs reached 50 ms, in 1 to 23 segments. Two runs of `ten.py` with the same decks stopped at different points in some runs, so their segments differ, and the figures moved between the two by at most 0.3 mV and 0.03 Hz; the table is the second.

| corner | `VBLEAK` (mV) | rheobase on the rail (pA) | settled `VREST` (mV) | replica at settled `VREST` (pA) | idle, spikes | near, spikes | neighbour's spikes, least | rate alone (Hz) | rate busy (Hz) | rate shift (%) | rise (mV) | dip (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typical | 230.1 | 298.2 | 163.75 | 300.6 | 0 | 0 | 20 | 124.02 | 119.79 | 3.41 | 279.8 | 79.5 |
| tt_cold | 256.3 | 308.1 | 155.57 | 300.5 | 0 | 0 | 19 | 113.90 | 103.87 | 8.81 | 308.3 | 78.7 |
| tt_hot | 165.7 | 322.3 | 177.87 | 300.2 | 0 | 0 | 21 | 138.49 | 143.44 | 3.57 | 220.9 | 79.0 |
| ss_cold | 327.9 | 320.3 | 171.12 | 299.9 | 0 | 0 | 14 | 97.70 | 92.93 | 4.89 | 508.2 | 73.9 |
| ss_hot | 241.8 | 318.9 | 196.65 | 300.4 | 0 | 0 | 18 | 117.67 | 121.55 | 3.30 | 278.8 | 79.4 |
| ff_cold | 178.0 | 295.0 | 131.80 | 300.7 | 0 | 0 | 22 | 113.63 | 105.68 | 6.99 | 243.6 | 77.7 |
| ff_hot | 81.1 | 430.3 | 149.62 | 298.0 | 0 | 0 | 24 | 143.40 | 158.73 | 10.69 | 195.6 | 77.0 |
| limit | | | | | 0 | 0 | | | | at most 5 | | |

- Neither the idle neuron nor the neuron at 0.9 times its rheobase fires at any corner while its nine neighbours fire 14 to 24 times.
- The rate at 1 nA moves by 3.3% to 10.7%. It misses the 5% at tt_cold (8.81%), ff_cold (6.99%) and ff_hot (10.69%). The neighbours slow the neuron at the cold corners and speed it up at the hot ones.
- The resets lift `VREST` by 196 mV to 508 mV above its level, most at ss_cold, where the sink is weakest, and the rail then falls 74 mV to 80 mV under it. The rise is far beyond the 25 mV that DR-11 aims at. One reset lifts the rail about as far: neuron 1 alone, with its neighbours idle, gives 202 mV to 451 mV, so the size of the rise does not tell the busy runs from the alone run. What the neighbours add is more lifts, each with its dip, during neuron 1's ramp, and we have not separated which of the two moves its rate.
- The replica carries 298.0 pA to 300.7 pA at the settled rail, so `VBLEAK` is set at the level the neurons see. `VREST` settles within 0.6 mV of the rail's own DC level in the table above at every corner but ff_hot (149.6 mV against 142.6 mV), where the neurons' leakage into the rail is largest and lifts it.

### Longer runs

The busy and alone runs of four corners again over 200 ms (`ten.py --runs busy,alone --stop-ms 200`, files `busy_200ms.txt` and `alone_200ms.txt` in `run/ten_segments/`), with the rate over the whole run. Their first 50 ms give the table's shifts again exactly.

| corner | rate alone (Hz) | rate busy (Hz) | rate shift over 200 ms (%) | over the first 50 ms (%) |
|---|---|---|---|---|
| typical | 121.82 | 116.73 | 4.18 | 3.41 |
| tt_cold | 110.90 | 98.70 | 11.00 | 8.81 |
| ff_cold | 110.32 | 101.07 | 8.39 | 6.99 |
| ff_hot | 142.85 | 159.82 | 11.88 | 10.69 |

The shift grows with the window at every corner tried, so the 50 ms figure understates it, and typical comes within 0.82 points of the 5% limit.

### Second simulation

`restart_check.py` reruns the busy run with a fifth of the step limit (1 us), cut into 10 ms pieces that each start from the last point of the one before, at five corners (`run/check.txt`).

| corner | spikes of neuron 1, both runs | last spike of neuron 1 (ms), study / check | neighbour's spikes, both runs | rise (mV), study / check | dip (mV), study / check |
|---|---|---|---|---|---|
| typical | 6 | 48.4286 / 48.4259 | 20 | 279.78 / 279.74 | 79.43 / 78.97 |
| tt_cold | 5 | 45.4723 / 45.4805 | 19 | 308.31 / 307.86 | 78.66 / 77.74 |
| ss_cold | 4 | 40.8778 / 40.9781 | 14 | 508.24 / 508.22 | 73.65 / 73.89 |
| ff_cold | 5 | 43.7383 / 43.7316 | 22 | 243.61 / 243.83 | 77.59 / 77.26 |
| ff_hot | 8 | 49.5037 / 49.5010 | 24 | 195.61 / 195.79 | 76.73 / 76.51 |

The spike counts agree, the last spike moves by at most 0.25%, and the excursion by at most 0.9 mV, so neither the cuts nor the step limit set the figures. The earlier runs of this study with backward Euler at 50 ns, which reached 50 ms only in a few runs, agree on the rail's level (within 0.07 mV) and on neuron 1's rate alone within 1.1% to 1.5%, but count fewer spikes of the busy neighbours (16 against 18 at ss_hot, 18 against 21 at tt_hot) and a smaller rise (262 mV against 279 mV at ss_hot). Backward Euler damps the spike's fast edges, so we take the trapezoidal runs. The rail's step for a short charge keeps its hand comparison from the pulse bench above.

### Short form in sign-off

The sign-off bench `rail_pair` is the same study with two extracted neurons, 30 ms per run. Since sign-off runs a deck in one piece, and a deck stops at spike edges (with KLU, `reltol=1e-4` and a 5 us step limit it stopped at all seven corners), the bench is a command, `benches/rail_pair.py`, that sign-off runs once per corner with its models and extracted netlist. It sets the bias from `benches/rail_pair_bias.sp` (the default solver, because with KLU the sweep at ss_cold met a singular matrix and gave no onset), settles 30 ms, and runs `benches/rail_pair_base.sp` in segments. A run of it with `signoff sim signoff/lif.toml rail_pair` took 2 minutes on two cores:

| corner | `VREST` (mV) | idle, spikes | near, spikes | neighbour's spikes | rate alone (Hz) | rate busy (Hz) | rate shift (%) | rise (mV) | dip (mV) |
|---|---|---|---|---|---|---|---|---|---|
| typical | 163.71 | 0 | 0 | 10 | 119.49 | 120.77 | 1.07 | 375.3 | 75.9 |
| tt_cold | 155.54 | 0 | 0 | 9 | 109.34 | 113.67 | 3.96 | 414.6 | 74.7 |
| tt_hot | 177.58 | 0 | 0 | 10 | 131.52 | 130.68 | 0.64 | 299.9 | 75.7 |
| ss_cold | 171.02 | 0 | 0 | 8 | 97.78 | 104.43 | 6.80 | 467.2 | 69.7 |
| ss_hot | 196.63 | 0 | 0 | 8 | 109.36 | 109.56 | 0.18 | 376.4 | 73.7 |
| ff_cold | 131.73 | 0 | 0 | 11 | 114.52 | 115.84 | 1.15 | 333.8 | 76.2 |
| ff_hot | 147.09 | 0 | 0 | 12 | 139.60 | 141.85 | 1.61 | 261.7 | 74.3 |

- `rail_idle` and `rail_near` are met at every corner and now gate sign-off. `rail_rate` misses at ss_cold (6.80%) and stays a stretch row. An earlier run, whose bias deck used KLU and set the same bias at tt_cold, gave 4.15% there where this one gives 3.96%, because its runs stopped, and were cut, at other points.
- The rail's rise here, 262 mV to 467 mV, is of the size that one reset alone gives: in the ten-neuron study neuron 1 alone, with its neighbours idle, lifts the rail by 202 mV to 451 mV. The extracted pair lifts it further than the schematic neuron at typical (375 mV against 281 mV); we have not traced why.
- At five corners neuron 1 fires only three times in the 30 ms of the busy and alone runs, so the rate rests on two intervals. At ss_cold the busy run's edges fall at 8.30, 17.56 and 27.45 ms and the alone run's at 8.16, 18.16 and 28.61 ms, so the 6.80% miss turns on about 1 ms in one interval.

## What missed

- The rate shift of ten neurons at tt_cold, ff_cold and ff_hot (8.81%, 6.99% and 10.69% against 5%). A rail that holds each reset within tens of millivolts, and so moves its neighbours' trip levels less, needs a far stronger or far better decoupled sink than the 8 nA that the supply budget leaves.
- The rate shift of the two-neuron short form at ss_cold (6.80%, above).
- `VREST` at the fast corners is 30 mV to 45 mV below attempt 4's.
- Not run: mismatch, supply crossings, start-up, and the reference's real feeds in place of the stand-ins.

## Files

| file | contents |
|---|---|
| `vrest_rail.spice` | the rail, written by `gen_rail.py` with the options in `run_all.sh` |
| `gen_rail.py` | writer of the rail, now with `--cap-hold` |
| `dc.sp`, `pulse.sp`, `supply.sp` | the rail alone at DC and in time, and the supply with the reference |
| `one.sp`, `stacks.sh` | one neuron on rails with stacks of 16 to 4 devices |
| `shared.sp`, `shared.sh` | ten neurons on an ideal source behind a resistance, by method and step limit |
| `chargers.sh` | the same deck with copies of the neuron without its chargers, or with their terminals named the other way round |
| `nan.sh` | one ten-neuron run without segments, and the NaN that its stop leaves |
| `ten_bias.sp`, `ten_base.sp` | the ten-neuron study's bias deck and circuit, written by `benches/make_rail_benches.py` |
| `ten.py`, `restart_check.py` | the ten-neuron study at the seven corners, and its second simulation |
| `corners.sh`, `table.py`, `run_all.sh` | the corner runner, the table printer and the whole run |
| `lif.spice` | copy of the revised neuron's schematic netlist |
