# Leak-bias cell

The bias cell `leak_bias` makes every rail that the neuron needs besides the supply: `VREST` (about 0.2 V, sinking what the neurons return), `VBLEAK` (the gate that sets 300 pA in the neuron's W 0.5 um, L 2 um leak with its source on `VREST`), and `VRFR` and `VADP` (gates of the hold nodes' discharge devices). It is powered from `VDD` and `VSS` alone. This note records the study on the schematic that came before the layout, and the drawn cell (last sections).

Every figure comes from ngspice 45 with the kit's `cornerMOSlv.lib` (and `mos_tt_mismatch` with seeds 1 to 40 for mismatch) at VDD 1.2 V. The decks and their `run_all.sh` scripts are in `doc/leak_bias/`, one folder per attempt (`reference_1` to `reference_3` for the current reference and its outputs, `vrest_1` to `vrest_5` for the `VREST` rail, `cell_1` for the whole cell on the schematic, `cell_2` for the drawn cell), and each script reruns the figures of its attempt's own circuit into a `run/` folder. The exploration and variant decks are not kept, so a figure of a variant has no deck behind it; attempt 5 keeps its diagnosis decks. Run outputs are not kept. The scripts of attempts 1 to 3 were written in study folders beside the project and copied here with their include paths made relative, and only `vrest_4/run_all.sh`, the parts of `vrest_5/run_all.sh` and the steps of `cell_1/run_all.sh`, one at a time, were run from here as committed.

## What the devices allow

At nanoamps the long `sg13_lv_nmos` behaves almost like a depletion device at the fast, hot corner, while the long `sg13_lv_pmos` keeps a usable threshold at every corner. The short NMOS keeps a higher threshold than the long one (the halo implant).

| device | diode voltage at 1 nA, typical (mV) | at ff_hot (mV) | off current at Vgs 0, |Vds| 0.6 V, typical (pA) | at ff_hot (pA) |
|---|---|---|---|---|---|
| NMOS W 0.15 um, L 0.13 um | 231.5 | 72.0 | 2.39 | 367 |
| NMOS W 0.15 um, L 2 um | 100.8 | 8.3 | | |
| NMOS W 0.15 um, L 10 um | 116.7 | 19.8 | 25.6 | 1574 |
| PMOS W 0.15 um, L 10 um | 326.9 | 200.2 | 0.060 | 6.10 |

A simple NMOS mirror fed 2 nA delivers 1.16 to 3.64 times its input at L 0.5 um to 2 um, while a PMOS mirror at L 2 um stays within 1%. We took three rules from this.

- Currents are copied with long PMOS devices (L at least 0.5 um).
- An NMOS diode at nanoamps is not saturated at ff_hot (8 mV against 4kT/q of 124 mV), and a long NMOS leaks more than a nanoamp core there. NMOS devices in the core must be short, cascoded or on a raised source.
- A device that must be off is a long PMOS (6 pA at ff_hot) or has its gate below its source.

## Reference core

| attempt | circuit | core current over the corners | mismatch at typical, 40 samples | verdict |
|---|---|---|---|---|
| 1 | Oguey-type beta multiplier turned over, so that PMOS set the current (PMOS pair 1:K, triode PMOS stack with its gate on a PMOS diode stack), closed by a plain NMOS 1:1 mirror | ff_hot 2.5 to 22 times typical in twelve variants; with the NMOS mirror lifted or raised, 4 to 7 times and pinned by NMOS leakage | not run | missed: the NMOS mirror sets the current at ff_hot |
| 2 | the same core with a gate stack longer than the triode stack (6 against 2), a cascoded W 0.15 um, L 0.13 um NMOS mirror, 0.3 um PMOS fingers in every copy, and a PMOS kick start-up whose gate is held on a 5 x 5 um plate | 5.75 to 9.71 nA (0.86 to 1.45 times the 6.70 nA at typical) | 0.035 nA to 315 nA, sigma 59.8 nA on a mean of 38.0 nA | corners met, mismatch missed by decades |
| 3 | pair ratio 8, triode and gate stacks of 8 and 48 W 0.15 um, L 10 um devices, a closing mirror of long NMOS units (two W 0.3 um, L 10 um in series, two units per branch) under short cascodes, a stacked long `VBLEAK` sink, and every device a single finger | 6.91 to 8.86 nA (0.95 to 1.21 times the 7.29 nA at typical) | 6.32 nA to 9.48 nA, sigma 0.63 nA on a mean of 7.39 nA (8.5%) | corners and mismatch met on the schematic at typical |

