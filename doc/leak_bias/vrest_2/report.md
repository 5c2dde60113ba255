# VREST rail, attempt 2

The rail is attempt 1's flipped voltage follower (cascoded common-gate M1, 16-device bias stack, 16-device follower as level shift, sink M2) with one addition, a 20 x 20 um `cap_cmim` plate from `IB` to `VDD`. It is not finished. The DC figures are those of attempt 1, the post-reset dip is unchanged (9.9 mV to 14.3 mV under rest where the run completed), and the neuron benches still stop at spike edges with "timestep too small" on node `IB` at most corners. We did not reach a circuit that fixes the dip within the time of this attempt. Everything below is schematic only (`vrest_rail.spice`, written by `gen_rail.py` with the options in `run_all.sh`).

## Circuit

The devices are those of attempt 1 (50 transistors), listed in `../vrest_1/report.md`. The plates are:

| plate | size | nodes | role |
|---|---|---|---|
| `c_vb`, `c_iref` | 6 x 6 um each | `vb`, `IREF` to `VSS` | hold the bias nodes against M1's gate coupling |
| `c_top` | 6 x 6 um | `top` to `VREST` | fast path into the loop |
| `c_rest` | 14 x 14 um | `VREST` to `VSS` | decoupling, about 0.3 pF |
| `c_ib` | 20 x 20 um | `IB` to `VDD` | new, holds the stand-in's gate line |

