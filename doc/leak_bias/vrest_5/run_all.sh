#!/usr/bin/env bash
# Reruns every figure of attempt 5 into run/ and tabulates it.
set -uo pipefail
cd "$(dirname "$0")"
root=$(cd ../../.. && pwd)

# NETLISTS
python3 gen_rail.py --cascode --m1-width 5u --m1-fingers 2 --bias-count 5 --bias-width 0.15u \
    --sink-width 1u --shift-count 4 --cascode-width 2u --cap-bias 6 --cap-rest 14 --cap-hold 8 \
    --clamp-width 1.5u --clamp-length 1u
(cd "$root" && python3 benches/make_rail_benches.py)

# BENCHES
mkdir -p run
for bench in dc pulse supply; do
    echo "== $bench"
    ./corners.sh "$bench.sp" | ./table.py | column -t | tee "run/$bench.table"
done

# WHY RUNS STOP
./stacks.sh | tee run/stacks.txt
./shared.sh | tee run/shared.txt
./chargers.sh | tee run/chargers.txt

# TEN NEURONS
# Every run goes on in segments after a stop; the check reruns the busy run with a shorter step.
python3 ten.py --cores "$(echo "${CORES:-2 3 4 5 6 7}" | tr ' ' ',')" | tee run/ten_segments.out
./nan.sh | tee run/nan.txt
for corner in typical tt_cold tt_hot ss_cold ss_hot ff_cold ff_hot; do
    echo "== $corner"
    (cd "$root" && python3 -m sugartile.crosstalk --folder "doc/leak_bias/vrest_5/run/ten_segments/$corner" \
        --stop 0.05 --start 0.001)
done 2>&1 | tee run/crosstalk_segments.txt
for corner in typical tt_cold ss_cold ff_cold ff_hot; do
    ./restart_check.py "$corner" busy "$(echo "${CORES:-2}" | cut -d' ' -f1)"
done | tee run/check.txt
python3 ten.py --cores "$(echo "${CORES:-2 3 4 5 6 7}" | tr ' ' ',')" --runs busy,alone --stop-ms 200 \
    typical tt_cold ff_cold ff_hot | tee run/ten_200ms.out
