#!/usr/bin/env bash
# One neuron at 5 nA for 8 ms at typical on rails that differ only in the number of devices in
# their stacks. A run that stops prints reached_ms under 8.
set -uo pipefail
cd "$(dirname "$0")"
mkdir -p run/stacks
for variant in "16 16" "16 4" "8 4" "5 4" "4 4"; do
    read -r bias shift <<< "$variant"
    rail=run/stacks/rail_${bias}_${shift}.spice
    python3 gen_rail.py --cascode --m1-width 5u --m1-fingers 2 --bias-count "$bias" --bias-width 0.15u \
        --sink-width 1u --shift-count "$shift" --cascode-width 2u --cap-bias 6 --cap-rest 14 --cap-hold 8 \
        --clamp-width 1.5u --clamp-length 1u --output "$rail"
    echo "== bias and pull-down stacks of $bias, level shift of $shift"
    RUN=one_${bias}_${shift} RAIL=$PWD/$rail CORES="${CORES:-2}" ./corners.sh one.sp typical | grep -E "reached_ms|FAILED"
done
