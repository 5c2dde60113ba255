#!/usr/bin/env bash
# Runs one deck at the seven corners on the cores in CORES (default 2 to 7): ./corners.sh DECK [CORNER...]
# Each corner runs in its own folder under run/DECK/, with leak_bias.spice and lif.spice beside it.
set -uo pipefail
here=$(cd "$(dirname "$0")" && pwd)
deck=$(cd "$(dirname "$1")" && pwd)/$(basename "$1")
shift
folder=$here/run/${RUN:-$(basename "$deck" .sp)}
mkdir -p "$folder"
models=/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models
all="typical:tt:27:typ tt_cold:tt:0:typ tt_hot:tt:85:typ ss_cold:ss:0:wcs ss_hot:ss:85:wcs ff_cold:ff:0:bcs ff_hot:ff:85:bcs"
wanted=${*:-typical tt_cold tt_hot ss_cold ss_hot ff_cold ff_hot}
cd "$folder"
names=()
for corner in $all; do
    IFS=: read -r name section temp cap <<< "$corner"
    [[ " $wanted " == *" $name "* ]] || continue
    mkdir -p "$name"
    cp /opt/pdk/ihp-sg13g2/libs.tech/ngspice/.spiceinit "$name/"
    echo "set num_threads=1" >> "$name/.spiceinit"
    cp "$here/leak_bias.spice" "$here/../vrest_5/lif.spice" "$name/"
    {
        echo "$(head -1 "$deck") $name"
        echo ".lib $models/cornerMOSlv.lib mos_${MOS_SUFFIX:-$section}"
        echo ".lib $models/cornerCAP.lib cap_$cap"
        echo ".temp $temp"
        echo ".param vdd=1.2 seed=${SEED:-1}"
        echo ".include leak_bias.spice"
        echo ".include lif.spice"
        sed 1d "$deck"
    } > "$name/run.sp"
    names+=("$name")
done
cores=(${CORES:-2 3 4 5 6 7})
i=0
for name in "${names[@]}"; do
    core=${cores[$((i % ${#cores[@]}))]}
    ( cd "$name" && PDK=ihp-sg13g2 taskset -c "$core" ngspice -b run.sp > ../"$name.log" 2>&1; echo $? > ../"$name.rc" ) &
    i=$((i + 1))
    if (( i % ${#cores[@]} == 0 )); then wait; fi
done
wait
for name in "${names[@]}"; do
    rc=$(cat "$name.rc")
    if [[ $rc != 0 ]] || grep -qiE "timestep too small|run ended early|doAnalyses: TRAN" "$name.log"; then
        echo "$name FAILED (rc $rc), see $folder/$name.log"
    fi
    grep -E '^[a-z_0-9]+ += ' "$name.log" | sed "s/^/$name /"
done