In attempt 1 the core's running point came from the NMOS mirror's errors. With an exact mirror and equal stack lengths the core has no running point and falls to leakage, which is why attempt 2 makes the gate stack longer than the triode stack. The core then settles where the triode stack is in moderate inversion, and no threshold enters the current. That crossing is shallow, so a few millivolts of mismatch in the minimum-size mirror and stacks move it by decades. A variant of attempt 2 with the NMOS mirror and cascodes at W 1 um, L 1 um cut the spread to a sigma of 4.3 nA on 8.4 nA (1.75 nA to 19.7 nA) but raised ff_hot to 2.26 times typical and the supply to 50.5 nA.

### Attempt 3

The margin that sets the current is ln K less ln(m/(m − n)) for a gate stack of m and a triode stack of n, in thermal voltages. It was about 1 in attempt 2 and is 1.90 in attempt 3, so a given mirror error moves the core about half as much, and the long mirror units bring that error from a threshold sigma of about 27 mV to about 1.1 mV. Turning mismatch off one group at a time showed the mirror as the main cause of attempt 2's spread, with the short cascodes adding 12%. Nineteen variants on the way are recorded with their corner and mismatch figures in `doc/leak_bias/reference_3/report.md`.

| corner | core (nA) | test (pA) | `VBLEAK` (mV) | `VRFR` and `VADP` copies (pA) | supply (nA) |
|---|---|---|---|---|---|
| typical | 7.29 | 292 | 271.3 | 11.8 | 23.1 |
| tt_cold | 7.08 | 280 | 305.7 | 11.7 | 22.5 |
| tt_hot | 8.24 | 342 | 196.6 | 15.2 | 26.0 |
| ss_cold | 7.25 | 277 | 359.0 | 12.0 | 22.5 |
| ss_hot | 8.09 | 323 | 248.4 | 14.5 | 24.7 |
| ff_cold | 6.91 | 287 | 255.3 | 11.6 | 22.5 |
| ff_hot | 8.86 | 408 | 152.0 | 17.9 | 28.4 |

Over 40 samples at typical the test current is 281 pA on average with a sigma of 63 pA (22.5%), from 181 pA to 455 pA, which keeps the neuron's leak well inside the rheobase row's 100 pA to 2000 pA. About 13 points of that spread come from the replica against the test device itself, 0.5 um² each, which the bias cell cannot remove. `VBLEAK` spreads by 5.6 mV, and the supply by 1.65 nA on 23.3 nA.

- The cell starts from all nodes at 0 V on both ramps at every corner. On the 1 us ramp the core settles in 79 us to 187 us, slower than attempt 2, because the kick has to charge the longer stacks. The kick device leaves 0.77 pA at ff_hot, 0.009% of the core current.
- The supply at ff_hot is 28.4 nA, so one cell serving ten neurons costs 2.84 nA each, plus one neuron's rest current of 1.61 nA, 4.45 nA in all without the `VREST` rail.
- The price is area. The core holds about 304 um² of gate against 130 um² in attempt 2, the PMOS pair alone 216 single fingers.
- Mismatch was run at typical only. At ff_hot the mirror's diode sits at 91 mV, below saturation, and the ratio there rests on the cascodes, so the spread at ff_hot is probably larger.

### Attempt 2 at the corners

The test device is a copy of the neuron's leak (W 0.5 um, L 2 um, gate `VBLEAK`, source 0.2 V, drain 0.5 V). `VREST` is an ideal 0.2 V source in these benches.

| corner | core (nA) | test (pA) | `VBLEAK` (mV) | `VRFR` and `VADP` copies (pA) | discharge device's own off current (pA) | supply (nA) | start-up, 1 us ramp (us) | start-up, 10 ms ramp (ms) |
|---|---|---|---|---|---|---|---|---|
| typical | 6.70 | 268 | 268.6 | 10.9 | 2.39 | 22.0 | 20.5 | 7.6 |
| tt_cold | 6.22 | 246 | 302.0 | 10.3 | 0.48 | 20.5 | 20.7 | 7.6 |
| tt_hot | 8.19 | 337 | 196.0 | 15.1 | 43.2 | 26.9 | 20.0 | 8.1 |
| ss_cold | 5.75 | 217 | 352.2 | 9.5 | 0.012 | 18.9 | 38.7 | 8.5 |
| ss_hot | 7.32 | 288 | 244.2 | 13.3 | 2.39 | 24.0 | 22.9 | 8.4 |
| ff_cold | 6.64 | 277 | 254.3 | 11.1 | 7.51 | 21.8 | 19.1 | 7.4 |
| ff_hot | 9.71 | 437 | 154.5 | 19.0 | 367 | 32.3 | 17.9 | 8.1 |

