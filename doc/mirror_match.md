# Mirror matching at 300 pA

The `mirror` primitive is a diode-connected reference with one or two outputs on its gate, source and bulk. Every output finger is a copy of a reference finger, so the ratio is set by the finger count alone. Four sizes are in the library:

| Cell | Device | Reference W / L | Reference fingers | Outputs |
|---|---|---|---|---|
| `mirror_n_bias` | sg13_lv_nmos | 0.5 um / 2 um | 2 | `OUT` ratio 1 |
| `mirror_p_bias` | sg13_lv_pmos | 0.5 um / 2 um | 2 | `OUT` ratio 1 |
| `mirror_n_ratio` | sg13_lv_nmos | 1 um / 1 um | 2 | `OUT` ratio 2, `OUT2` ratio 4 |
| `mirror_p_ratio` | sg13_lv_pmos | 1 um / 1 um | 2 | `OUT` ratio 2, `OUT2` ratio 4 |

Design review finding DR-6 asks that a mirror fed with 300 pA at `ff_hot` gives its output within 10% of its ratio. At `ff_hot` every mirror misses. Elsewhere the PMOS mirrors meet 10%, except the ratio mirror at `tt_hot` (10.5%), while the NMOS mirrors miss at every corner.

## Testbench

`benches/mirror_match.sp` places all four cells in one deck at 1.2 V and solves a DC operating point.

- 300 pA is forced into each reference, from `VDD` into an NMOS reference and out of a PMOS reference to ground. The ratio mirrors get the same 300 pA, so their outputs should carry 600 pA and 1.2 nA.
- Each output is held by a voltage source at 0.6 V for NMOS and at VDD-0.6 V for PMOS (also 0.6 V at 1.2 V), and its current is read from that source.
- `S` and `B` are on ground for NMOS and on `VDD` for PMOS.

| Printed figure | Meaning |
|---|---|
| `n_bias_error_pct`, `p_bias_error_pct` | absolute error of `OUT` against 300 pA, in % |
| `n_ratio2_error_pct`, `p_ratio2_error_pct` | absolute error of `OUT` against 600 pA, in % |
| `n_ratio4_error_pct`, `p_ratio4_error_pct` | absolute error of `OUT2` against 1.2 nA, in % |
| `*_out_pa` | output current, in pA |
| `n_bias_vgs_mv`, `n_ratio_vgs_mv` | reference gate over source, in mV |
| `p_bias_vsg_mv`, `p_ratio_vsg_mv` | reference source over gate, in mV |

The PMOS voltage is printed as source over gate, so a reference that is on reads positive in both flavours. The six error figures have stretch rows in `signoff/lif.toml` (at most 10%). They are printed and gate nothing.

## Results

Every figure in this section comes from `taskset -c 6,7 signoff sim signoff/lif.toml mirror_match --corner NAME`, one run per corner, on the extracted netlists (the default, Magic RC extraction). All corners run at 1.2 V.

Output error against ratio, in %:

| Corner | n_bias | n_ratio2 | n_ratio4 | p_bias | p_ratio2 | p_ratio4 |
|---|---|---|---|---|---|---|
| typical | 58.9 | 112.9 | 112.9 | 0.33 | 1.16 | 1.16 |
| tt_cold | 35.6 | 68.1 | 68.1 | 0.28 | 0.85 | 0.85 |
| tt_hot | 431.1 | 847.5 | 847.5 | 1.81 | 10.5 | 10.5 |
| ss_cold | 29.0 | 55.5 | 55.5 | 0.21 | 0.62 | 0.62 |
| ss_hot | 90.3 | 210.0 | 210.0 | 0.71 | 2.82 | 2.82 |
| ff_cold | 101.1 | 148.2 | 148.2 | 0.46 | 1.69 | 1.69 |
| ff_hot | 2271.9 | 3493.6 | 3493.6 | 16.7 | 61.0 | 61.0 |

Output currents, in pA:

