#!/usr/bin/env bash
# Reruns the drawn cell's study figures that sign-off does not make: its netlists, and ten neurons on
# its schematic (../vrest_5/ten.py --drawn) with the crosstalk figures of each corner. The extracted
# figures of report.md come from a sign-off run, not from here.
set -uo pipefail
cd "$(dirname "$0")"
root=$(cd ../../.. && pwd)

# NETLISTS
python3 ../cell_1/gen_cell.py --rail-scale=4 --output leak_bias.spice
(cd "$root" && python3 -m sugartile netlist lif doc/leak_bias/cell_2/lif.spice)

# TEN NEURONS ON THE DRAWN CELL'S SCHEMATIC
# ss_cold is left out: its DC sweep of neuron 1's onset with the whole cell in it falls back to a
# transient operating point at every point and did not finish in an hour on the first cell.
corners="typical tt_cold tt_hot ss_hot ff_cold ff_hot"
python3 ../vrest_5/ten.py --drawn --cores "$(echo "${CORES:-2 3 4 5 6 7}" | tr ' ' ',')" $corners
for corner in $corners; do
    echo "== $corner"
    (cd "$root" && python3 -m sugartile.crosstalk --folder "doc/leak_bias/vrest_5/run/ten_drawn/$corner" \
        --stop 0.05 --start 0.001)
done 2>&1
