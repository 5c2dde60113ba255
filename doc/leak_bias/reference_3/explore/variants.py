#!/usr/bin/env python3
"""Builds each variant's subcircuit, runs it at the seven corners and over 40 seeds, prints the figures."""
import re
import statistics
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))
import gen
import runpar

# VARIANTS
VARIANTS = {
    "b0": dict(),
    "b1": dict(wn=2, wc=0.15),
    "b2": dict(k=8, n=1, m=6, wn=2),
    "b3": dict(k=8, n=2, m=12, wn=2),
    "b4": dict(k=8, n=1, m=6, wn=4),
    "b5": dict(k=8, n=1, m=6, wn=2, ln=0.3),
    "c1": dict(ln=10),
    "c2": dict(k=8, n=4, m=24, ln=10),
    "c3": dict(k=8, n=6, m=36, ln=10),
    "c4": dict(k=4, n=2, m=8, ln=10),
    "c5": dict(k=8, n=4, m=24, ln=10, ns=2),
    "d1": dict(k=8, n=8, m=48, ln=10, ns=2),
    "d2": dict(k=8, n=8, m=48, ln=10, ns=2, wn=0.3),
    "d3": dict(k=8, n=7, m=42, ln=10, ns=2),
    "d4": dict(k=6, n=6, m=36, ln=10, ns=2),
    "e1": dict(k=8, n=8, m=48, ln=10, ns=2, wn=0.3, sink=8),
    "e2": dict(k=8, n=8, m=48, ln=10, ns=2, wn=0.3, sink=8, xpx=(2, 2)),
    "e3": dict(k=8, n=8, m=48, ln=10, ns=2, wn=0.3, sink=8, xpx=(2, 2), nb=2, na=2, nc=2),
    "f1": dict(k=8, n=8, m=48, ln=10, ns=2, wn=0.3, sink=6, xpx=(2, 2), nb=2, na=2, nc=2),
}

# MISMATCH BY GROUP ON b3
GROUPS = {"pair": r"XP[AB](_\d+)?", "stacks": r"XP[RG]\d+", "mirror": r"XN[ABC](_\d+)?(_s\d+)?",
          "cascodes": r"XN[ABC]2", "outputs": r"X(PS|PH|NH|NK|NR|NF|PT|PF|ND|NS\d*|PRF\d|NRF|PAD\d|NAD)(_\d+)?", "feed": r"XPX(_\d+)?(_s\d+)?"}
for group in GROUPS:
    VARIANTS["g_" + group] = dict(VARIANTS["b3"], still=tuple(v for g, v in GROUPS.items() if g != group))
    VARIANTS["h_" + group] = dict(VARIANTS["e2"], still=tuple(v for g, v in GROUPS.items() if g != group))


def build(tag):
    folder = HERE / tag
    folder.mkdir(exist_ok=True)
    (folder / "leak_bias_core.spice").write_text(
        f"* leak_bias_core variant {tag}: {VARIANTS[tag]}\n" + gen.subckt(**VARIANTS[tag]))
    bench = (HERE.parent / "bench_mismatch.sp").read_text()
    bench = re.sub(r"^\.include .*$", f".include {folder}/leak_bias_core.spice", bench, flags=re.M)
    deck = folder / f"bench_{tag}.sp"
    deck.write_text(bench)
    return str(deck.relative_to(HERE.parent))


def figures(text):
    match = re.search(r"^mc (.*)$", text, re.M)
    if not match:
        return None
    fields = match.group(1).split()
    return {fields[i]: float(fields[i + 1]) for i in range(0, len(fields), 2)}


def main(tags):
    decks = {tag: build(tag) for tag in tags}
    jobs = [(decks[tag], corner) for tag in tags for corner in runpar.CORNERS]
    jobs += [(decks[tag], "typical", seed) for tag in tags for seed in range(1, 41)]
    runpar.run(jobs)
    for tag in tags:
        lines = [f"== {tag} {VARIANTS[tag]}"]
        corners = {c: figures(runpar.log(decks[tag], c)) for c in runpar.CORNERS}
        typical = corners["typical"]["core_na"]
        for corner, row in corners.items():
            lines.append(f"{corner:8s} core {row['core_na']:7.3f} ({row['core_na'] / typical:5.2f}) "
                         f"test {row['test_pa']:7.1f} vbleak {row['vbleak_mv']:6.1f} "
                         f"rfr {row['rfr_pa']:6.2f} supply {row['supply_na']:6.2f}")
        seeds = [figures(runpar.log(decks[tag], "typical", s)) for s in range(1, 41)]
        seeds = [row for row in seeds if row]
        for key in ("core_na", "test_pa", "supply_na", "sink_na"):
            values = [row[key] for row in seeds]
            mean = statistics.mean(values)
            sigma = statistics.stdev(values)
            lines.append(f"mc {key:9s} n {len(values)} mean {mean:8.3f} sigma {sigma:8.3f} "
                         f"({100 * sigma / mean:5.1f}%) min {min(values):8.3f} max {max(values):8.3f}")
        text = "\n".join(lines)
        (HERE / tag / "summary.txt").write_text(text + "\n")
        print(text)


if __name__ == "__main__":
    main(sys.argv[1:] or list(VARIANTS))
