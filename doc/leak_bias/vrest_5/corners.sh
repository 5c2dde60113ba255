#!/usr/bin/env bash
# Runs one deck at the seven corners, one per core on cores 2 to 7: ./corners.sh DECK [CORNER...]
# Each corner runs in its own folder, because the ten-neuron deck writes its waveforms there.
set -uo pipefail
here=$(cd "$(dirname "$0")" && pwd)
deck=$(cd "$(dirname "$1")" && pwd)/$(basename "$1")
shift
bench=$(basename "$deck" .sp)
folder=$here/run/${RUN:-$bench}
mkdir -p "$folder"
cp /opt/pdk/ihp-sg13g2/libs.tech/ngspice/.spiceinit "$folder/"
echo "set num_threads=1" >> "$folder/.spiceinit"
cp "${RAIL:-$here/vrest_rail.spice}" "$folder/vrest_rail.spice"
cp "${LIF:-$here/lif.spice}" "$folder/lif.spice"
models=/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models

# The MIM corner follows the transistors, as in the neuron's own benches.
all="typical:tt:27:typ tt_cold:tt:0:typ tt_hot:tt:85:typ ss_cold:ss:0:wcs ss_hot:ss:85:wcs ff_cold:ff:0:bcs ff_hot:ff:85:bcs"
wanted=${*:-typical tt_cold tt_hot ss_cold ss_hot ff_cold ff_hot}

# CORNER DECKS
cd "$folder"
jobs_list=()
for corner in $all; do
    IFS=: read -r name section temp cap <<< "$corner"
    [[ " $wanted " == *" $name "* ]] || continue
    mkdir -p "$name"
    cp .spiceinit vrest_rail.spice lif.spice "$name/"
    {
        echo "$(head -1 "$deck") $name"
        echo ".lib $models/cornerMOSlv.lib mos_$section"
        echo ".lib $models/cornerCAP.lib cap_$cap"
        echo ".temp $temp"
        echo ".param vdd=1.2"
        echo ".include vrest_rail.spice"
        echo ".include lif.spice"
        sed 1d "$deck"
    } > "$name/run.sp"
    jobs_list+=("$name")
done

# RUNS
cores=(${CORES:-2 3 4 5 6 7})
i=0
for name in "${jobs_list[@]}"; do
    core=${cores[$((i % ${#cores[@]}))]}
    ( cd "$name" && PDK=ihp-sg13g2 taskset -c "$core" ngspice -b run.sp > ../"$name.log" 2>&1; echo $? > ../"$name.rc" ) &
    i=$((i + 1))
    if (( i % ${#cores[@]} == 0 )); then wait; fi
done
wait

# RESULTS
for name in "${jobs_list[@]}"; do
    rc=$(cat "$name.rc")
    if [[ $rc != 0 ]] || grep -qiE "timestep too small|run ended early|doAnalyses: TRAN" "$name.log"; then
        echo "$name FAILED (rc $rc), see $folder/$name.log"
    fi
    grep -E '^[a-z_0-9]+ += ' "$name.log" | sed "s/^/$name /"
done
