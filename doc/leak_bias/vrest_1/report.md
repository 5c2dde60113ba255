# VREST rail study

The rail is a flipped voltage follower with a cascoded common-gate device and a level-shifting follower in front of the sink. It holds VREST at 170 mV to 206 mV over the seven corners, sinks 7 uA with a rise of 1.7 mV to 10.7 mV at DC, and draws 7.6 nA to 8.0 nA with its stand-in currents at 2 nA each. It is not finished. The loop is slow, one neuron's reset lifts VREST by 130 mV to 149 mV and then pulls it 10 mV to 14 mV under its rest level, and the ten-neuron bench failed at six of seven corners. Everything below is schematic only (`vrest_rail.spice`, written by `gen_rail.py`).

## Circuit

| device | size | nodes (D G S) | role |
|---|---|---|---|
| `ib_diode`, `ib_out` | PMOS W 0.5 um, L 2 um | `IB`, `top` from `VDD` | mirror of the stand-in IB into the follower's drain node `top` |
| `bias1..16` | 16 NMOS in series, W 0.5 um, L 0.13 um | stack from `vb` to `VSS`, gates `vb` | sets `vb` from IREF |
| `cascode_diode` | NMOS W 0.5 um, L 0.13 um | `IREF IREF vb` | cascode gate, one Vgs above `vb` |
| `m1` | NMOS W 5 um, L 0.13 um, 2 fingers | `m1_drain vb VREST` | common-gate sense device |
| `cascode` | NMOS W 2 um, L 0.13 um | `top IREF m1_drain` | holds M1's drain |
| `shift1..16` | 16 NMOS in series, W 0.15 um, L 0.13 um | `VDD` to `gate`, gates `top` | level-shifting follower |
| `pull1..16` | copy of the bias stack | `gate` to `VSS`, gates `vb` | follower's pull-down, about IREF |
| `m2` | NMOS W 1 um, L 0.13 um | `VREST gate VSS` | sink |
| `c_vb`, `c_iref` | `cap_cmim` 6 x 6 um each | `vb`, `IREF` to `VSS` | hold the bias nodes |
| `c_top` | `cap_cmim` 6 x 6 um | `top` to `VREST` | fast path into the loop |
| `c_rest` | `cap_cmim` 14 x 14 um | `VREST` to `VSS` | decoupling, about 0.3 pF |

The plates total 304 um². Ports are `VDD VSS VREST IB IREF`. In every bench IB (2 nA pulled out of the PMOS diode) and IREF (2 nA sourced into the stack) are ideal stand-ins for the column's reference.

- Level. VREST is the source of M1, and its gate `vb` comes from a stack of minimum-length devices at IREF. The difference of the two current densities gives VREST of about VT·ln(K), so it rises with temperature (178 mV at tt_cold, 205 mV at tt_hot) and moves little with process. Longer devices were tried first. In this kit they lose their halo threshold at ff (a W 0.15 um, L 1 um NMOS carries 4.6 nA at Vgs 0 and 85 °C), and a long stack against a wide M1 spread VREST from 65 mV to 155 mV.
- Level shift. At ff_hot the sink's gate rests at 55 mV at 2 nA, under VREST. In the plain follower M1's drain is that gate, so M1 had no headroom and the rail could not regulate. A follower stack lifts M1's drain (`top`) 214 mV above the gate at ff_hot and 516 mV at ss_cold. The shift follows the NMOS threshold, which is the wrong way round (large where it is least needed), so `top` sits at 839 mV at ss_cold and can rise only to about 1.2 V there.
- Cascode. Without it the DIBL of the short M1 lifted VREST by 20 mV to 48 mV at 7 uA. With it the rise is 1.7 mV to 10.7 mV.
- Plates. Without `c_vb` and `c_iref`, M1's gate capacitance dragged `vb` from 346 mV to 50 mV at a step of VREST and the rail oscillated. With them, and a plate from VREST to the sink's gate in place of `c_top`, it still fell into a relaxation oscillation of about 5 us period. With `c_top` and `c_rest` the step bench settles.

## DC (`dc.sp`)

Every bench runs at the seven corners through `corners.sh`, with the MIM corner following the transistors (`cap_wcs` with ss, `cap_bcs` with ff) as in the neuron's own benches.


The quiescent current counts the PMOS diode and output, IREF, and the follower's pull-down, all drawn from VDD. The output resistance is the slope of VREST against a sunk current, from 0 to 1 uA and from 0 to 10 uA.

| corner | VREST (mV) | quiescent (nA) | R 0 to 1 uA (kOhm) | R 0 to 10 uA (kOhm) | rise at 7 uA (mV) | `top` at 10 uA (mV) |
|---|---|---|---|---|---|---|
| typical | 187.4 | 7.98 | 1.54 | 0.22 | 2.1 | 1014 |
| tt_cold | 177.9 | 7.98 | 1.21 | 0.18 | 1.7 | 1052 |
| tt_hot | 205.3 | 7.92 | 2.78 | 0.38 | 3.6 | 927 |
| ss_cold | 175.0 | 7.98 | 0.85 | 5.09 | 10.7 | 1196 |
| ss_hot | 206.3 | 7.98 | 1.70 | 0.30 | 2.4 | 1085 |
| ff_cold | 170.4 | 7.98 | 1.48 | 0.21 | 2.0 | 905 |
| ff_hot | 189.1 | 7.56 | 8.89 | 1.03 | 10.1 | 776 |

