# Refractory time and adaptation, attempt 1

Both rows are stretch rows. This note records the first of the three attempts that the plan allows before a row is recorded as out of reach. Every figure is from the schematic, made by `taskset -c 0,1 signoff sim signoff/lif.toml BENCH --schematic --corner NAME` with the benches `benches/refractory.sp` and `benches/adaptation.sp`, on the circuit and `lif.json` of the commit that added this note (`VRFR` = `VADP` = 0 V).

## Circuit

After a spike the refractory node holds the reset (W 2 um, L 1 um) on, and the adaptation node holds the adaptation sink on. Each node is charged through an NMOS diode (W 0.15 um, L 2 um, drain and gate on `SPIKE`) during the spike, to about 0.82 V to 0.88 V. Each is discharged by an NMOS on its bias (`VRFR`, `VADP`), by the gate tunnelling of the device it drives, and by the charging diode itself, which conducts backwards in subthreshold once `SPIKE` has returned to 0 V.

## Benches

- `refractory`: a 10 nA step from rest fires the neuron twice. The interval between the spikes is one hold plus one charge from rest, and the charge is taken as the latency of the first spike. The figure `time_ms` is the interval less that latency.
- `adaptation`: 500 pA for 500 ms. The figure `ratio` is the last interspike interval over the first.
- Both set `VBLEAK` with the bench's own replica at 300 pA, as the binding benches do, and neither forces a node. Both use Gear integration with `reltol=1e-3`, because with the default options the kit's models ended the adaptation run with a time step too small at a spike edge.

## Results

| corner | hold (ms) | peak refractory node (V) | ratio | first interval (ms) | last interval (ms) |
|---|---|---|---|---|---|
| typical | 0.126 | 0.867 | 1.000 | 18.19 | 18.19 |
| tt_cold | 0.427 | 0.858 | no value | | |
| tt_hot | 0.015 | 0.879 | 1.000 | 16.03 | 16.03 |
| ss_cold | 4.577 | 0.826 | 1.000 | 28.33 | 28.32 |
| ss_hot | 0.097 | 0.858 | 0.999 | 20.08 | 20.06 |
| ff_cold | 0.038 | 0.879 | 1.000 | 15.38 | 15.38 |
| ff_hot | -0.026 | 0.870 | 0.036 | 454.4 | 16.15 |
| row | 1.4 to 2.6 | | at least 1.5 | | |

Both rows are missed at every corner.

- At tt_cold the adaptation run stopped at 99 ms with a time step too small at a spike edge, so the row has no value there.
- The negative hold at ff_hot means the second spike came sooner than the first one's latency. The membrane does not return all the way to `VREST` after a short hold, so the bench's subtraction of the latency overstates the charge time there.
- The first interval of 454 ms at ff_hot has not been explained yet.

## Analysis

The hold is set by leakage, not by a reference. The refractory node holds the reset gate, about 17 fF. For a hold of 2 ms from 0.86 V down to where the reset lets go (about 0.35 V), the node may lose only about 17 fF × 0.5 V / 2 ms ≈ 4 pA. The measured holds imply 2 pA at ss_cold and about 0.6 nA at tt_hot, a spread of about 300 times over the corners, against the ±30% that the row allows. The terms are the reset's gate tunnelling, the discharger's off current at `VRFR` = 0 V and the charging diode's backward subthreshold current, and all three grow steeply with temperature.

Adaptation does not accumulate. The adaptation node is pumped to 0.92 V to 1.06 V at every spike, but it falls back to near 0 V within the interspike interval of 15 ms to 28 ms through the same paths, so every interval starts from the same state and the ratio stays at 1.

## Attempts 2 and 3

- Make the discharge current-referenced and dominant: drive `VRFR` (and `VADP`) from a replica at a reference current well above the leakage at the hot corners (tens of picoamps), and raise the node capacitance to match (a longer reset, within the rest budget, or part of `Cfb`'s spare area as MIM) so that 2 ms needs that current.
- Stop the backward conduction of the charging diodes once `SPIKE` falls. One candidate is a PMOS charger whose own n-well sits on `SPIKE` and whose gate is on the first inverter's output. At rest its gate is then 1.2 V above its source and its well has no junction to `VDD`, which was what lifted the nodes with the first PMOS charger.
- For adaptation, pump a fixed charge per spike onto a node that leaks over hundreds of milliseconds, with the sink's gate area sized for that time constant.
