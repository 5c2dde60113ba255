#!/usr/bin/env python3
"""A second simulation of one ten-neuron run: the same run with a fifth of the step limit, cut into
pieces of PIECE_S that each start from the last point of the one before, against the run that ten.py
made at the corner.
Usage: restart_check.py CORNER RUN [CORE]"""
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(HERE))))
import ten  # noqa: E402
from sugartile import crosstalk, segments  # noqa: E402

PIECE_S = 10e-3


def read_table(path):
    with open(path) as handle:
        return [[float(word) for word in line.split()] for line in handle.readlines()[1:]]


def main():
    corner, name = sys.argv[1], sys.argv[2]
    core = sys.argv[3] if len(sys.argv) > 3 else "1"
    os.environ["PDK"] = "ihp-sg13g2"
    folder = os.path.join(HERE, "run", "ten_segments", corner)
    with open(os.path.join(folder, "base.sp")) as handle:
        base = handle.read()
    with open(os.path.join(folder, "settle.ic")) as handle:
        start = handle.read().split("\n")[:-1]
    with open(os.path.join(folder, "bias.log")) as handle:
        swept = crosstalk.bias_values(handle.read())["swept_a"]
    sources = crosstalk.inputs(name, 10, swept, ten.START, ten.STOP)

    # PIECES
    tables, offset = [], 0.0
    while offset < ten.STOP - 1e-9:
        shifted = [(source, plus, minus, segments.shifted_pwl(points, offset)) for source, plus, minus, points in sources]
        output = os.path.join(folder, f"check_{name}.txt")
        _, start = segments.run(base, shifted, PIECE_S, output, ["vrest", "spike1", "spike2"], max_step=ten.MAX_STEP / 5,
                                options=ten.OPTIONS, command=("taskset", "-c", core, "ngspice", "-b"), start=start)
        table = [[row[0] + offset] + row[1:] for row in read_table(output)]
        tables += table if offset == 0 else table[1:]
        offset += PIECE_S
    pieces = tables
    whole = read_table(os.path.join(folder, f"{name}.txt"))

    # COMPARISON
    for label, table in (("ten.py", whole), ("pieces", pieces)):
        time, rail, spike, neighbour = (list(column) for column in zip(*table))
        edges = crosstalk.rising_edges(time, spike, 0.6)
        others = crosstalk.rising_edges(time, neighbour, 0.6)
        _, rise, dip = crosstalk.excursion(time, rail, ten.START)
        print(f"{corner} {name} {label}: {len(edges)} spikes, last at {edges[-1] * 1e3 if edges else 0:.4f} ms; "
              f"neighbour {len(others)} spikes, last at {others[-1] * 1e3 if others else 0:.4f} ms; "
              f"rise {rise * 1e3:.2f} mV, dip {dip * 1e3:.2f} mV")


if __name__ == "__main__":
    main()
