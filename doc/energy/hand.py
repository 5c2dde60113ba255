#!/usr/bin/env python3
"""The energy per spike by hand, at typical on the neuron's schematic: the first inverter's current
from hand.sp's DC sweep integrated over the membrane's ramp at 1 nA, plus Cfb·VDD², plus the rest
current over one period. Usage: hand.py PERIOD_MS [run/hand.txt]"""
import sys

VDD = 1.2
C_MEMBRANE = 11e-12             # Cmem and Cfb, whose top plate sits at VSS during the ramp
C_FEEDBACK = 1e-12
INPUT = 1e-9


def main():
    period = float(sys.argv[1]) * 1e-3
    path = sys.argv[2] if len(sys.argv) > 2 else "run/hand.txt"
    with open(path) as handle:
        rows = [[float(word) for word in line.split()] for line in handle.readlines()[1:]]
    membrane, supply, node, _, into_rest, fire_n = zip(*rows)

    # RAMP
    # The first inverter's current is what reaches VREST less what the membrane node itself returns
    # there (leak, sink), up to where fire_n crosses VDD/2.
    trip = next(index for index, level in enumerate(fire_n) if level < VDD / 2)
    charge = ramp = peak = 0.0
    for index in range(1, trip + 1):
        inverter = [into_rest[k] - node[k] for k in (index - 1, index)]
        step = C_MEMBRANE * (membrane[index] - membrane[index - 1]) / (INPUT - (node[index] + node[index - 1]) / 2)
        charge += step * sum(inverter) / 2
        ramp += step
        peak = max(peak, inverter[1])

    crowbar = VDD * charge
    edge = C_FEEDBACK * VDD ** 2
    rest = VDD * supply[0] * period
    print(f"trip = {membrane[trip]:.4f} V")
    print(f"ramp_ms = {ramp * 1e3:.3f}")
    print(f"inverter_peak_na = {peak * 1e9:.2f}")
    print(f"crowbar_pj = {crowbar * 1e12:.2f}")
    print(f"edge_pj = {edge * 1e12:.2f}")
    print(f"rest_pj = {rest * 1e12:.3f}")
    print(f"hand_pj = {(crowbar + edge + rest) * 1e12:.2f}")


if __name__ == "__main__":
    main()
