# VREST rail, attempt 3

The rail is unchanged from attempt 2: a flipped voltage follower with a cascoded common-gate M1, a 16-device bias stack, a 16-device follower as level shift, the sink M2, and plates on `vb`, `IREF`, `IB`, `top` and `VREST` (devices and plates in `../vrest_1/report.md` and `../vrest_2/report.md`). It holds VREST at 170 mV to 206 mV with 7.6 nA to 8.0 nA quiescent. We found what stops the neuron benches, but we did not make them complete at every corner, and the one change we tried against the post-reset dip was rejected at DC. The dip and the ten-neuron excursion are therefore not fixed and not measured. Everything is schematic only.

## Cause of the stopped runs

The stops are a NaN in the solution, raised by the neuron's two diode-connected pump devices (`Xrfr_charge` and `Xadp_pump`, W 0.15 um, L 10 um, drain and gate on `SPIKE`) at the start of an output edge. The rail only changes the time steps that lead there.

- The named node is not the cause. With `set ngdebug` the typical run prints "non-convergence, node ib is nan". ngspice names the first node in netlist order that fails its check, and `ib` is the second node of the deck. Moving the `Ib` line to the end of the deck moved the message to `iref` at the same time point (3.42379 ms). A plate on `IB` cannot help, so the 20 x 20 um plate of attempt 2 rests on a wrong diagnosis. We left it in place so that the figures stay comparable.
- The stop falls where the neuron's edge starts. At tt_hot (stop at 1.857 ms) `SPIKE` was at 26 mV and rising, with the refractory node at 18 mV and the adaptation node at 21 mV. Both pumps were therefore within a few millivolts of Vds 0 with Vgs equal to Vds. The rail's nodes moved by under 0.1 mV.
- Removing the two pumps from a copy of the neuron (diagnosis only) let every corner we ran reach 4.5 ms without a stop (typical, tt_cold, tt_hot, ss_hot, ff_cold, ff_hot; tt_cold and ff_cold had no edge after 0.1 ms, and ss_cold was not run). Without them the cell has no refractory hold, so those runs measure nothing about the rail.
- PSP103 is loaded through OSDI and has no voltage limiting. Node damping, which limits each Newton step, made typical complete but moved the stop to another time at the other corners. We take this as a NaN reached at the zero-bias point of the pumps along some Newton paths, not as a property of the rail.

Variants tried on the one-neuron bench (stop time in ms, "done" if the run completed). The variant decks and the neuron copy without its pumps are not kept.

| variant | typical | tt_hot | ss_hot |
|---|---|---|---|
| attempt 2 bench (`method=gear reltol=1e-4 trtol=0.5`) | 3.42 | | |
| `Ib` line moved to the end of the deck | 3.42, named `iref` | | |
| `rshunt=1e12` (diagnosis only) | 1.99 | | |
| `cshunt=1e-18` (diagnosis only) | 0.24 | | |
| `.option sparse` | 3.42 | | |
| `.option klu` | 1.83 | | |
| trapezoidal, `reltol=1e-4` | 0.24 | | |
| `nodedamping=1`, and with `absdv=0.1` | done | | |
| `nodedamping=1` (kept in the benches) | done | 1.86 | 2.49 |
| `nodedamping=1`, defaults for method and tolerances | | 0.55 | |
| `nodedamping=1`, gear with `maxord=2` | | 1.86 | |
| `nodedamping=1`, trapezoidal, `reltol=1e-4` | | 1.86 | |
| `nodedamping=1 absdv=0.05 reldv=0.5` | | 1.86 | 2.49 |
| pumps removed from the neuron (diagnosis only) | done | done | done |

The benches keep `nodedamping=1` because it changes no element and completed typical. Attempt 2 found that transistor mirrors in place of the ideal stand-ins completed only typical and tt_hot, and we did not repeat it, because the stand-ins are not where the NaN comes from.

## Dip

The typical waveform shows the mechanism. The reset lifts VREST by 148 mV, and `c_top` carries most of that into `top`, so the sink's gate rises from 421 mV to 515 mV. VREST comes back within about 1.5 us, but `top` can fall only at the nanoamp difference between M1 and the PMOS output over about 60 fF (roughly 10 mV/us). The gate is still about 20 mV high when VREST reaches rest, so M2 sinks about twice its rest current and VREST falls 14 mV under rest before the loop catches up.

