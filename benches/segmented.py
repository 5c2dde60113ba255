"""Sign-off bench runner: a transient deck of benches/ with the extracted neuron on the drawn bias cell,
run in segments (sugartile.segments), since runs on the cell stop at spike edges (time step too small,
at the cell's gate stack or at the neuron's chargers), then measured by the deck's own control lines
on the joined waveforms (sugartile.segdeck). Usage: python3 benches/segmented.py BENCH"""
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from sugartile import segdeck, segments  # noqa: E402
from sugartile.errors import DesignError  # noqa: E402

OPTIONS = "klu"
MOST_SEGMENTS = 100


def main(arguments):
    if len(arguments) != 1:
        raise DesignError("usage: segmented.py BENCH")
    bench = arguments[0]
    folder = os.environ["SIGNOFF_DIR"]
    segdeck.spiceinit(folder)
    command = ("ngspice", "-b")
    try:
        with open(os.path.join(ROOT, "benches", f"{bench}.sp")) as handle:
            text = handle.read()
    except OSError as error:
        raise DesignError(f"no deck for {bench}: {error}") from error
    base, sources, (step, stop, limit), kept, nodes = segdeck.split(text)
    title = base.splitlines()[0]
    base = segdeck.with_cells(base, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    output = os.path.join(folder, f"{bench}.txt")
    starts, _ = segments.run(base, sources, stop, output, nodes, step=step, max_step=limit, options=OPTIONS,
                             command=command, most=MOST_SEGMENTS)
    print(f"segments = {len(starts)}")
    names, rows = segdeck.read_table(output)
    segdeck.write_raw(os.path.join(folder, "joined.raw"), names, rows)
    with open(os.path.join(folder, "measure.sp"), "w") as handle:
        handle.write(segdeck.measure_deck(title, "joined.raw", kept))
    result = subprocess.run(list(command) + ["measure.sp"], cwd=folder, capture_output=True, text=True)
    sys.stdout.write(result.stdout)
    if result.returncode != 0:
        print(f"{bench}: the measurement on the joined segments exited with {result.returncode}")
    return result.returncode


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except DesignError as error:
        print(f"segmented: {error}")
        sys.exit(1)
