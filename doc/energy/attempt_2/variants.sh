#!/usr/bin/env bash
# Energy attempt 2 on the schematic: the energy and trip benches at the seven corners on copies of the
# neuron with a longer first-inverter PMOS, a narrower second-inverter PMOS, or both.
set -uo pipefail
cd "$(dirname "$0")"
root=$(cd ../../.. && pwd)
runner=$root/doc/leak_bias/vrest_5/corners.sh
mkdir -p run
: > run/empty.spice
for variant in "base 8u 1.5u" "long 20u 1.5u" "narrow 8u 0.5u" "both 20u 0.5u"; do
    read -r name length width <<< "$variant"
    sed -e "s/^Xinv1_p fire_n IIN VDD VDD sg13_lv_pmos w=0.15u l=8u ng=1/Xinv1_p fire_n IIN VDD VDD sg13_lv_pmos w=0.15u l=$length ng=1/" \
        -e "s/^Xinv2_p SPIKE fire_n VDD VDD sg13_lv_pmos w=1.5u l=0.3u ng=1/Xinv2_p SPIKE fire_n VDD VDD sg13_lv_pmos w=$width l=0.3u ng=1/" \
        "$root/doc/leak_bias/vrest_5/lif.spice" > "run/lif_$name.spice"
    grep -q "l=$length " "run/lif_$name.spice" && grep -q "w=$width l=0.3u" "run/lif_$name.spice" || { echo "variant $name not written"; exit 1; }
    for bench in energy trip; do
        echo "== $name $bench"
        RUN=${name}_$bench RAIL=$PWD/run/empty.spice LIF=$PWD/run/lif_$name.spice CORES="${CORES:-1 2 3 4 5 6 7}" \
            "$runner" "$root/benches/$bench.sp" | grep -E "FAILED|per_spike_pj|level_mv"
    done
done
