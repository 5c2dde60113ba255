#!/usr/bin/env bash
# Adaptation attempt 3, first step on the schematic: the adaptation bench at the seven corners with
# the adaptation leak's gate VADP raised from 0 V, which weakens the leak that drains the node.
set -uo pipefail
cd "$(dirname "$0")"
root=$(cd ../../.. && pwd)
runner=$root/doc/leak_bias/vrest_5/corners.sh
mkdir -p run
: > run/empty.spice
for vadp in ${VADP:-0 0.05 0.1 0.15 0.2 0.3 0.4 0.5}; do
    sed "s/^Vadp vadp 0 0$/Vadp vadp 0 $vadp/" "$root/benches/adaptation.sp" > "run/adaptation_$vadp.sp"
    grep -q "^Vadp vadp 0 $vadp$" "run/adaptation_$vadp.sp" || { echo "VADP $vadp not written"; exit 1; }
    echo "== VADP $vadp V"
    RUN=adaptation_vadp_$vadp RAIL=$PWD/run/empty.spice LIF=$root/doc/leak_bias/vrest_5/lif.spice \
        CORES="${CORES:-1 2 3 4 5 6 7}" "$runner" "run/adaptation_$vadp.sp" | grep -E "FAILED|^[a-z_]+ (ratio|first_ms|last_ms|peak_adaptation_v) "
done
