# VREST rail, attempt 4

The rail is attempt 3's flipped voltage follower, changed for the revised neuron (PMOS chargers from `SPIKE`, first inverter starved on its PMOS, hold plates) and for ten neurons on one rail. Everything is schematic, with ideal 2 nA stand-ins for the reference's two feeds, and is rerun by `run_all.sh` on cores 2 to 7.

## Circuit

| part | attempt 3 | attempt 4 |
|---|---|---|
| plate from the follower's drain `top` to `VREST` | 6 x 6 um | removed, because it coupled each reset onto the sink's gate |
| plate on `IB` | 20 x 20 um | removed, because it rested on a wrong diagnosis of the stopped runs |
| clamp | none | `sg13_lv_pmos` W 1.5 um, L 1 um from `VREST` to `VSS` with its gate on `VSS` |
| decoupling | 14 x 14 um from `VREST` to `VSS` | unchanged |
| bias stack, cascoded M1 (W 5 um, two fingers), sink M2 (W 1 um), 16-device level shift and pull-down | | unchanged |

The clamp is a sink that needs no loop. At rest its source sits about 0.2 V above its gate. From the single-device table of the hold-node study (W 0.15 um, L 1 um), ten times that width passes about 1.3 nA there at ff_hot and far less at the other corners, and above about 0.5 V it takes microamps. The clamp draws nothing from `VDD`, and the sink M2 carries that much less. It bounds what a reset does to the rail before the follower moves.

## DC and supply

From `dc.sp` and `supply.sp`. The supply is the reference of attempt 3 (`../reference_3/leak_bias_core.spice`) and this rail, both on one `VREST`, with the rail's two feeds counted in the rail. Ten neurons that rest at 1.329 nA at ff_hot (the neuron's sign-off run) leave 10 x (5 − 1.329) = 36.71 nA for the bias cell.

| corner | `VREST` (mV) | rail, on the reference's `VREST` (nA) | reference (nA) | sum (nA) | rise at 7 uA, DC (mV) |
|---|---|---|---|---|---|
| typical | 187.4 | 7.98 | 23.12 | 31.10 | 2.1 |
| tt_cold | 177.9 | 7.98 | 22.46 | 30.45 | 1.7 |
| tt_hot | 205.3 | 7.95 | 25.99 | 33.94 | 3.6 |
| ss_cold | 174.8 | 7.98 | 22.51 | 30.50 | 10.6 |
| ss_hot | 206.3 | 7.99 | 24.71 | 32.70 | 2.5 |
| ff_cold | 170.4 | 7.98 | 22.51 | 30.49 | 2.0 |
| ff_hot | 187.4 | 7.59 | 28.41 | 36.01 | 11.9 |

The sum meets the budget at every corner, by 0.7 nA at ff_hot. Removing the two plates and adding the clamp left the DC level and the quiescent current of attempt 3 within 2 mV and 0.1 nA.

## Loads in time

From `pulse.sp`, on the rail alone. The three loads are a short charge for the hand check (10 fC in 1 ns), one reset's charge (5 pC as 20 uA for 250 ns) and ten crowbar peaks at ff_hot (1.85 uA for 400 us, with 10 us edges).

| corner | short charge (mV) | reset, rise (mV) | dip after the reset (mV) | crowbar, rise after 380 us (mV) | dip after the crowbar (mV) |
|---|---|---|---|---|---|
| typical | 36.4 | 771 | 116.8 | 416.6 | 113.6 |
| tt_cold | 36.4 | 769 | 117.5 | 428.9 | 110.2 |
| tt_hot | 36.3 | 772 | 118.1 | 237.5 | 127.4 |
| ss_cold | stopped | | | | |
| ss_hot | 33.1 | 814 | 126.0 | 426.1 | 116.4 |
| ff_cold | 40.3 | 732 | 114.3 | −83.3 | 110.5 |
| ff_hot | 40.3 | 742 | 100.7 | 342.6 | 93.4 |

- Hand check of the short charge: 10 fC on the 14 x 14 um plate (1.5 fF/um² x 196 um² + 0.04 fF/um x 56 um = 0.296 pF) is 33.8 mV, against 33.1 mV to 40.3 mV simulated. The rest of the rail's node capacitance is smaller than the plate and the loop does not move within 1 ns, so the step is the plate's. The figures agree within 20%, so the deck's reading of an excursion (the largest departure from the level before the load) carries no factor of 2 or wrong sign.
- Without the plate from `top`, the follower is too slow for the revised neuron. The DC sweep sinks 7 uA with a rise of 2 mV to 12 mV, but a 1.85 uA step with 10 us edges lifts `VREST` by 238 mV to 429 mV for hundreds of microseconds, because `top` and the sink's gate move at the 2 nA of the feed and the pull-down. At ff_cold the rail overshoots and sits 83 mV under rest. After each load the rail falls 93 mV to 127 mV under its rest level.
- A reset of 5 pC takes `VREST` to 0.90 V to 1.02 V, where the clamp stops it. With a real neuron the reset lets go as `VREST` rises, so the rise is smaller, but the clamp alone does not hold the rail near rest.

