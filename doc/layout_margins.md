# Layout margins of the primitives

Sign-off's DRC run covers the kit's rules. Three layout properties are checked by our own code in `sugartile/checks`, run by `make layout-checks` (part of `make check`) on every built cell:

- guard ring closure: every NMOS sits inside a closed p+ ring and every PMOS inside a closed n+ ring, each a single loop of tie diffusion with Metal1 over it all the way round;
- LU.b: every part of an N+ area outside an N-well lies within 20 um of a substrate tie;
- wide-line spacing: 0.22 um on Metal1 beside a line wider than 0.3 um and 0.24 um on Metal2 to Metal5 beside a line wider than 0.39 um, both over a run above 1 um, 0.6 um where width and run pass 10 um, and 5 um on TopMetal2 beside a line wider than 5 um over a run above 50 um.

The planted fault `ring_side` deletes the right side of every ring. Extraction and LVS cannot see it, because the substrate and the well still connect the bodies, and the ring check fails every ringed cell (open by 1.39 um to 2.06 um).

## Margins

The figures below were printed by `make layout-checks` on the cells built from the commit that added this note. The ring margin is the narrowest ring width, the tie margin is 20 um less the farthest N+ point from a tie, and the spacing margin is the least space beside a wide line less the rule that applies.

| cell | ring width (um) | worst N+ to tie (um) | tie margin (um) | least space beside a wide line (um) | spacing margin (um) |
|---|---|---|---|---|---|
| `pair_n_leak` | 0.780 | 0.695 | 19.305 | 0.230 (Metal1) | 0.010 |
| `pair_n_wide` | 0.780 | 0.980 | 19.020 | 0.230 (Metal1) | 0.010 |
| `pair_p_leak` | 1.000 | no N+ | | 0.220 (Metal1) | 0.000 |
| `pair_p_wide` | 1.000 | no N+ | | 0.220 (Metal1) | 0.000 |
| `mirror_n_bias` | 0.780 | 0.695 | 19.305 | 0.230 (Metal1) | 0.010 |
| `mirror_n_ratio` | 0.780 | 0.730 | 19.270 | 0.230 (Metal1) | 0.010 |
| `mirror_p_bias` | 1.000 | no N+ | | 0.220 (Metal1) | 0.000 |
| `mirror_p_ratio` | 1.000 | no N+ | | 0.220 (Metal1) | 0.000 |
| `guard_ring_n` | 0.780 | 0.980 | 19.020 | 0.345 (Metal1) | 0.125 |
| `guard_ring_n_wide` | 0.780 | 0.980 | 19.020 | 0.230 (Metal1) | 0.010 |
| `guard_ring_p` | 1.000 | no N+ | | 0.355 (Metal1) | 0.135 |
| `guard_ring_p_wide` | 1.000 | no N+ | | 0.220 (Metal1) | 0.000 |
| `cmim_over_pair` | 0.780 | 0.980 | 19.020 | 0.230 (Metal1) | 0.010 |
| `cmim_plate_cfb` | no devices | no Activ | | none within 2 times the rule | |
| `cmim_plate_cmem` | no devices | no Activ | | none within 2 times the rule | |
| `strap_row_n` | strap, no ring | 1.480 | 18.520 | none within 2 times the rule | |
| `strap_row_n_long` | strap, no ring | 1.480 | 18.520 | 0.230 (Metal1) | 0.010 |
| `strap_row_p` | strap, no ring | no N+ | | none within 2 times the rule | |
| `strap_row_p_long` | strap, no ring | no N+ | | 0.220 (Metal1) | 0.000 |

The spacing margins of zero are intended. The rings and straps keep their Metal1 back to their inner contacts, and the tiler places the devices' wiring exactly M1_e (0.22 um) from that wide Metal1, which is the least that the rule allows. The kit's own DRC deck, run by sign-off, passes the same places. The ring sides are lengthened where needed so that the tap PCells keep their contact spacing at the corners, which leaves the n-channel cells 0.23 um.

The latch-up check does not read the two plate cells, because they draw no Activ, and it refuses a cell without that layer. The ring check reads only the ringed cells (`RINGED` in the catalogue). A strap row serves its device from one side, as the neuron's edge strap will, so it is not ringed.

## Hand checks

Each figure was compared once with a hand calculation on a small case from `tests/cases/make_check_cases.py`:

- an N+ corner 12 um and 16 um away from a tie corner is sqrt(12² + 16²) = 20.0 um from it, and the check gives 19.9999 um;
- a narrow line 0.73 um above the bottom of a 0.5 um wide line is 0.23 um from it, a margin of 0.01 um under the 0.22 um rule, which the check prints;
- a 6 um square ring with a 4.4 um hole is (6 - 4.4) / 2 = 0.8 um wide, and the check gives 0.800 um.