- The `VBLEAK` loop is an NMOS follower from the replica's drain, with a long PMOS level shift (bulk on `VDD`) and a cascode on the replica whose gate is the follower's source, so that the replica's drain stays between 0.47 V and 0.61 V. The test current is 0.72 to 1.46 times 300 pA. With a plain short follower the replica's drain sat only 64 mV above `VREST` at ff_hot, and the test current there was 413 pA against an ideal 300 pA feed.
- Start-up times are the last instant at which the core current is more than 5% from its DC value, from all nodes at 0 V. The kick device leaves 0.64 pA at ff_hot, 0.007% of the core current.
- The supply at ff_hot is 32.3 nA. One cell serving ten neurons costs 3.23 nA each, plus one neuron's rest current of 1.61 nA, which is 4.84 nA against the 5 nA of DR-14. This count leaves out the `VREST` rail.
- `VRFR` and `VADP` copies of about 1/620 of the core current are below the discharge device's own off current at tt_hot and ff_hot, where the copy's diode sits at 2.8 mV. Those devices need a raised source, which is part of the hold-plate work.
- A step of `VREST` by +20 mV and then −40 mV moves `VBLEAK` by 22.7 mV and −45.4 mV, which settles to 0.4 mV within 5 us to 10.5 us with an overshoot of 4 mV to 6 mV and an undershoot of 10 mV to 20 mV. The loop with ten neurons' gates on `VBLEAK` was not simulated.
- An operating-point analysis can land on a dead state in which the start-up device's gate has floated high on leakage. A start from 0 V always ran, but a supply dip that leaves that node charged could hold the core off.

## VREST rail

| attempt | circuit | `VREST` over the corners | quiescent | reset of one neuron | ten neurons tripping | verdict |
|---|---|---|---|---|---|---|
| 1 | flipped voltage follower: a wide short NMOS (source `VREST`) against a stack of 16 short devices, so that `VREST` is about VT·ln(K); a cascode on it; a 16-device follower stack that lifts its drain above the sink's gate; four plates of 304 um² in all | 170.4 mV to 206.3 mV | 7.6 nA to 8.0 nA with 2 nA stand-ins for the reference | lifts `VREST` by 130 mV to 149 mV and then pulls it 9.9 mV to 14.3 mV below rest, which trips a quiet neuron held 10 mV under its trip level at four of the five corners that completed | completed only at ff_cold: +92 mV in the crowbar, +132 mV in the resets | DC met, transient missed |
| 2 | attempt 1 with a 20 x 20 um plate on the stand-in bias node (704 um² of plates), and the firing input raised from 1 nA to 3 nA after the precharge | unchanged | unchanged | dip unchanged (9.9 mV to 14.3 mV where the run completed); the quiet neuron tripped at tt_hot and ss_hot and held by 0.1 mV at ff_hot | no run completed | missed |
| 3 | attempt 2's rail, with the stopped runs traced and one pull-down on the sink's gate tried | unchanged | unchanged | dip unchanged (13.8 mV at typical, 9.9 mV at ff_hot); the other corners' runs still stopped | no run completed | missed |
| 4 | attempt 3 without the plate from the follower's drain to `VREST` and without the `IB` plate, with a PMOS clamp from `VREST` to `VSS`, for the revised neuron | 170.4 mV to 206.3 mV | 7.59 nA to 7.99 nA, 30.5 nA to 36.0 nA with the reference of attempt 3 | 5 pC lifts the rail alone to 0.90 V to 1.02 V, then 101 mV to 126 mV under rest | every run stops at the first output edge, also with one neuron; 1.85 uA of crowbar lifts the rail alone by 238 mV to 429 mV | missed |
| 5 | attempt 4 with stacks of five and four devices, an 8 x 8 um plate from the follower's drain to `VSS` as the dominant pole, and the `VBLEAK` replica on the rail | 131.7 mV to 196.6 mV | 7.75 nA to 7.98 nA, 30.4 nA to 36.0 nA with the reference of attempt 3 | 5 pC as an ideal 20 uA lifts the rail alone by 771 mV to 824 mV, to 0.90 V to 1.02 V, then 30 mV to 51 mV under rest | 1.85 uA of crowbar lifts the rail alone by 1 mV to 11 mV, then 59 mV to 85 mV under rest when it ends; ten neurons, run in segments: no spike of an idle neuron or of one at 0.9 times its rheobase, rate shift 3.3% to 10.7%, resets lift the rail by 196 mV to 508 mV and leave it 74 mV to 80 mV under rest | crowbar, idle and near met; rate missed at tt_cold, ff_cold and ff_hot |