| Corner | n_bias | n_ratio `OUT` | n_ratio `OUT2` | p_bias | p_ratio `OUT` | p_ratio `OUT2` |
|---|---|---|---|---|---|---|
| typical | 476.83 | 1277.6 | 2555.3 | 301.00 | 606.94 | 1213.9 |
| tt_cold | 406.70 | 1008.8 | 2017.6 | 300.84 | 605.12 | 1210.2 |
| tt_hot | 1593.3 | 5684.8 | 11370 | 305.43 | 663.29 | 1326.6 |
| ss_cold | 386.88 | 932.78 | 1865.6 | 300.64 | 603.70 | 1207.4 |
| ss_hot | 570.97 | 1860.0 | 3720.0 | 302.13 | 616.92 | 1233.8 |
| ff_cold | 603.36 | 1489.4 | 2978.8 | 301.39 | 610.16 | 1220.3 |
| ff_hot | 7115.8 | 21562 | 43123 | 350.03 | 965.80 | 1931.6 |

Reference gate-source voltage, in mV (PMOS as source over gate):

| Corner | n_bias | n_ratio | p_bias | p_ratio |
|---|---|---|---|---|
| typical | 46.1 | 37.1 | 194.4 | 154.7 |
| tt_cold | 77.8 | 69.1 | 224.6 | 189.4 |
| tt_hot | 9.0 | 5.8 | 122.9 | 75.6 |
| ss_cold | 141.9 | 125.6 | 282.7 | 241.6 |
| ss_hot | 36.7 | 22.8 | 181.7 | 126.4 |
| ff_cold | 25.7 | 25.4 | 157.6 | 132.3 |
| ff_hot | 1.8 | 1.4 | 59.5 | 31.5 |

No reference goes negative. A diode-connected reference has its drain on its gate, so it cannot go below its source while it carries current. A reference that leaks too much shows instead as a gate-source voltage of only a few kT/q (1.4 mV to 9.0 mV for the NMOS at the hot corners).

One run of the bench at one corner takes 3.8 s to 4.5 s of wall time on two cores on the extracted netlists, and 0.7 s with `--schematic`.

## Checks

- **Schematic against extracted.** The same command with `--schematic` at `typical` gives 58.95, 113.02, 113.02, 0.34, 1.23 and 1.23% (extracted: 58.94, 112.94, 112.94, 0.33, 1.16 and 1.16%). Every output current agrees within 0.07%.
- **Ratio and sense.** At `typical` the PMOS ratio mirror gives 606.94 pA on `OUT` and 1213.9 pA on `OUT2`, against 2 × 300 pA and 4 × 300 pA. Swapped outputs or a lost factor of 2 would read 50% or 100% off. `OUT2` is twice `OUT` in every run of both flavours, which the equal fingers at equal drain voltage require.
- **Single device at `ss_cold`.** A plain ngspice run of one sg13_lv_nmos (W 0.5 um, L 2 um, 2 fingers, `mos_ss`, 0 °C) with its gate at the bench's 141.87 mV carries 299.98 pA with its drain on its gate and 386.85 pA with its drain at 0.6 V. The bench prints 386.88 pA for the `mirror_n_bias` output at that corner.

## Why the mirrors miss

`benches/mirror_off_current.sp` holds each reference device alone, with its gate on its source and its drain at the working voltage of 0.6 V (NMOS) or VDD-0.6 V (PMOS), and prints its drain current. It also prints the NMOS current at 0.6 V over the current at 0.15 V, which is the drain dependence at zero gate drive. The deck has no `[[bench]]` entry. It was run with ngspice-45 and the kit's `.spiceinit`, one run per corner, with `.lib cornerMOSlv.lib mos_tt` (or `mos_ss`, `mos_ff`), the corner's `.temp` and `.param vdd=1.2` put ahead of the deck's body.

| Corner | n_bias off (pA) | n_ratio off (pA) | p_bias off (pA) | p_ratio off (pA) | n_bias 0.6 V / 0.15 V | n_ratio 0.6 V / 0.15 V |
|---|---|---|---|---|---|---|
| typical | 108.1 | 198.0 | 0.73 | 2.66 | 1.25 | 1.45 |
| tt_cold | 26.0 | 46.1 | 0.20 | 0.62 | 1.26 | 1.46 |
| tt_hot | 1253 | 2436 | 13.7 | 50.2 | 1.25 | 1.44 |
| ss_cold | 2.52 | 5.80 | 0.037 | 0.118 | 1.27 | 1.48 |
| ss_hot | 212.2 | 506.5 | 3.90 | 14.5 | 1.25 | 1.45 |
| ff_cold | 243.1 | 309.2 | 1.53 | 3.95 | 1.25 | 1.45 |
| ff_hot | 6785 | 10382 | 75.6 | 217.7 | 1.24 | 1.42 |

