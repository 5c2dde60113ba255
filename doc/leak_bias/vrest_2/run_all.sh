#!/usr/bin/env bash
# Runs every bench of the VREST rail at the seven corners and tabulates the figures.
set -uo pipefail
cd "$(dirname "$0")"

# NETLISTS
python3 gen_rail.py --cascode --m1-width 5u --m1-fingers 2 --sink-width 1u --shift-count 16 \
    --cascode-width 2u --cap-bias 6 --cap-top 6 --cap-rest 14 --cap-ib 20
python3 gen_neurons.py

# BENCHES
for bench in dc step neurons_1 neurons_10; do
    echo "== $bench"
    ./corners.sh "$bench.sp" | ./table.py | column -t | tee "run/$bench.table"
done
