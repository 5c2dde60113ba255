#!/usr/bin/env bash
# Reruns every figure of report.md into run/ and prints them
set -euo pipefail
cd "$(dirname "$0")"
corners="typical tt_cold tt_hot ss_cold ss_hot ff_cold ff_hot"

# DECKS AND CORNERS
jobs=()
for corner in $corners; do
    jobs+=("diode_char.sp $corner" "vbleak_loop_follower.sp $corner" "vbleak_loop_shift.sp $corner")
done
for corner in typical tt_hot ss_cold ff_hot; do
    jobs+=("mirror_ratio.sp $corner")
done
for corner in typical ss_cold ff_hot; do
    jobs+=("core_plain.sp $corner" "core_shifted.sp $corner" "core_raised.sp $corner")
done

# RUNS
# One ngspice per core, cores 2 to 4 only.
slot=0
for job in "${jobs[@]}"; do
    read -r deck corner <<< "$job"
    taskset -c $((2 + slot)) ./sim.sh "$deck" "$corner" > /dev/null &
    slot=$(( (slot + 1) % 3 ))
    if [ "$slot" -eq 0 ]; then wait; fi
done
wait

# FIGURES
for job in "${jobs[@]}"; do
    read -r deck corner <<< "$job"
    log=run/$(basename "$deck" .sp)_$corner.log
    echo "== $deck $corner"
    grep -E '^(ib|off_pA|L |isf|K )' "$log" || echo "no figures, see $log"
done
