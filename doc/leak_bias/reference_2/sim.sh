#!/usr/bin/env bash
# Runs one deck at one corner: sim.sh DECK CORNER [SEED]
# The corner's model and temperature lines are put after the deck's title line.
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
deck=$1
corner=$2
seed=${3:-}
case $corner in
    typical) section=tt; temp=27 ;;
    tt_cold) section=tt; temp=0 ;;
    tt_hot) section=tt; temp=85 ;;
    ss_cold) section=ss; temp=0 ;;
    ss_hot) section=ss; temp=85 ;;
    ff_cold) section=ff; temp=0 ;;
    ff_hot) section=ff; temp=85 ;;
    *) echo "unknown corner $corner" >&2; exit 1 ;;
esac
models=/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models
name=$(basename "$deck" .sp)_$corner
if [ -n "$seed" ]; then
    section=${section}_mismatch
    name=${name}_seed$seed
fi
folder=$here/run
mkdir -p "$folder"
if [ ! -f "$folder/.spiceinit" ]; then
    cp /opt/pdk/ihp-sg13g2/libs.tech/ngspice/.spiceinit "$folder/"
    echo "set num_threads=1" >> "$folder/.spiceinit"
fi
{
    echo "$(head -1 "$here/$deck") $corner${seed:+ seed $seed}"
    echo ".lib $models/cornerMOSlv.lib mos_$section"
    echo ".lib $models/cornerCAP.lib cap_typ"
    echo ".temp $temp"
    if [ -n "$seed" ]; then echo ".option seed=$seed"; fi
    sed 1d "$here/$deck"
} > "$folder/$name.sp"
cd "$folder"
PDK=ihp-sg13g2 ngspice -b "$name.sp" > "$name.log" 2>&1 || true
echo "$folder/$name.log"