The plates total 704 um². Ports are `VDD VSS VREST IB IREF`. In every bench `IB` (2 nA pulled out of the rail's PMOS diode) and `IREF` (2 nA sourced into the bias stack) are ideal stand-ins for the column's reference.

- The `IB` plate was added because every stopped run of attempt 1 named node `IB`. A 6 x 6 um plate did not change that, and 20 x 20 um made tt_hot and ss_hot complete, but typical, tt_cold and ff_cold still stop (see below).
- No change was made to the level shift. It still follows the NMOS threshold, so `top` sits at 839 mV at ss_cold.

## Bench change

The firing neurons now get 30 nA for 80 us and then 3 nA instead of 1 nA. At tt_cold the neuron fires at 25 us from its operating point, the refractory node holds the reset on until about 0.5 ms, and the 1 nA ramp (about 0.09 V/ms after the leak) had carried the membrane only from 0.18 V to 0.44 V by 3.5 ms, against a trip level of 0.59 V. The rail was not the cause there. With 3 nA, tt_cold fired at 2.19 ms in one run, on rail `a` of the table in What was tried. At ss_cold there is still no edge after 0.1 ms within 4.5 ms, which we did not investigate.

## Results per corner

DC from `dc.sp`, one neuron from `neurons_1.sp`, ten neurons from `neurons_10.sp`. Excursions are in mV from the rest level. "Stopped" is a failed run ("timestep too small" on `IB`). "No edge" means no output edge after 0.1 ms within 4.5 ms.

| corner | VREST (mV) | quiescent (nA) | R 0 to 1 uA (kOhm) | R 0 to 10 uA (kOhm) | rise at 7 uA (mV) | one neuron, reset high | one neuron, reset low | quiet neuron (SPIKE peak) | ten neurons, excursion |
|---|---|---|---|---|---|---|---|---|---|
| typical | 187.4 | 7.98 | 1.54 | 0.22 | 2.1 | stopped | stopped | stopped | stopped at 0.24 ms |
| tt_cold | 177.9 | 7.98 | 1.21 | 0.18 | 1.7 | stopped | stopped | stopped | stopped at 4.15 ms |
| tt_hot | 205.3 | 7.92 | 2.78 | 0.38 | 3.6 | +143.4 | -12.3 | 0.67 V, tripped | stopped at 0.55 ms |
| ss_cold | 175.0 | 7.98 | 0.85 | 5.09 | 10.7 | no edge | no edge | no edge | not finished, stopped by us at 0.48 ms |
| ss_hot | 206.3 | 7.98 | 1.70 | 0.30 | 2.4 | +148.6 | -14.3 | 0.81 V, tripped | stopped at 0.81 ms |
| ff_cold | 170.4 | 7.98 | 1.48 | 0.21 | 2.0 | stopped | stopped | stopped | stopped at 1.31 ms |
| ff_hot | 189.1 | 7.56 | 8.89 | 1.03 | 10.1 | +130.3 | -9.9 | 0.52 V, held (0.1 mV left) | not run |

- VREST is within 0.15 V to 0.25 V and the quiescent current is under 10 nA at every corner, with both stand-ins at 2 nA.
- The crowbar of one neuron lifted VREST by 3.1 mV to 4.8 mV where the run completed.
- The step bench (`step.sp`) gives attempt 1's figures to within 1 mV, so the `IB` plate does not slow the loop.

## What was tried

Each line is the one-neuron bench with the 3 nA ramp, on attempt 1's rail with the change named. Dips are the reset low in mV. The variant rails and probe decks are not kept.

| change | corners run | result |
|---|---|---|
| none (`v3`) | typical, tt_hot, ss_hot | -13.8 and -12.3 mV, both tripped; ss_hot stopped |
| `IB` plate 6 x 6 um (`v1`) | typical, tt_hot, ss_hot | typical -13.8 mV; tt_hot and ss_hot stopped |
| `IB` plate 6 x 6 um and 6 x 6 um across the level shift, `top` to `gate` (`a`) | all seven | tt_cold -13.9 mV, tripped; ff_hot -10.0 mV, held; four stopped, ss_cold no edge |
| plate across the level shift alone (`v2`) | typical, tt_hot, ss_hot | all stopped. Without the quiet neuron, typical completed with a -37.5 mV dip |
| `IB` plate 6 x 6 um, bias plates 12 x 12 um (`v5`) | tt_hot, ss_hot | tt_hot -12.2 mV; ss_hot stopped |
| `IB` plate 6 x 6 um, `c_rest` 30 x 30 um (`v6`) | tt_hot, ss_hot | tt_hot -12.9 mV; ss_hot stopped |
| `IB` plate 20 x 20 um (`v4`, kept) | all seven | the table above |
| `v4` without `c_top` (`v7`) | all seven | tt_hot only, -44.4 mV and tripped (SPIKE 1.17 V); the runs took several times longer |
| `a` with 2 nA stand-in mirrors (L 2 um) in place of the ideal sources on `IB` and `IREF` | all seven | typical and tt_hot completed; others stopped with trouble on `vdd`; VREST at ss_cold moved to 351 mV |
| `v1` with maximum step 0.2 us, 0.5 us or 2 us | tt_hot, ss_hot | each stopped at one of the two, not the same one |
| an ideal 0.19 V source in place of the rail (numerics check only) | all seven | all completed |

- The stops come from the rail. With an ideal VREST all seven corners complete, and with the rail the stop moves between corners as the step limit or a plate changes. They occur at the start of an output edge, with the rail's nodes moving by under 1 mV, so we do not believe they are a real instability. We did not find the cause.
- The plate across the level shift did not remove the dip. It couples the positive reset excursion into the sink's gate as well, and the one clean comparison (no quiet neuron) was worse.
- A larger `c_rest` changed the dip by under 1 mV, as expected from 8 pC against a picofarad.

## What missed and what was not run

- Missed: the quiet neuron tripped at tt_hot and ss_hot (dip 12.3 mV and 14.3 mV against a 10 mV hold) and held at ff_hot by 0.1 mV. The dip was not fixed.
- Missed: the ten-neuron excursion. No ten-neuron run completed, so there is no figure to set against 25 mV. Five stopped on `IB`, ss_cold had reached only 0.48 ms of simulated time after 4 minutes when we ended it, and ff_hot was not started.
- Failed runs: one neuron at typical, tt_cold and ff_cold (stopped), and at ss_cold (no edge). Ten neurons at every corner, as in the table. `run/neurons_10.table` is empty because `run_all.sh` was ended during ss_cold.
- Not tried: a class AB pull-down on the sink's gate, and a level shift that does not follow the threshold. We expect both to be needed, and the stopped runs have to be understood first, because a fix cannot be judged on a bench that completes at two or three corners.
- Not run: mismatch, supply crossings, start-up of the rail, and the stand-ins moving over the corners.

## Files

| file | contents |
|---|---|
| `vrest_rail.spice` | the rail, written by `gen_rail.py` with the options in `run_all.sh` |
| `gen_rail.py`, `gen_neurons.py` | writers of the rail (now with `--cap-ib` and `--cap-shift`) and of the two neuron benches (3 nA ramp) |
| `dc.sp`, `step.sp`, `neurons_1.sp`, `neurons_10.sp` | benches |
| `corners.sh`, `table.py`, `run_all.sh` | the corner runner (cores 5 to 7, or the cores in `CORES`), the table printer, and the whole run |
| `lif.spice` | copy of the neuron's schematic netlist |
| `run/` | logs of every run, `run/*.table` from `run_all.sh` |
