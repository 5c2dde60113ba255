#!/usr/bin/env bash
# Ten neurons on an ideal source behind 10 kOhm (shared.sp), trapezoidal at the default step limit,
# with copies of the neuron that lack one or both PMOS chargers from SPIKE, or that name their
# source and drain the other way round. Typical corner, 50 ms.
set -uo pipefail
cd "$(dirname "$0")"
mkdir -p run/chargers_decks
sed -e "s/RSOURCE/10k/" -e "s/METHOD/method=trap/" -e "s/MAXSTEP/5u/" -e "s/tran 0.5u 6m/tran 0.5u 50m/" \
    shared.sp > run/chargers_decks/shared_50ms.sp
for variant in whole no_refractory_charger no_adaptation_pump no_chargers swapped; do
    copy=run/chargers_decks/lif_$variant.spice
    case $variant in
        whole) cp lif.spice "$copy" ;;
        no_refractory_charger) sed '/^Xrfr_charge /d' lif.spice > "$copy" ;;
        no_adaptation_pump) sed '/^Xadp_pump /d' lif.spice > "$copy" ;;
        no_chargers) sed '/^Xrfr_charge /d; /^Xadp_pump /d' lif.spice > "$copy" ;;
        swapped) sed -e 's/^Xrfr_charge refractory fire_n SPIKE VDD/Xrfr_charge SPIKE fire_n refractory VDD/' \
                     -e 's/^Xadp_pump adaptation fire_n SPIKE VDD/Xadp_pump SPIKE fire_n adaptation VDD/' \
                     lif.spice > "$copy" ;;
    esac
    echo "== $variant"
    RUN=chargers_$variant LIF=$PWD/$copy CORES="${CORES:-2}" ./corners.sh run/chargers_decks/shared_50ms.sp typical \
        | grep -E "reached_ms|FAILED"
done
