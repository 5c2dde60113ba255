#!/usr/bin/env bash
# Reruns every figure of the cell's schematic study into run/ and tabulates it.
set -uo pipefail
cd "$(dirname "$0")"
table=../vrest_5/table.py

# NETLIST
python3 gen_cell.py

# CORNERS
mkdir -p run
./corners.sh dc.sp | "$table" | column -t | tee run/dc.table
./corners.sh startup_1us.sp | "$table" | column -t | tee run/startup_1us.table
./corners.sh startup_10ms.sp | "$table" | column -t | tee run/startup_10ms.table
./corners.sh refractory.sp | tee run/refractory.txt
./corners.sh rheobase.sp | tee run/rheobase.txt

# MISMATCH
./mismatch.sh | tee run/mismatch_summary.txt

# RUNS IN SEGMENTS
./segmented.py --cores "$(echo "${CORES:-2 3 4 5 6 7}" | tr ' ' ',')" | tee run/segmented.out
../vrest_5/ten.py --cell --cores "$(echo "${CORES:-2 3 4 5 6 7}" | tr ' ' ',')" | tee ../vrest_5/run/ten_cell.out
for corner in typical tt_cold tt_hot ss_hot ff_cold ff_hot; do
    echo "== $corner"
    (cd ../../.. && python3 -m sugartile.crosstalk --folder "doc/leak_bias/vrest_5/run/ten_cell/$corner" \
        --stop 0.05 --start 0.001)
done 2>&1 | tee ../vrest_5/run/crosstalk_cell.txt
# ss_cold's DC onset is wrong, so its rheobase is searched by 250 ms runs.
./segmented.py --probe 220,260,300,340 --cores "$(echo "${CORES:-2 3 4 5}" | tr ' ' ',')" ss_cold | tee run/probe_ss_cold.out
./segmented.py --probe 310,320,330 --cores "$(echo "${CORES:-2 3 4}" | tr ' ' ',')" ss_cold | tee run/probe_ss_cold_2.out
