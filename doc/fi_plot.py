#!/usr/bin/env python3
"""Draws the neuron's f-I curve from a sign-off run's fi bench: doc/fi.csv and doc/fi.svg.
Usage: doc/fi_plot.py [build/signoff/lif/spec/fi]"""
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
CORNERS = ("typical", "tt_cold", "tt_hot", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
INPUTS_PA = (500, 1000, 2000, 5000)
COLOURS = ("#000000", "#1f77b4", "#d62728", "#2ca02c", "#ff7f0e", "#9467bd", "#8c564b")
WIDTH, HEIGHT, MARGIN, LEGEND = 620, 380, 60, 110


def read_rates(folder):
    """Rates in Hz by corner and input, from each corner's run.log."""
    rates = {}
    for corner in CORNERS:
        path = os.path.join(folder, corner, "run.log")
        try:
            with open(path) as handle:
                text = handle.read()
        except OSError as error:
            sys.exit(f"fi_plot: cannot read {path}: {error}")
        row = []
        for current in INPUTS_PA:
            found = re.findall(rf"^rate_{current}pa_hz = (\S+)", text, re.MULTILINE)
            if len(found) != 1:
                sys.exit(f"fi_plot: {path} gives {len(found)} rates at {current} pA, not one")
            row.append(float(found[0]))
        rates[corner] = row
    return rates


def svg(rates):
    top = max(max(row) for row in rates.values())
    ceiling = 100 * (int(top / 100) + 1)

    def x(current):
        return MARGIN + (WIDTH - MARGIN - LEGEND) * current / INPUTS_PA[-1]

    def y(rate):
        return HEIGHT - MARGIN - (HEIGHT - 2 * MARGIN) * rate / ceiling

    parts = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{WIDTH}" height="{HEIGHT}" '
             'font-family="sans-serif" font-size="12">',
             f'<rect width="{WIDTH}" height="{HEIGHT}" fill="white"/>',
             f'<line x1="{MARGIN}" y1="{y(0)}" x2="{x(INPUTS_PA[-1])}" y2="{y(0)}" stroke="black"/>',
             f'<line x1="{MARGIN}" y1="{y(0)}" x2="{MARGIN}" y2="{y(ceiling)}" stroke="black"/>']
    for current in (0,) + INPUTS_PA:
        parts.append(f'<text x="{x(current)}" y="{y(0) + 18}" text-anchor="middle">{current / 1000:g}</text>')
    for rate in range(0, ceiling + 1, 100):
        parts.append(f'<text x="{MARGIN - 8}" y="{y(rate) + 4}" text-anchor="end">{rate}</text>')
    parts.append(f'<text x="{x(INPUTS_PA[-1] / 2)}" y="{HEIGHT - 15}" text-anchor="middle">input current (nA)</text>')
    parts.append(f'<text x="18" y="{HEIGHT / 2}" text-anchor="middle" '
                 f'transform="rotate(-90 18 {HEIGHT / 2})">spike rate (Hz)</text>')
    for index, (corner, row) in enumerate(rates.items()):
        colour = COLOURS[index]
        points = " ".join(f"{x(current):.1f},{y(rate):.1f}" for current, rate in zip(INPUTS_PA, row))
        parts.append(f'<polyline points="{points}" fill="none" stroke="{colour}" stroke-width="1.5"/>')
        parts.append(f'<text x="{x(INPUTS_PA[-1]) + 16}" y="{MARGIN + 16 * index}" fill="{colour}">{corner}</text>')
    parts.append("</svg>")
    return "\n".join(parts) + "\n"


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.path.join(HERE, "..", "build", "signoff", "lif", "spec", "fi")
    rates = read_rates(folder)
    with open(os.path.join(HERE, "fi.csv"), "w") as handle:
        handle.write("corner," + ",".join(f"{current}pA" for current in INPUTS_PA) + "\n")
        for corner, row in rates.items():
            handle.write(corner + "," + ",".join(f"{rate:.2f}" for rate in row) + "\n")
    with open(os.path.join(HERE, "fi.svg"), "w") as handle:
        handle.write(svg(rates))


if __name__ == "__main__":
    main()
