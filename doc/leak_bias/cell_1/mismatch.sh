#!/usr/bin/env bash
# 40 mismatch samples at typical (seeds 1 to 40), then their mean, sigma and range.
set -uo pipefail
cd "$(dirname "$0")"
mkdir -p run/mismatch_decks
for seed in $(seq 1 40); do
    sed "s/SEED/$seed/" mismatch.sp > run/mismatch_decks/seed_$seed.sp
    RUN=mismatch_$seed MOS_SUFFIX=tt_mismatch CORES="${CORES:-2}" ./corners.sh run/mismatch_decks/seed_$seed.sp typical \
        | sed "s/^typical/seed_$seed/"
done | tee run/mismatch.txt | python3 -c '
import statistics, sys
values = {}
for line in sys.stdin:
    words = line.split()
    if len(words) == 4 and words[2] == "=":
        values.setdefault(words[1], []).append(float(words[3]))
    elif "FAILED" in line:
        print(line.rstrip())
for name, row in values.items():
    print(f"{name}: {len(row)} samples, mean {statistics.mean(row):.4g}, sigma {statistics.stdev(row):.4g}, "
          f"from {min(row):.4g} to {max(row):.4g}")
'
