# VREST rail, attempt 5

Attempt 5 keeps the flipped voltage follower of attempt 4 and changes three things: every stack is five devices or fewer, a plate from the follower's drain `top` to `VSS` sets the loop's dominant pole, and the benches' `VBLEAK` replica sits on the rail's own `VREST`. It also finds why the runs of neurons on a shared rail stop. Everything is schematic, with ideal 2 nA stand-ins for the reference's two feeds, and is rerun by `run_all.sh` (corner runs on cores 2 to 7, one folder per corner; set `CORES` to choose others).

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

We take the stops to be ngspice's rather than the circuit's, for this reason. Reading ngspice's source: when Newton's method fails at a time point, the transient loop cuts the step by 8 and retries in a mode in which SPICE's built-in device models start from values predicted from their history, not from the failed iterate. The OSDI device load, through which the kit's PSP model runs, ignores that mode and evaluates every device at the last iterate. Once one iteration has gone astray, every retry starts there, and the step falls to 6.25e-18 s or 6.25e-20 s; ngspice then reports the first node of the deck (here the stand-in `ib`), which is why earlier attempts blamed that node. A shorter step limit makes the first failure less likely, not impossible.

The ten-neuron deck therefore runs with backward Euler and a 50 ns step limit, the setting that completed on the 10 kOhm node and agrees within 0.1% between 20 ns and 50 ns there. The sign-off short form with two neurons uses 500 ns and 30 ms per run to stay within the sign-off budget, and stops more often: on the 10 kOhm node backward Euler at 500 ns stopped at 1.87 ms in the kept deck, though a 12 ms copy of it ran through in a scratch run with its second spike 0.2% from the 50 ns run's. The step limit caps only the slow parts of a run: at the spike's edges the truncation-error control takes steps of nanoseconds, which is why the spike's time moves so little with it. On the 10 kOhm node gear at 50 ns puts the second spike at 4.509 ms and backward Euler at 4.421 ms, 2% apart; both runs of the rate figure use the same setting, so that difference largely cancels in it.

## Ten neurons on the rail

`ten.sp` (written by `benches/make_rail_benches.py`) puts ten revised neurons on the rail. `VBLEAK` comes from a W 0.5 um, L 2 um replica with its source on the rail's `VREST`, set to 300 pA at 0.5 V on its drain, and `VRFR` from the neuron benches' discharge replica. Neuron 1 is under test and neurons 2 to 10 are its neighbours. The deck finds neuron 1's own rheobase on the rail (the rheobase bench's DC onset) and makes four 50 ms runs: neuron 1 without input, at 0.9 times its rheobase and at 1 nA with its nine neighbours stepped to 5 nA at 1 ms, and at 1 nA with its neighbours idle. `python3 -m sugartile.crosstalk` reads them.

The runs of `run_all.sh`'s ten-neuron step (`run/ten/`, `run/crosstalk.txt`). A run is whole if it reaches 50 ms; otherwise the table gives where it stopped.

| corner | rheobase on the rail (pA) | `VREST` with ten neurons (mV) | idle run | near run | busy run | alone run | figures |
|---|---|---|---|---|---|---|---|
| typical | 298.2 | 163.7 | stopped at 7.11 ms | stopped at 6.79 ms | stopped at 37.75 ms | whole | none |
| tt_cold | 302.3 | 155.5 | stopped at 4.60 ms | stopped at 10.07 ms | stopped at 1.91 ms | whole | none |
| tt_hot | 322.3 | 177.8 | stopped at 12.12 ms | whole | stopped at 18.00 ms | whole | near: 0 spikes |
| ss_cold | not reached | | | | | | none |
| ss_hot | 318.9 | 196.6 | whole | whole | stopped at 4.43 ms | whole | idle: 0 spikes, near: 0 spikes |
| ff_cold | 295.0 | 131.8 | stopped at 13.91 ms | stopped at 1.72 ms | stopped at 16.77 ms | whole | none |
| ff_hot | 430.3 | 149.6 | stopped at 1.59 ms | stopped at 3.79 ms | stopped at 3.78 ms | whole | none |

- With the `VBLEAK` replica on the rail, neuron 1's own rheobase on the rail is 295 pA to 430 pA, against 258 pA to 977 pA in attempt 4, where the replica sat on an ideal 0.2 V.
- Three figures are measured: at tt_hot the neuron at 0.9 times its rheobase does not fire in 50 ms, and at ss_hot neither it nor the idle neuron fires, while the nine neighbours fire 16 to 18 times. The rate figure and the rail's excursion need the busy run, which stopped at every corner.
- In those whole runs the nine neighbours' resets lift the rail by 206 mV to 263 mV from its level, and it then falls 73 mV to 76 mV under it. Neither the idle nor the near neuron fired on that undershoot at tt_hot and ss_hot.
- At ss_cold every point of the ten-neuron DC sweeps falls back to a transient operating point, and after 65 minutes the run was still in the sweeps that set `VBLEAK` and `VRFR` (1,172 transient operating points), so we ended it.
- The rail's step for a short charge keeps its hand comparison from the pulse bench above. The ten-neuron excursion has no hand value of its own yet.

## What missed

- The idle, near-threshold and rate figures and the rail's excursion with ten neurons, at every corner where their runs stopped: only three of the 28 figures are measured. The crosstalk script takes each figure from its own runs and fails the rest. The two-neuron rows in `signoff/lif.toml` are stretch rows for the same reason.
- `VREST` at the fast corners is 30 mV to 45 mV below attempt 4's.
- The undershoot after a load, 30 mV to 85 mV on the rail alone, is not yet judged by a neighbour's behaviour.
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
| `ten.sp` | the ten-neuron study, written by `benches/make_rail_benches.py` |
| `corners.sh`, `table.py`, `run_all.sh` | the corner runner, the table printer and the whole run |
| `lif.spice` | copy of the revised neuron's schematic netlist |