- The crowbar of one neuron moves `VREST` by 3.1 mV to 4.5 mV. Sinking 7 uA at DC lifts it by 1.7 mV to 10.7 mV.
- The reset pushes about 21 uA into `VREST` for about 0.4 us. The rise does no harm, because it raises the quiet neuron's trip level too. The dip that follows does, because the sink's gate drains through only 2 nA and the sink keeps pulling `VREST` down.
- At four corners the ten-neuron run stopped at the resets with a time step too small on the stand-in bias node, and at tt_cold and ss_cold the neurons gave no second spike within 4.5 ms. Both count as failed runs.
- In attempt 2 the larger plate on the bias node let tt_hot and ss_hot complete, but typical, tt_cold and ff_cold still stopped. With an ideal 0.19 V source in place of the rail every corner completed, and the failing corner moved with the maximum step and the plates, so the stopped runs come from the rail and not from the neuron. Larger bias plates and a 30 x 30 um plate on `VREST` changed the dip by under 1 mV, and a plate across the level shift did not remove it.
- Attempt 3 found the cause of the stopped runs. They end on a NaN in the solution, which ngspice reports at the first node of the deck, so the stand-in bias node was never the culprit. At tt_hot the run stops as the first output edge begins, with `SPIKE`, the refractory node and the adaptation node within a few millivolts of each other, so that the neuron's diode-connected charger and pump sit near Vds 0. With those two devices removed from a copy of the neuron, six corners ran to the end, and the rail's nodes moved by under 0.1 mV at the stop. The kit's PSP model, loaded through OSDI, has no voltage limiting, and the rail only changes which time steps lead into that point. Node damping let typical complete and delayed the stops elsewhere. Shunt options, other solvers and the trapezoidal method did not help. The same devices are a likely cause of the adaptation bench's own stops at tt_hot and ff_hot, which we did not check.
- In attempt 3's waveform at typical the reset lifts `VREST` by 148 mV, and the plate from the follower's drain to `VREST` carries most of that onto the sink's gate, which rises from 421 mV to 515 mV. The follower's drain falls at only about 10 mV/us, so the sink's gate is still about 20 mV high when `VREST` is back at rest, and the sink over-sinks. An NMOS from the sink's gate to `VREST` as a pull-down failed at DC, because at tt_hot and ff_hot the sink's gate rests below `VREST` and the device conducts the wrong way (`VREST` fell to 40 mV to 79 mV). A pull-down driven from the follower's drain was not tried.
- The 1 nA input of attempt 1 reached only 0.44 V after 3.5 ms at tt_cold against a 0.59 V trip level, so the missing second spikes at the cold corners were the bench's, not the rail's.
- Longer devices in the level stack lost their threshold at ff (a W 0.15 um, L 1 um NMOS passes 4.6 nA at Vgs 0 at ff_hot), and with them `VREST` spread from 65 mV to 155 mV.

### Attempt 4

Attempt 4 (`vrest_4/report.md`) is sized for the revised neuron, whose starved first inverter returns up to 185 nA at ff_hot and whose reset returns about 5 pC, with ten neurons on one rail. It drops the plate from the follower's drain to `VREST`, which caused the dip, and the `IB` plate, and adds a PMOS clamp (W 1.5 um, L 1 um, gate on `VSS`) from `VREST` to `VSS`. The reference of attempt 3 and the rail together draw 30.5 nA to 36.0 nA, within the 36.7 nA that ten neurons resting at 1.329 nA leave at ff_hot.

- Without that plate the follower has no fast path. Ten crowbar peaks at ff_hot (1.85 uA with 10 us edges) lift the rail alone by 238 mV to 429 mV for hundreds of microseconds, and every load is followed by a fall of about 100 mV under rest.
- Ten revised neurons on the rail give no crosstalk figure. Every run with busy neighbours stops with "time step too small" at the first output edge, and so does one neuron alone on the rail. With an ideal `VREST`, or one fed through 10 kOhm, the same neurons run through, so the stop comes with the follower, but no device or option that we changed removed it.
- On the rail the neuron's own rheobase spans 258 pA to 977 pA, because the benches' `VBLEAK` replica sits on an ideal 0.2 V while the rail rests at 170 mV to 206 mV. The bias cell must set `VBLEAK` against the drawn `VREST`.

