#!/usr/bin/env bash
# Runs a neuron deck at every corner on the schematic: benches/lif_corners.sh DECK RUN_FOLDER
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
deck=$(cd "$(dirname "$1")" && pwd)/$(basename "$1")
folder=${2:?usage: benches/lif_corners.sh DECK RUN_FOLDER}
mkdir -p "$folder"
folder=$(cd "$folder" && pwd)
cd "$folder"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" .
# Left to itself ngspice evaluates the models on every core that it may use. Two such runs on two
# shared cores slowed each other down about a hundredfold.
echo "set num_threads=1" >> .spiceinit
export PDK=ihp-sg13g2
(cd "$root" && python3 -m sugartile netlist lif "$folder/lif.spice")

for corner in typical:tt:27:typ tt_cold:tt:0:typ tt_hot:tt:85:typ ss_cold:ss:0:wcs ss_hot:ss:85:wcs \
              ff_cold:ff:0:bcs ff_hot:ff:85:bcs; do
    IFS=: read -r name section temp cap <<< "$corner"
    {
        echo "$(head -1 "$deck") $name"
        echo ".lib cornerMOSlv.lib mos_$section"
        echo ".lib cornerCAP.lib cap_$cap"
        echo ".temp $temp"
        echo ".param vdd=1.2"
        echo ".include lif.spice"
        sed 1d "$deck"
    } > "$name.sp"
    /usr/bin/time -f "%U" -o "$name.cpu" ngspice -b "$name.sp" > "$name.log" 2>&1 || true
    echo "$name cpu_s = $(tail -1 "$name.cpu")"
    grep -E '^[a-z_0-9]+ += ' "$name.log" | sed "s/^/$name /"
    if grep -q "Timestep too small" "$name.log"; then
        echo "$name: time step too small, see $folder/$name.log"
    fi
done
