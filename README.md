# sugartile

`sugartile` is a Python library that designs silicon neurons and their synapse columns on IHP SG13G2 at 1.2 V. It uses three devices only (`sg13_lv_nmos`, `sg13_lv_pmos` and `cap_cmim`) with the kit's `ptap1` and `ntap1` ties. Each cell is described once, and from that description the library writes its SPICE netlist and tiles its GDS. Device geometry comes from the kit's SG13_dev PCells, run inside `klayout -zz -r scripts/tile.py`. The tiler places them and draws the wiring, vias, wells, rings and port labels between them.

Release 0.1 is five primitives and an Axon-Hillock LIF neuron. The five primitives (`pair`, `mirror`, `guard_ring`, `cmim_plate` and `strap_row`) are built. The neuron `lif` is drawn under its plates, and its benches in `benches/` run on the extracted layout at every corner. The bias cell `leak_bias` (`sugartile/bias/`) makes `VREST`, `VBLEAK` and `VRFR` from `VDD` alone; it is drawn, and the rheobase, trip, kick and rest benches run the extracted neuron on the extracted cell, with only `VDD` and the input ideal. The firing, refractory, adaptation, f-I and energy benches still bias the neuron with sources and replicas, an open item of `signoff/pending`.

## Use

```python
import sugartile

pair = sugartile.Pair("my_pair", flavour="nmos", w=4.0, l=0.5, fingers=4)
pair.write_spice("build/spice/my_pair.spice")
pair.write_gds("build/gds/my_pair.gds")

mirror = sugartile.Mirror("my_mirror", flavour="pmos", w=1.0, l=1.0, fingers=2, ratios=[2, 4])
print(mirror.spice())
```

Sizes are in um. `w` is the total width of one device and `fingers` its finger count, which must be even so that both ends of the row are source. A bad parameter raises `sugartile.DesignError` before any file is written.

| cell | parameters | ports |
|---|---|---|
| `Pair` | `flavour`, `w`, `l`, `fingers` | `DA DB GA GB S B` |
| `Mirror` | `flavour`, `w`, `l`, `fingers` of the reference, `ratios` of the outputs | `IREF OUT [OUT2 ...] S B` |
| `GuardRing` | `flavour`, `width`, `height` of the guarded region, optional `guarded` device (`w`, `l`, `fingers`) | `RING`, with `D G S` for a guarded device |
| `CmimPlate` | `width`, `height` of the area on Metal5, `columns`, `rows` of equal plates | `TOP BOT` |
| `StrapRow` | `flavour`, `length`, optional `served` device beside it (`w`, `l`, `fingers`) | `STRAP`, with `D G S` for a served device |
| `LeakBias` | `rfr_pairs` (the `VRFR` loop's feed in 48ths of the core current, 3), `feed_fingers` (the `VREST` rail's feeds in 24ths, 5), `rail_scale` (width of the rail's bias stack and follower, 4) | `VDD VSS VREST VBLEAK VRFR` |

The pair and the mirror take their body tie from a guard ring around them, so `B` is the ring. The plates leave everything under Metal5 free, so devices and their wiring on Metal1 to Metal4 can sit below them (the sign-off cell `cmim_over_pair` is a pair under two plates). A plate is at most 8 pF, which at 1.5 fF/um2 binds before the kit's 5625 um2 plate area.

## Build and check

```
make          # netlists and GDS of every catalogue cell into build/, then the sign-off run
make check    # unit tests, our layout checks, the kit's LVS deck and the whole sign-off run
make klayout-lvs   # the kit's KLayout LVS deck on every drawn cell, one line per cell
```

`PDK_ROOT` must point at the folder that holds `ihp-sg13g2`. The sign-off cells are listed in `sugartile/catalogue.py` and in `signoff/lif.toml`.

## Tools

The project needs KLayout, Magic, Netgen, ngspice and the machine's sign-off command `signoff`. `signoff run signoff/lif.toml` runs the kit's DRC deck, LVS, RC extraction and our benches at every corner. Only a run whose last line is `SIGNOFF PASS` is signed off. A row of `signoff/pending` under `lif` that is still open turns the last line into `SIGNOFF OPEN`. The rows under `release-0.1` and later list parts of a release that are not built yet (the benches still off the bias cell, the behavioural model) and stretch rows that are missed, which `signoff run signoff/lif.toml` does not judge, and no release is cut while any of them stays.

Sign-off matches layouts with Magic and Netgen. The specification also names the kit's KLayout LVS deck, which sign-off does not run on our cells, so `make klayout-lvs` runs it (`run_lvs.py` under `$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs`) on each drawn cell against `build/lvs/CELL.cdl`. That view is written from the same description as the simulation netlist, in the form that the deck reads: `M` lines with the total width, each row's two dummy fingers as devices with gate, source and drain on the row's source, each `ptap1` or `ntap1` tie as a device from its pin to the bulk net under it with the area and perimeter of its diffusion (from the tiler's record of the ring or strap), and `C` lines for the plates. The command fails on any mismatch and on a run that stops or gives no verdict. This stand-in keeps the `tool:` row `release-0.1:lvs:kit_deck` open in `signoff/pending`.