We tried a class AB pull-down as a single NMOS from the sink's gate to VREST with its gate on `vb` (`--assist-width`). When VREST falls it both pulls the gate down and lifts VREST. It failed at DC and was not taken further:

| corner | VREST, W 0.5 um (mV) | VREST, W 2 um (mV) | rise at 7 uA, W 0.5 um (mV) |
|---|---|---|---|
| typical | 187.4 | 187.5 | 2.1 |
| tt_hot | 78.5 | 68.6 | 130.5 |
| ff_hot | 42.8 | 40.1 | 156.5 |

At tt_hot and ff_hot the sink's gate rests at 122 mV and 55 mV, under VREST, so the device conducts the other way and the rail falls into a second operating point. A pull-down of this kind needs a gate node that stays above VREST at every corner, or its own reference to ground. Note also that a subthreshold device only doubles its current for about 23 mV of dip, so a useful class AB stage must take its drive from the high-gain node `top` rather than from VREST.

The two assist rails are not kept, but `gen_rail.py` writes them again with the options in `run_all.sh` and `--assist-width 0.5u` or `--assist-width 2u`.

## Results per corner

DC from `dc.sp`, one neuron from `neurons_1.sp` (firing neuron 30 nA for 80 us, then 3 nA, quiet neuron held 10 mV under its trip level). Excursions are in mV from rest. "Stopped" is a failed run ("timestep too small", a NaN), with the time reached.

| corner | VREST (mV) | quiescent (nA) | rise at 7 uA (mV) | one neuron, reset high | one neuron, reset low | quiet neuron | ten neurons |
|---|---|---|---|---|---|---|---|
| typical | 187.4 | 7.98 | 2.1 | +148.0 | -13.8 | tripped (SPIKE 0.79 V) | stopped at 1.78 ms |
| tt_cold | 177.9 | 7.98 | 1.7 | stopped at 2.13 ms | | | stopped at 0.024 ms |
| tt_hot | 205.3 | 7.92 | 3.6 | stopped at 1.86 ms | | | stopped at 0.55 ms |
| ss_cold | 175.0 | 7.98 | 10.7 | no edge after 0.1 ms | | | ended by us |
| ss_hot | 206.3 | 7.98 | 2.4 | stopped at 2.49 ms | | | stopped at 2.08 ms |
| ff_cold | 170.4 | 7.98 | 2.0 | stopped at 2.62 ms | | | ended by us |
| ff_hot | 189.1 | 7.56 | 10.1 | +130.3 | -9.9 | held (SPIKE 0.52 V, 0.1 mV left) | not run |

- VREST is within 0.15 V to 0.25 V and the quiescent current is under 10 nA at every corner, with both stand-ins at 2 nA.
- The step bench gives attempt 1's figures to within 1 mV (`run/step.table`).
- The one-neuron crowbar lifted VREST by 3.6 mV at typical and 4.8 mV at ff_hot.

## What missed and what was not run

- Missed: every benched corner of the neuron benches except typical and ff_hot for one neuron. The stops are explained but not removed. A fix needs either a change to the neuron's pump devices, which belong to the neuron and were not touched, or a PSP build with voltage limiting. We did not try either.
- Missed: the dip. It is unchanged (13.8 mV at typical, 9.9 mV at ff_hot), and the quiet neuron still trips at typical.
- Missed: the ten-neuron excursion. No ten-neuron run completed, so there is no figure to set against 25 mV. We ended ss_cold and ff_cold to free the cores once the other corners had stopped, and ff_hot was not started.
- The ss_cold one-neuron bench still has no edge after 0.1 ms within 4.5 ms, as in attempt 2.
- Not run: a class AB stage driven from `top`, a second sink path, mismatch, supply crossings, start-up, and the stand-ins moving over the corners.

## Files

| file | contents |
|---|---|
| `vrest_rail.spice` | the rail, written by `gen_rail.py` with the options in `run_all.sh` (same as attempt 2) |
| `gen_rail.py` | writer of the rail, now with `--assist-width` for the rejected pull-down |
| `gen_neurons.py` | writer of the two neuron benches, now with `nodedamping=1` |
| `dc.sp`, `step.sp`, `neurons_1.sp`, `neurons_10.sp` | benches |
| `corners.sh`, `table.py`, `run_all.sh` | the corner runner (cores 5 to 7), the table printer, and the whole run |
| `lif.spice` | copy of the neuron's schematic netlist |
| `run/` | logs of every run. `run/neurons_10.table` is empty because `run_all.sh` was ended during the ten-neuron bench |
