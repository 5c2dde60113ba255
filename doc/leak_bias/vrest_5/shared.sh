#!/usr/bin/env bash
# Ten neurons on a VREST that is not an ideal source stop at a spike edge unless the step is
# limited. Typical corner, one run per variant: resistance, method, step limit.
set -uo pipefail
cd "$(dirname "$0")"
mkdir -p run/shared_decks
for variant in "0.001 method=gear 5u" "10k method=gear 5u" "10k method=trap 5u" \
               "10k method=gear 50n" "10k method=gear_maxord=1 500n" "10k method=gear_maxord=1 50n" \
               "10k method=gear_maxord=1 20n" "10k method=trap 20n"; do
    read -r resistance method step <<< "$variant"
    name=shared_${resistance}_${method//[=_ ]/-}_$step
    sed -e "s/RSOURCE/$resistance/" -e "s/METHOD/${method//_/ }/" -e "s/MAXSTEP/$step/" shared.sp \
        > "run/shared_decks/$name.sp"
    echo "== $resistance ohm, ${method//_/ }, step at most $step"
    RUN=$name CORES="${CORES:-2}" ./corners.sh "run/shared_decks/$name.sp" typical | grep -E "reached_ms|second_spike|FAILED"
done
