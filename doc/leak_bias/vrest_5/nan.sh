#!/usr/bin/env bash
# What a stopped run leaves: ten neurons on the rail (ten_base.sp at typical's bias), nine at 5 nA and
# neuron 1 at 1 nA, one run with the settings of ten.py and no segments. After the stop every
# capacitor's current reads NaN, so the last Newton iterate holds NaN.
set -uo pipefail
cd "$(dirname "$0")"
mkdir -p run/nan
{
    echo "nan: a stopped ten-neuron run"
    echo ".param vbleak_v=0.230062 vrfr_v=0.200977"
    sed -e 1d -e '/^\.end$/d' ten_base.sp
    echo "Iin1 0 iin1 pwl(0 0 1m 0 1.001m 1n)"
    for index in 2 3 4 5 6 7 8 9 10; do echo "Iin$index 0 iin$index pwl(0 0 1m 0 1.001m 5n)"; done
    echo ".option klu abstol=1e-14 reltol=1e-4"
    echo ".control"
    echo "save v(vrest)"
    echo "tran 0.5u 50m 0 5u"
    echo "let reached_ms = time[length(time)-1]*1000"
    echo "print reached_ms"
    echo "show c : i > capacitors.txt"
    echo ".endc"
    echo ".end"
} > run/nan/nan.sp
RUN=nan CORES="${CORES:-2}" ./corners.sh run/nan/nan.sp typical
echo "capacitor currents that read NaN: $(grep -oi nan run/nan/typical/capacitors.txt | wc -l) of $(grep -o 'c\.x' run/nan/typical/capacitors.txt | wc -l)"
