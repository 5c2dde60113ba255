# Layout margins of the primitives

Sign-off's DRC run covers the kit's rules. Guard ring closure is checked by our own code in `sugartile/checks`, run by `make layout-checks` (part of `make check`). Every NMOS must sit inside a closed p+ ring and every PMOS inside a closed n+ ring, each a single loop of tie diffusion with Metal1 over it all the way round. LU.b and the wide-line spacing rules are in the kit's DRC deck, which sign-off runs on every cell, so we keep no check of our own for them.

The planted fault `ring_side` deletes the right side of every ring. Sign-off's extraction and LVS cannot see it, because the substrate and the well still connect the bodies, and the ring check fails every ringed cell (open by 1.39 um to 2.06 um). Our run of the kit's KLayout LVS deck also fails the 13 ringed cells, because the tie's area and perimeter no longer match the ring in the LVS view.

## Footprint

`python3 -m sugartile.checks.footprint FILE.gds` prints the top cell's bounding box, its drawn MIM area and their ratio, which the specification holds to 1.25 for the neuron. It fails on a file with no MIM shape and on a missing or unreadable GDS. On `cmim_plate_cmem` it reads 6903.08 um² over 6658.58 um² (1.0367), the same ratio as a hand calculation from the plate sides (117.2 um by 58.9 um over two plates of 57.7 um). Sign-off runs it on the neuron as the `footprint` bench, where it reads 1.0708 (the datasheet gives the hand calculation).

## Margins

The figures below were printed by `make layout-checks` on the cells built from the commit that added this note. The ring margin is the narrowest ring width.

| cell | ring width (um) |
|---|---|
| `pair_n_leak` | 0.780 |
| `pair_n_wide` | 0.780 |
| `pair_p_leak` | 1.000 |
| `pair_p_wide` | 1.000 |
| `mirror_n_bias` | 0.780 |
| `mirror_n_ratio` | 0.780 |
| `mirror_p_bias` | 1.000 |
| `mirror_p_ratio` | 1.000 |
| `guard_ring_n` | 0.780 |
| `guard_ring_n_wide` | 0.780 |
| `guard_ring_p` | 1.000 |
| `guard_ring_p_wide` | 1.000 |
| `cmim_over_pair` | 0.780 |
| `cmim_plate_cfb` | no devices |
| `cmim_plate_cmem` | no devices |
| `strap_row_n` | strap, no ring |
| `strap_row_n_long` | strap, no ring |
| `strap_row_p` | strap, no ring |
| `strap_row_p_long` | strap, no ring |

The ring check reads only the ringed cells (`RINGED` in the catalogue). A strap row serves its device from one side, as the neuron's edge strap will, so it is not ringed.

## Hand checks

The ring width was compared once with a hand calculation on a small case from `tests/cases/make_check_cases.py`. A 6 um square ring with a 4.4 um hole is (6 - 4.4) / 2 = 0.8 um wide, and the check gives 0.800 um.
