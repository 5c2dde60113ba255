#!/usr/bin/env bash
# The hand model at typical on the schematic: ./run.sh PERIOD_MS, with the period that the energy
# bench prints at typical.
set -euo pipefail
cd "$(dirname "$0")"
mkdir -p run
models=/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models
cp /opt/pdk/ihp-sg13g2/libs.tech/ngspice/.spiceinit run/
echo "set num_threads=1" >> run/.spiceinit
cp ../leak_bias/vrest_5/lif.spice run/
{
    echo "$(head -1 hand.sp) typical"
    echo ".lib $models/cornerMOSlv.lib mos_tt"
    echo ".lib $models/cornerCAP.lib cap_typ"
    echo ".temp 27"
    echo ".param vdd=1.2"
    echo ".include lif.spice"
    sed 1d hand.sp
} > run/hand.sp
(cd run && PDK=ihp-sg13g2 taskset -c "${CORE:-2}" ngspice -b hand.sp > hand.log 2>&1)
./hand.py "$1" run/hand.txt