## Ten neurons on the rail

`ten.sp` (written by `benches/make_rail_benches.py`) puts ten revised neurons on the rail with `VBLEAK` and `VRFR` set by the neuron benches' replicas. Neuron 1 is the one under test and neurons 2 to 10 are its neighbours. It first finds neuron 1's own rheobase on the rail with its neighbours idle (the rheobase bench's DC onset), and then makes four 50 ms runs: neuron 1 without input, at 0.9 times its rheobase and at 1 nA with its nine neighbours stepped to 5 nA at 1 ms, and at 1 nA with its neighbours idle. `python3 -m sugartile.crosstalk` reads the four runs' waveforms and prints the rail's level and excursion, the spikes of the idle and the near neuron, and the rate change at 1 nA.

| corner | rheobase on the rail (pA) | idle, near and busy runs stopped at (ms) | alone run stopped at (ms) |
|---|---|---|---|
| typical | 486.2 | 2.13, 2.11, 2.11 | 10.26 |
| tt_cold | 760.1 | 2.26, 2.26, 2.27 | 16.79 |
| tt_hot | 258.4 | 1.74, 1.74, 1.74 | 5.46 |
| ss_cold | not reached | | |
| ss_hot | 262.3 | 1.94, 1.94, 1.94 | 6.71 |
| ff_cold | 977.4 | 1.83, 1.83, 1.83 | did not stop within 50 ms |
| ff_hot | 361.2 | 1.58, 1.58, 1.58 | 4.82 |

- At ss_cold every point of the replica sweeps fell back to a transient operating point, and after 35 minutes the first sweep was half done, so we ended the run. The ten-neuron DC sweeps need a faster start at ss_cold before that corner gives a figure.
- Every run with busy neighbours stops with "time step too small" at the first output edge, so no corner gives the four figures, and the crosstalk script fails every corner on a run that ends early. The same stop happens with one neuron on the rail. It does not happen with `VREST` ideal (ten neurons ran 20 ms at every corner with the bench's tolerances), nor with `VREST` fed through 10 kOhm from an ideal 0.2 V, with or without an NMOS sink on a fixed gate. Within the rail, removing the cascode, the `IB` plate, most of the level shift or the bias stack, enlarging M2, adding capacitance on `top` and the sink's gate, or feeding `top` from an ideal source each left the stop at the first edge. So did trapezoidal integration, `maxord` 1 and 2, KLU, `gmin`, `rshunt`, `cshunt`, `vntol`, `chgtol`, `itl4`, `trtol`, a 0.2 us step limit and staggered input steps. These diagnosis runs were made in a scratch folder and are not kept. We take the stop to be the PSP model's lack of voltage limiting meeting the follower's high loop gain on nanoamp nodes, but we did not find the device that returns the NaN.
- The rheobase on the rail spans 258 pA to 977 pA at the six corners that reached it, against 307 pA to 335 pA with an ideal 0.2 V `VREST`. The bench's `VBLEAK` replica has its own ideal 0.2 V source, while the rail rests at 170 mV to 206 mV, and the leak follows its gate-source voltage. The bias cell must therefore set `VBLEAK` against the drawn `VREST`, as the plan's replica does.

## What missed

- Missed at every corner: the idle, near-threshold and rate figures, because the runs stop at the first edge. The rail's excursion with ten neurons is not measured either. The three rows of the two-neuron short form in `signoff/lif.toml` stop the same way, and they are stretch rows until a run completes.
- Missed: the follower cannot follow the crowbar of ten starved neurons (a 238 mV to 429 mV rise at 1.85 uA) and undershoots by about 100 mV after each load. The fast path of attempt 3 was the plate that caused the dip, so attempt 4 keeps neither. A follower whose sink gate is driven by a class AB stage from `top`, a second sink path sized for the crowbar, or a reference current of tens of nanoamps (over the budget) are the levers left for the bias cell.
- Not run: mismatch, supply crossings, start-up and the stand-ins moving with the reference over the corners.

## Files

| file | contents |
|---|---|
| `vrest_rail.spice` | the rail, written by `gen_rail.py` with the options in `run_all.sh` |
| `gen_rail.py` | writer of the rail, now with `--clamp-width` and `--clamp-length` |
| `dc.sp`, `pulse.sp`, `supply.sp` | the rail alone at DC and in time, and the supply with the reference |
| `ten.sp` | the ten-neuron study as `benches/make_rail_benches.py` wrote it for attempt 4; the script now writes attempt 5's |
| `corners.sh`, `table.py`, `run_all.sh` | the corner runner (one folder per corner, cores 2 to 7), the table printer and the whole run |
| `lif.spice` | copy of the revised neuron's schematic netlist |