### Attempt 5

Attempt 5 (`vrest_5/report.md`) shortens every stack to five devices or fewer and puts an 8 x 8 um plate from the follower's drain to `VSS`. The plate cures an oscillation: under a load of microamps the sink's gate was pulled up by the level-shift follower and down only by its 2 nA pull-down, and on the pulse bench `VREST` swung between 40 mV and 605 mV. Now ten crowbar peaks at ff_hot lift the rail by 1 mV to 11 mV, as at DC. The price is an undershoot of 59 mV to 85 mV when a load ends, and `VREST` 30 mV to 45 mV lower at the fast corners than with the 16-device stacks.

Attempt 5 also finds why the runs with neurons on the rail stop, which attempt 4 put down to the follower. In our runs the stops needed two things: neurons that share a `VREST` node which is not an ideal source (ten neurons on an ideal source behind 10 kOhm stop too, with no rail at all), and the neuron's two PMOS chargers from `SPIKE`, whose source and drain sit within millivolts of each other at the start of each output edge (without them the same run completes). The 16-device stacks of attempts 1 to 4 add their own stop, even with one neuron. After a failed Newton step ngspice's built-in models restart from a prediction, but the OSDI device load, which runs the kit's PSP model, restarts from the failed iterate. A stopped run leaves NaN on every capacitor, so once an iterate holds NaN every retry fails. No option that we tried removed the stops.

The ten-neuron study therefore runs each transient in segments (`sugartile.segments`): a stopped segment is cut 20 us before its last accepted point, and the next starts there with every node voltage held by `.ic`. All 28 runs reached 50 ms, and a rerun with a fifth of the step limit and forced cuts every 10 ms agrees on every spike count, on the last spike within 0.25% and on the excursion within 0.9 mV at five corners. Neither an idle neuron nor one at 0.9 times its rheobase fires at any corner while nine neighbours fire at 5 nA. The rate at 1 nA moves by 3.4% at typical and misses the 5% at tt_cold (8.8%), ff_cold (7.0%) and ff_hot (10.7%). Over 200 ms the shift grows, to 4.2% at typical and 8.4% to 11.9% at the three others. The resets lift `VREST` by 196 mV to 508 mV, far from DR-11's 25 mV, and one reset alone lifts it about as far, so what the neighbours add is the number of lifts and dips during a neuron's ramp rather than their size. The sign-off bench `rail_pair` runs the two-neuron short form on the extracted neuron the same way, as a command: no spike of an idle neuron or of one at 0.9 times its rheobase at seven corners, and a rate shift of 0.2% to 6.8%, over 5% at ss_cold.

## The whole cell on the schematic

`leak_bias/cell_1/report.md` joins the reference of attempt 3, a new `VRFR` output for the revised neuron and the rail of attempt 5, fed from the reference's own gate line, into one netlist with only `VDD` and `VSS` ideal. The `VRFR` output copies the `VBLEAK` loop: a 16th of the core current through a replica of the refractory discharge whose drain a cascode holds near the hold node's mid-swing. The cell has no `VADP` pin, because the revised neuron's adaptation leak has its gate on `VSS`.