- The level is within 0.15 V to 0.25 V at every corner, with 36 mV between the extremes.
- The quiescent current is under 10 nA only while both stand-ins are at 2 nA. A reference 25% high at ff_hot would bring it to about 10 nA.
- At ss_cold `top` reaches the supply near 10 uA, which is why that slope is 5 kOhm. Ten neurons' crowbar at ss_cold is about 1 uA, where the rise is under 1 mV.
- At ff_hot M1 and the cascode share 80 mV of headroom at rest and are not saturated, so the first microamp costs 8.9 mV.

## Steps (`step.sp`)

A 50 nA step with 1 us edges and a 0.7 uA step with 10 us edges were sunk into VREST with 100 fF standing in for ten neurons' junctions. Figures are in mV from the rest level.

| corner | 50 nA on | 50 nA off | 0.7 uA on | 0.7 uA off | settled at 49 us, 0.7 uA |
|---|---|---|---|---|---|
| typical | +103 | -43 | +142 | -49 | +1.5 |
| tt_cold | +95 | -40 | +138 | -44 | +1.1 |
| tt_hot | +125 | -51 | +157 | -58 | +2.6 |
| ss_cold | +85 | -36 | +122 | -40 | +0.8 |
| ss_hot | +112 | -47 | +141 | -54 | +1.6 |
| ff_cold | +99 | -41 | +134 | -45 | +1.4 |
| ff_hot | +139 | -48 | +191 | -55 | +8.7 |

The rail settles to its DC value at every corner, so the loop is stable. It is slow: every node of the loop runs at 2 nA, and the follower stack and the sink's gate slew at about IREF over a few femtofarads, so even a 50 nA step is not caught for some microseconds. We did not count ringing cycles.

## Neurons on the rail (`neurons_1.sp`, `neurons_10.sp`)

Each firing neuron gets 30 nA for 80 us and then 1 nA. `VBLEAK` is VREST less 50 mV from a controlled source, and `VRFR` and `VADP` are 0 V. A quiet neuron's membrane is held 10 mV under its own trip level, found by a DC sweep on the same rail before the run. The trip level follows VREST one for one, so the quiet neuron's margin is 10 mV plus the lowest excursion. The crowbar window runs from 0.1 ms to the first output edge after 0.1 ms, and the reset window for 1 ms after it. A run that stops before 4.5 ms, or has no edge, is counted as failed.

One neuron, in mV from the rest level:

| corner | crowbar, high | reset, high | reset, low | quiet neuron's SPIKE peak (V) | quiet margin left (mV) |
|---|---|---|---|---|---|
| typical | +3.7 | +148.1 | -13.8 | 0.79, tripped | -3.8 |
| tt_cold | failed, no edge after 0.1 ms | | | | |
| tt_hot | +3.6 | +143.4 | -12.3 | 0.67, tripped | -2.3 |
| ss_cold | failed, no edge after 0.1 ms | | | | |
| ss_hot | +3.1 | +148.7 | -14.3 | 0.81, tripped | -4.3 |
| ff_cold | +3.9 | +142.0 | -12.5 | 0.71, tripped | -2.5 |
| ff_hot | +4.5 | +130.2 | -9.9 | 0.52, held | +0.1 |

Ten neurons completed only at ff_cold: the crowbar lifted VREST by 91.6 mV before the edge, the resets by 132.2 mV, the lowest point was 14.6 mV under rest, and the quiet neuron tripped (SPIKE 0.94 V). At typical, tt_hot, ss_hot and ff_hot the run stopped at the resets with "timestep too small" on the node `IB`, and at tt_cold and ss_cold there was no edge after 0.1 ms.

- One crowbar pulse is well held (3 mV to 5 mV). The highest point of that window falls at the output edge itself, so it includes the start of the edge. The 92 mV at ff_cold for ten shows that the slow loop, not the DC slope, sets the crowbar excursion when ten neurons trip within microseconds of each other.
- A reset drives about 21 uA into VREST for 0.4 us (4.6 pC at typical with an ideal rail). No nanoamp loop follows that, so VREST rises until the reset devices themselves slow down. The positive excursion raises the quiet neuron's trip level and is harmless to it. The dip that follows, while the sink's gate drains through 2 nA, is what trips it.

## What missed and what was not run

- Missed: the 25 mV target for ten neurons (92 mV at ff_cold, the only corner that ran), the quiet neuron at five of seven corners with a 10 mV hold, and the post-reset dip at every corner that ran.
- Failed runs: ten neurons at six corners (four stopped at the resets on node `IB`, two had no edge), and one neuron at tt_cold and ss_cold. At the cold corners the cell fires once from its operating point and the 1 nA ramp did not reach the trip level again within 4.5 ms. A longer run or a later precharge is needed there.
- The reset excursion is read from the same runs as the crowbar (the window after the first edge), not from a bench of its own.
- Not run: mismatch, supply crossings, the start-up of the rail, and the stand-ins moving over the corners.
- Next steps that we expect to matter: a plate on `IB` (the stand-in's gate line has no capacitance, which is the likely cause of the stopped runs), a pull-down on the sink's gate that is stronger while VREST is low (class AB) to remove the dip, and a level shift that does not follow the threshold, so that `top` keeps its swing at ss_cold.

## Files

| file | contents |
|---|---|
| `vrest_rail.spice` | the rail, written by `gen_rail.py` with the options in `run_all.sh` |
| `gen_rail.py`, `gen_neurons.py` | writers of the rail and of the two neuron benches |
| `dc.sp`, `step.sp`, `neurons_1.sp`, `neurons_10.sp` | benches |
| `corners.sh`, `table.py`, `run_all.sh` | the corner runner (cores 5 to 7), the table printer, and the whole run |
| `lif.spice` | copy of the neuron's schematic netlist |

The sizing and probe decks behind the choices in Circuit and the ideal-rail reset figure are not kept.