## Measurements of the drawn neuron

- `python3 -m sugartile.checks.footprint build/gds/lif.gds` prints the bounding box, the drawn MIM area and their ratio. Sign-off runs it as the `footprint` bench.
- `make handvalues` (part of `make check`, after sign-off) compares four figures of the sign-off run at the typical corner with hand values from `python3 -m sugartile.sizing lif`: the mean kick with VDD·Cfb/(Cmem+Cfb) (109.1 mV), within 0.80 to 1.02 of it; ½·C·VDD² (7.2 pJ) with C summed from the `cap_cmim` devices between the membrane (`IIN`) and `VSS` in the extracted netlist, within 0.90 to 1.10; the firing bench's crowbar current with the first inverter's peak current below its trip level in a DC sweep (85.3 nA), within 0.80 to 1.25; and the refractory bench's hold with the drawn hold plate integrated over the refractory discharge's DC current from the node's extracted peak down to the reset's release level, within 0.80 to 1.25. Every band catches a factor of 2.
- `make picture` draws the layout pictures of the datasheet from the GDS.
- `benches/rail_pair.py` is the sign-off bench of two extracted neurons on one `VREST` rail. ngspice ends such runs at spike edges, so it runs each transient in segments with `sugartile.segments`, which starts each segment from the last accepted state of the one before, and reads the crosstalk figures with `python3 -m sugartile.crosstalk`.
- `doc/fi_plot.py` draws the datasheet's f-I curve from a sign-off run of the `fi` bench.
- `benches/rheobase.py` is the rheobase bench on the two extracted cells: the onset is swept with the rails held at the cell's operating point, and both confirmations run on the cell in segments from that point. `benches/segmented.py BENCH` runs a transient deck of `benches/` in segments and measures the joined waveforms with the deck's own control lines (`sugartile.segdeck`); the kick bench runs that way.

## Documents

- `doc/design_review.rst`: the review of the plan, with the test or run that covers each finding.
- `doc/mirror_match.md`: the mirrors at 300 pA over the corners.
- `doc/lif_datasheet.md`: the neuron's pins, default biases, sizes, layout and figures at every corner, after extraction and on the schematic, with its f-I curve and energy per spike.
- `doc/energy.md`: the energy per spike, its hand model and the attempts at the 10 pJ row.
- `doc/bias_study.md` and `doc/refractory_adaptation.md`: the leak bias study and the attempts at the refractory and adaptation rows.
- `doc/layout_margins.md`: the guard ring check and its margins, and the footprint measurement.
- `doc/klayout_lvs.md`: the kit's KLayout LVS deck on our cells.
- `doc/leak_bias.md`: the bias cell, from the study on the schematic to the drawn cell, with the decks of each attempt in `doc/leak_bias/`.