- DC at the seven corners: the leak copy carries 284 pA to 426 pA, the discharge copy 0.43 nA to 0.70 nA (0.56 nA in the neuron's benches), `VREST` sits at 131 mV to 196 mV, and the supply is 28.0 nA to 35.4 nA, so one cell serves ten neurons within the 5 nA budget (4.87 nA per neuron at ff_hot).
- The cell starts from 0 V at every corner on 1 us and 10 ms ramps (settled in 86 us to 189 us, and before the 10 ms ramp ends), and the start-up device leaves 0.77 pA at ff_hot, 0.009% of the core current.
- Over 40 mismatch samples at typical the leak copy spreads 24% (sigma) and stays in the rheobase range, `VREST` by 14 mV, and the discharge copy over more than two decades (0.03 nA to 7.9 nA), because the discharge and its replica are minimum devices in weak inversion. One sample draws 37.05 nA, above the budget that ten neurons leave.
- The refractory hold of the revised neuron on the cell's `VRFR`, with every run in segments (`segmented.py`): 1.19 ms to 3.19 ms at the seven corners, met at five, missed at ss_cold (3.19 ms) and ff_hot (1.19 ms).
- The rheobase of the revised neuron biased by the cell alone, with the confirmations in segments: 300 pA to 572 pA at the seven corners. At ss_cold every point of the DC sweep falls back to a transient operating point and its 412 pA onset is wrong (the neuron fires at 0.9 times it), so 250 ms runs searched it instead: silent at 310 pA, firing at 320 pA.
- Ten neurons on the cell (`vrest_5/ten.py --cell`), with only `VDD`, `VSS` and the inputs ideal: neither an idle neuron nor one at 0.9 times its rheobase fires at the six corners that ran, and the rate at 1 nA moves by 0.5% to 9.2%, over 5% at typical, tt_hot, ff_cold and ff_hot. ss_cold's DC sweep did not finish in an hour.

## The drawn cell

`leak_bias/cell_2/report.md` has the figures. The drawn cell is the first cell with the rail's bias stack and follower four times wider (`rail_scale` 4): with the first cell in the trip bench the trip level's sigma was 17.6 mV against the row's 15 mV, because `VREST` moved with 13.5 mV sigma, and the wider stack brings `VREST`'s sigma to 7.4 mV and the trip's to 12.0 mV (extracted).

- `sugartile/bias/` types out the netlist from the same rows of strands that the tiler draws, and a test compares it with `cell_2/leak_bias.spice` (written by `cell_1/gen_cell.py --rail-scale=4`) with netgen. The layout is 128.6 um x 61.2 um (7,872 um²): 13 rows of strands in two rings, the five plates over the NMOS rows, Metal3 tracks per row and Metal4 columns between rows. Sign-off's DRC, LVS and extraction are clean, and the kit's KLayout LVS deck matches.
- Rows of our own on the extracted cell, met at seven corners: `VREST` 165 mV to 198 mV, the leak copy 285 pA to 411 pA, the discharge copy 0.43 nA to 0.69 nA, a tenth of the cell's supply plus one neuron's rest 2.82 nA to 4.87 nA (at most 5 nA, DR-14), start-up within 616 us of a 1 us ramp and 9.4 ms of a 10 ms ramp, and a start-up device's leftover of at most 0.02% of the core current. The start-up figures are for the cell with no neuron on its rails, and neurons on its rails lengthen the start-up. Over 40 samples at typical `VREST`, the leak copy and the supply per neuron hold; the discharge copy does not (0.09 nA to 15.7 nA, a stretch row).
- The neuron's rheobase, trip, kick and rest benches now run the extracted neuron on the extracted cell, with only `VDD` and the input ideal: rheobase 291 pA to 510 pA, trip level 480 mV to 609 mV (sigma 12.0 mV), kick 105.4 mV to 106.4 mV, rest current with the cell's share 2.82 nA to 4.86 nA, all met at seven corners. Runs on the cell stop at spike edges and at the first node of the cell's gate stack, so the rheobase's confirmations and the kick run in segments (`benches/rheobase.py`, `benches/segmented.py`).
- On the cell's `VREST` (168 mV at ss_cold rather than 200 mV) the adaptation node rested 8.8 mV above `VREST` at ss_cold, which missed our row that keeps the adaptation sink's gate under its source at rest. The adaptation leak went from W 0.15 um to W 0.6 um, which lowers the node's rest level by about 45 mV (schematic at ss_cold, 188.6 mV to 143.4 mV, study runs not kept); the margin is now 33.4 mV to 91.2 mV.

## Status

- The cell is drawn and extracted, and the rows above hold. Still open (listed under `release-0.1:cell:leak_bias` in `signoff/pending`): the firing, refractory, adaptation, f-I and energy benches bias the neuron with ideal rails and replicas; the cell makes no `VADP`; ten neurons on the drawn cell were run on its schematic only, at six corners (no idle spike and none at 0.9 times the rheobase; the rate at 1 nA moves by 0.8% to 17.9%, and the resets lift `VREST` by 196 mV to 318 mV and then leave it below its level for a while, so a neuron held nearer its rheobase than 0.9 times can fire at a neighbour's reset); the refractory hold on the cell's `VRFR` was run only on the first cell's schematic, where it misses the stretch row at ss_cold and ff_hot (above); and the cell is not compacted.
- Earlier findings that still stand: a reset lifts the rail by hundreds of millivolts on the schematic study, and with ten neurons on the first cell a neuron's rate moved by up to 9.2%; the discharge copy spreads over two decades with mismatch.
