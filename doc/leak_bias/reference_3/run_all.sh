#!/usr/bin/env bash
# Reruns the figures of this folder's decks into run/ and writes figures.txt
set -euo pipefail
cd "$(dirname "$0")"

python3 - <<'PY' > figures.txt
import re
import statistics
import runpar

CORNERS = runpar.CORNERS
corner_decks = ["bench_dc.sp", "bench_startup_1us.sp", "bench_startup_10ms.sp", "bench_step.sp"]
jobs = [(deck, corner) for deck in corner_decks for corner in CORNERS]
jobs += [("bench_mismatch.sp", "typical", seed) for seed in range(1, 41)]
runpar.run(jobs)

# CORNER FIGURES
for deck in corner_decks:
    for corner in CORNERS:
        print("==", deck, corner)
        for line in runpar.log(deck, corner).splitlines():
            if re.match(r"^(core_na|nodes |startup |step )", line) or "rror" in line:
                print(line)

# MISMATCH STATISTICS
rows = []
for seed in range(1, 41):
    match = re.search(r"^mc (.*)$", runpar.log("bench_mismatch.sp", "typical", seed), re.M)
    fields = match.group(1).split()
    rows.append({fields[i]: float(fields[i + 1]) for i in range(0, len(fields), 2)})
print("== bench_mismatch.sp typical, 40 seeds")
for key in rows[0]:
    values = [row[key] for row in rows]
    mean = statistics.mean(values)
    print(f"{key} mean {mean:.4g} sigma {statistics.stdev(values):.4g} ({100 * statistics.stdev(values) / mean:.1f}%) "
          f"min {min(values):.4g} max {max(values):.4g}")
PY
echo "figures in figures.txt"
