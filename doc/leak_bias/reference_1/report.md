# Current reference and bias outputs of leak_bias

The reference and output stages of `leak_bias` are not finished. We settled the `VBLEAK` loop with ideal currents and found why a PMOS-type Oguey core cannot yet hold its current at ff_hot, but no complete `leak_bias_core` subcircuit exists. The start-up circuit, `VRFR`, `VADP`, the supply current, the mismatch samples and the loop's step response were not run. Every figure below comes from the decks in this folder (schematic, ngspice 45, `cornerMOSlv.lib`, VDD 1.2 V), and `run_all.sh` reruns all of them into `run/` in about 20 s (its last output is `figures.txt`).

## What the devices allow

At nanoamps the long `sg13_lv_nmos` is close to a depletion device at the fast, hot corner, while the long `sg13_lv_pmos` keeps a usable threshold at every corner (`diode_char.sp`).

Diode voltage at 1 nA (mV):

| device | typical | tt_cold | tt_hot | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| NMOS W 0.15 L 0.13 | 231.5 | 264.5 | 154.9 | 361.3 | 256.1 | 180.7 | 72.0 |
| NMOS W 0.15 L 2 | 100.8 | 131.2 | 41.3 | 210.5 | 111.0 | 55.7 | 8.3 |
| NMOS W 0.15 L 10 | 116.7 | 143.1 | 61.6 | 213.0 | 126.5 | 74.3 | 19.8 |
| PMOS W 0.15 L 10 | 326.9 | 344.2 | 283.9 | 411.8 | 352.5 | 261.7 | 200.2 |

Off current at Vgs 0 and |Vds| 0.6 V (pA):

| device | typical | tt_cold | tt_hot | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| NMOS W 0.15 L 0.13 | 2.39 | 0.48 | 43.2 | 0.012 | 2.39 | 7.51 | 367 |
| NMOS W 0.15 L 10 | 25.6 | 6.70 | 252 | 0.53 | 36.9 | 83.8 | 1574 |
| PMOS W 0.15 L 0.13 | 1.30 | 0.25 | 26.5 | 0.012 | 1.86 | 8.83 | 420 |
| PMOS W 0.15 L 10 | 0.060 | 0.029 | 1.01 | 0.007 | 0.47 | 0.19 | 6.10 |

The NMOS mirror is also poor where its diode is saturated. With a 2 nA diode and the output at 0.8 V, the output over the diode current is (`mirror_ratio.sp`, W 0.15 um):

| device | typical | tt_hot | ss_cold | ff_hot |
|---|---|---|---|---|
| NMOS L 0.13 | 1.60 | 1.71 | 1.41 | 1.94 |
| NMOS L 0.5 | 1.36 | 1.53 | 1.28 | 3.64 |
| NMOS L 2 | 1.20 | 1.38 | 1.16 | 3.23 |
| PMOS L 0.13 | 1.62 | 1.61 | 1.52 | 1.83 |
| PMOS L 0.5 | 1.016 | 1.019 | 1.014 | 1.044 |
| PMOS L 2 | 1.005 | 1.005 | 1.004 | 1.009 |

This sets the design rules that we followed:

- Currents are copied with long PMOS devices only (L at least 0.5 um, 2 um in the decks).
- An NMOS diode at nanoamps is not saturated at ff_hot (8 mV against 4kT/q of 124 mV), and a long NMOS leaks more than the core current there. NMOS devices in the core need either short channels or a raised source.
- The start-up device, the hold-off devices and anything else that must be off should be long PMOS (6 pA at ff_hot) or have their gate below their source.

## VBLEAK loop

The replica (W 0.5 um, L 2 um, source on `VREST`) takes an ideal 300 pA into its drain `X`. `X` drives the gate of an NMOS follower whose output is `VBLEAK`, pulled down by an ideal sink. We compared two followers. In the second, a PMOS diode (W 1 um, L 2 um, bulk on `VDD`) between the follower's source and `VBLEAK` adds a shift that is still about 0.2 V at ff_hot, where an NMOS gives almost none. The test device (W 0.5 um, L 2 um, gate `VBLEAK`, source 0.2 V, drain 0.5 V) reads:

| corner | short follower: X (V) | `VBLEAK` (mV) | test (pA) | follower and PMOS shift: X (V) | `VBLEAK` (mV) | test (pA) |
|---|---|---|---|---|---|---|
| typical | 0.561 | 270.6 | 285.5 | 0.729 | 266.9 | 253.5 |
| tt_cold | 0.630 | 304.7 | 270.2 | 0.820 | 301.2 | 238.7 |
| tt_hot | 0.401 | 194.9 | 326.3 | 0.522 | 191.1 | 294.9 |
| ss_cold | 0.783 | 355.2 | 241.7 | 0.972 | 352.1 | 217.0 |
| ss_hot | 0.559 | 243.9 | 286.0 | 0.674 | 240.8 | 263.1 |
| ff_cold | 0.491 | 256.8 | 302.4 | 0.670 | 253.0 | 264.4 |
| ff_hot | 0.264 | 152.5 | 413.1 | 0.373 | 144.6 | 334.0 |

