#!/usr/bin/env bash
# Runs benches/mirror_sizing.sp at every corner on the schematic: benches/mirror_sizing.sh RUN_FOLDER
set -euo pipefail
deck=$(cd "$(dirname "$0")" && pwd)/mirror_sizing.sp
folder=${1:?usage: benches/mirror_sizing.sh RUN_FOLDER}
mkdir -p "$folder"
cd "$folder"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" .
export PDK=ihp-sg13g2 OMP_NUM_THREADS=1

for corner in typical:tt:27 tt_cold:tt:0 tt_hot:tt:85 ss_cold:ss:0 ss_hot:ss:85 ff_cold:ff:0 ff_hot:ff:85; do
    IFS=: read -r name section temp <<< "$corner"
    {
        echo "mirror_sizing $name"
        echo ".lib cornerMOSlv.lib mos_$section"
        echo ".temp $temp"
        sed 1d "$deck"
    } > "$name.sp"
    ngspice -b "$name.sp" > "$name.log" 2>&1
    grep '^ROW' "$name.log" | sed "s/^ROW/$name/" > "$name.rows"
    if [ ! -s "$name.rows" ]; then
        echo "mirror_sizing: no rows at $name, see $folder/$name.log" >&2
        exit 1
    fi
done
