# The kit's KLayout LVS deck on our cells

Sign-off matches our layouts with Magic and Netgen. The kit's own KLayout LVS deck, which the specification names, is run by `make klayout-lvs` on every drawn cell. The item stays open in `signoff/pending` as the `tool:` row `release-0.1:lvs:kit_deck`, because sign-off does not run that deck, and our run stands in for it.

## The LVS view

The deck reads `M`, `C`, `R`, `Q`, `L` and `D` lines only, so our simulation netlist (which calls the kit's models as `X` lines) reads as an empty circuit. The netlister therefore writes a second view, `build/lvs/CELL.cdl`, from the same description:

- one `M` line per transistor, with `w` the total width and the exact `l` (the deck does not read `ng`);
- two dummy fingers per device row, each with gate, source and drain on the row's source net and its bulk on the net under the tie, as the row arrangement draws them;
- one `R` line per `ptap1` or `ntap1` tie, from the tie's pin to the bulk net under it, with `A` and `P` of the tie diffusion;
- one `C` line per `cap_cmim` plate, with `w`, `l` and `m=1`.

The deck extracts each tie as a device between its pin and the bulk, and it compares `A` and `P` exactly. The tiler records each tie it draws (a ring's inner width, height and thickness, or a strap's length and thickness) in `build/gds/CELL.ties.json`, and the view computes the sizes from that record, never from the GDS. A ring of inner sides W and H and thickness t has

A = (W + 2t)(H + 2t) − WH and P = 2(W + 2t + H + 2t) + 2(W + H),

because its diffusion is a frame and the deck counts the inner edge too. For `pair_n_wide` (W = H = 5.74 um, t = 0.78 um) this gives 20.3424 um² and 52.16 um, the figures that the deck extracted from the layout. A strap of length L and thickness t has A = Lt and P = 2(L + t), which gives 2.34 um² and 6.68 um for `strap_row_p`, again as extracted.

## Results

On the commit that added the view, `taskset -c 0,1 make klayout-lvs` matched all 19 drawn cells in 36 s (two runs at a time). With the neuron drawn, the same deck matched all 20 cells in 43 s (`python3 -m sugartile klayout-lvs --jobs 2` on the GDS and views of the neuron's first layout commit, under `taskset -c 6,7`). The neuron's view holds its eleven transistors with no dummies, its three plates, and one ring tie each for `VSS` and `VDD`. With the bias cell drawn the deck matches all 21 cells (`.ci/run` on commit 2c68c35); its view lists the 357 transistors, the ten dummy fingers of its mirror strands from the cell's `rows()`, its five plates and one ring tie each for `VSS` and `VDD`. The run folder of a cell is emptied before each run, because the deck appends to its log and a verdict left there by an earlier run would otherwise be read again.

The deck's behaviour, from the cases in `tests/test_klayout_lvs.py` on `pair_n_wide`:

| change to the view | verdict |
|---|---|
| none | match |
| one device 1 nm wider (4.001 um for 4 um) | mismatch |
| one device 0.1 pm wider | match (rounding) |
| tie area 0.01% high (20.3444 um² for 20.3424 um²) | mismatch |
| tie line left out | mismatch |
| GDS missing | fails before the deck runs |

The two dummy fingers of a row are combined by the deck into one device of twice the finger width, so one line per finger matches. No option of the deck removes the need for the dummy or the tie line.

The planted fault `plate_open` leaves the second column of `cmim_plate_cmem` and `cmim_over_pair` off the TopMetal1 joint. Sign-off runs it twice: against its own LVS, and as `plate_open_kit_deck` with `make klayout-lvs` as the command, which must print `cmim_plate_cmem  MISMATCH`. On a copy with the patch applied, `make klayout-lvs` reported both cells as mismatched and matched the other 17.

The fault `ring_side` deletes the right side of every guard ring. On a copy with its patch applied, `make klayout-lvs` reported the 13 ringed cells as mismatched, on the bulk net and the tie pin, because the open ring's diffusion no longer has the area and perimeter of the closed ring in the view. The plate and strap cells matched. Sign-off runs this fault against the ring check only.