The short follower is W 0.15 um, L 0.13 um with a 3 nA sink. The shifted one is W 0.5 um, L 2 um with a 1 nA sink. `VBLEAK` lands within 12 mV of the bias study's replica values (140.6 mV to 361.3 mV), the difference coming from the replica's drain voltage, and both loops go about 50 mV below `VREST` at ff_hot without trouble.

- The short follower leaves the replica's drain only 64 mV above `VREST` at ff_hot, so the replica is not saturated and the test device carries 1.38 times its current.
- The PMOS shift lifts `X` to 0.37 V at ff_hot and holds the test current within 217 pA to 334 pA over the seven corners, at 1 nA of sink current against 3 nA. At ss_cold `X` rises to 0.97 V, which leaves 0.23 V across the 300 pA PMOS source, and the NMOS drain dependence then costs 28% of the test current.
- With the shift PMOS in its own well (bulk on its source) the shift at ff_hot falls, and the test current there is 551 pA. The bulk stays on `VDD`.
- The test current is under 300 pA wherever `X` is above 0.5 V, because the replica's drain dependence (table above) is not compensated. A cascode that holds the replica's drain at 0.5 V would remove it but needs more shift than one NMOS and one PMOS give at ff_hot, so we did not pursue it.

We take the follower with the PMOS shift into the cell. Its stability with a real PMOS copy and the neurons' gate load was not simulated.

## Reference core

The core that we tried is an Oguey-type beta multiplier turned upside down, so that the devices that set the current are PMOS:

- `PA` (W 6 um, L 2 um) is the diode of the PMOS mirror, and `PB` (K times `PA`) has its source on node `S`.
- A stack of n PMOS (W 0.15 um, L 10 um each) from `VDD` to `S` is the triode resistor. Its gate is on `GR`, the gate of a diode stack of m such PMOS fed a copy of the core current. The current is then set by mu·Cox·(W/L)·VT² of the stacks and by K.
- An NMOS 1:1 mirror closes the loop. A PMOS kick device with an ideal gate ramp started the core in these runs (not the start-up circuit).

Core current in `PA` (nA):

| NMOS mirror | K, n, m | typical | ss_cold | ff_hot |
|---|---|---|---|---|
| plain diode (`core_plain.sp`) | 4, 3, 2 | 1.22 | 0.65 | 12.6 |
| plain diode | 8, 3, 2 | 2.19 | 1.21 | 15.9 |
| plain diode | 4, 4, 1 | 0.36 | 0.22 | 7.63 |
| diode lifted by a PMOS diode (`core_shifted.sp`) | 4, 3, 2 | 0.31 | 0.28 | 4.87 |
| diode lifted by a PMOS diode | 8, 3, 2 | 0.49 | 0.45 | 4.96 |
| lifted diode, NMOS sources on a PMOS diode (`core_raised.sp`) | 4, 3, 2 | 0.27 | 0.21 | 1.65 |
| lifted diode, NMOS sources on a PMOS diode | 8, 3, 2 | 0.44 | 0.30 | 1.81 |

The decks hold twelve plain variants and six of each other kind. No variant moves by only tens of percent.

- With the plain NMOS diode, ff_hot runs 7 to 22 times typical wherever typical is under 3 nA (2.5 and 3.5 times in the two variants that run at 5 nA to 11 nA). The unsaturated diode and the drain dependence raise the effective K and the current fed to the `GR` diode.
- Lifting the NMOS diode's drain by a PMOS diode (W 0.5 um, L 2 um, with a W 0.15 um, L 2 um NMOS diode under it) brings ss_cold within 28% of typical, but at ff_hot the NMOS gate settles 0.1 mV to 0.3 mV above `VSS`. The core current there is the NMOS mirror's off current, the same 4.9 nA for every size of the current-setting devices.
- Raising the NMOS sources on a PMOS diode to `VSS` (0.28 V at ff_hot) lowers that floor to 1.6 nA to 1.8 nA, still set by leakage (the NMOS gates sit 0.5 mV to 4.4 mV above their sources) and still 4 to 7 times typical. The typical currents of these variants are also under the 1 nA aimed for.

The next step is to make the core's NMOS carry several times their off current at ff_hot. Short NMOS (L 0.13 um, 367 pA off at W 0.15 um and ff_hot, less on a raised source) with wider triode and diode stacks, for about 2 nA at typical, is the first candidate. Their drain dependence (1.6 to 1.9 in the mirror table) then has to be equalised, for example with the lifted diode.

## Not run

- The complete `leak_bias_core` subcircuit, so there is no `leak_bias_core.spice`, and no table of core current, test current, `VRFR` and `VADP` currents, `VBLEAK` and supply current at the seven corners.
- The start-up circuit. The intended form is a long PMOS from the mirror gate to the NMOS gate, whose gate is a node held low by a `cap_cmim` and charged by a PMOS copy once the core runs, so that the device ends with its gate 0.2 V to 0.45 V above its source. Neither ramp was simulated and its leftover current is not known.
- `VRFR` and `VADP`. At 10 pA each they are far under the off current of their W 0.15 um, L 0.13 um discharge devices at tt_hot (43 pA) and ff_hot (367 pA) at Vds 0.6 V, so their gates would have to go below `VSS` there.
- The 40 mismatch samples, the step of `VREST` and the supply-current budget.