The deck prints the same ratio for the PMOS devices. At zero gate drive it is not the PMOS operating point, so it is not used here.

Two effects add up.

**Drain dependence (NMOS, every corner).** In subthreshold the sg13_lv_nmos current rises by about 25% (L 2 um) and 45% (L 1 um) when the drain goes from 0.15 V to 0.6 V. The reference runs with its drain at its own gate voltage and the outputs at 0.6 V, so the outputs carry that much more. At `ss_cold` the reference is saturated (141.9 mV, about 6 kT/q) and its off current is only 2.5 pA, yet `mirror_n_bias` is 29% high. The single-device run above gives the same 29% from the drain voltage alone. This is why the NMOS mirrors miss at the cold corners too.

**Off current (hot corners, both flavours).** When the reference's zero-drive current comes close to 300 pA, the diode reaches 300 pA with a drain voltage under about 4 kT/q. There its current is cut by the factor 1 - exp(-Vds / (kT/q)), which the saturated outputs do not share.

- At `ff_hot` (kT/q = 30.9 mV) the PMOS bias reference sits at 59.5 mV. The factor is 0.854, which predicts 17.0% against the printed 16.7%. The PMOS ratio reference sits at 31.5 mV, so the factor is 0.640 and predicts 56%, against 61% printed. The difference is drain dependence.
- At `tt_hot` the PMOS ratio reference leaks 50.2 pA and its mirror misses at 10.5%, while the bias reference leaks 13.7 pA and meets at 1.81%.
- The NMOS references leak 212 pA to 10.4 nA at the hot corners, near or above the 300 pA they are fed. At `ff_hot` they settle at 1.8 mV and 1.4 mV, and each output carries about its own off current (`mirror_n_bias` 7116 pA against 6785 pA off).

## NMOS sizing study

To find out whether another NMOS size would mirror 300 pA, `benches/mirror_sizing.sh RUN_FOLDER` runs `benches/mirror_sizing.sp` on the schematic at every corner. It sweeps the finger width (0.15, 0.25, 0.5 and 1 um, two fingers per device) and the length (0.13 um to 10 um), with the output at 0.6 V as in the bench. For each size it also prints the current of a second output at 0.15 V, the off current at zero gate drive, and the error of a copy whose output drain is held at the reference's own voltage. The figures below come from that deck. The best sizes near the minimum length come from two more runs of the same deck with finer `set fingers` and `set lengths` lists.

| Size (finger x L, um) | typical | tt_cold | tt_hot | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| 0.19 x 0.13 (least worst case) | 64.3 | 57.3 | 89.1 | 38.5 | 58.4 | 75.7 | 236.3 |
| 0.15 x 0.13 | 54.7 | 48.4 | 80.1 | 32.2 | 49.9 | 65.5 | 276.7 |
| 0.15 x 10 | 19.7 | 9.9 | 163.5 | 7.8 | 25.8 | 55.5 | 1042.2 |
| 0.25 x 2 (`mirror_n_bias`) | 58.9 | 35.6 | 431.1 | 29.0 | 90.3 | 101.1 | 2271.9 |

No NMOS size reaches 10% at any hot corner, and only 0.15 x 10 reaches it at the two cold corners.

- At `ff_hot` the quietest size on the grid still carries 567 pA with its gate on its source, so no NMOS output can carry less than about 1.9 times the reference.
- Short devices leak least but gain 1.5 to 1.8 times from 0.15 V to 0.6 V of drain. Long devices gain only about 1.07 times, but they leak 3.1 nA at `ff_hot`.
- With the output drain held at the reference's voltage, every size matches within 0.03% at every corner, `ff_hot` included. The leakage therefore does not unbalance the devices by itself. It drives the diode below a few kT/q, and the drain voltage difference does the rest.

A 300 pA NMOS bias therefore needs its output drain held near the reference's voltage (a cascode, or the replica loop that the neuron's leak bias needs anyway), or the bias must be taken from PMOS. The stretch rows stay missed until the bias currents or the mirror sizes change.
