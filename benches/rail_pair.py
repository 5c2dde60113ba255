"""Sign-off bench: two extracted neurons on the VREST rail of attempt 5, the short form of the
ten-neuron study in doc/leak_bias/vrest_5. Each 30 ms run goes on in segments after a stop
(sugartile.segments), and sugartile.crosstalk prints the figures."""
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from sugartile import crosstalk, segdeck, segments  # noqa: E402
from sugartile.errors import DesignError  # noqa: E402

START = 1e-3
STOP = 30e-3
SETTLE_S = 30e-3
OPTIONS = "klu abstol=1e-14 reltol=1e-4"
MAX_STEP = 5e-6
MOST_SEGMENTS = 100


def deck(path, extra=()):
    with open(path) as handle:
        return segdeck.with_cells(handle.read(), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], extra)


def main():
    folder = os.environ["SIGNOFF_DIR"]
    segdeck.spiceinit(folder)
    command = ("ngspice", "-b")

    # DEFAULT BIAS
    with open(os.path.join(folder, "bias.sp"), "w") as handle:
        handle.write(deck(os.path.join(ROOT, "benches", "rail_pair_bias.sp")))
    with open(os.path.join(folder, "bias.log"), "w") as log:
        subprocess.run(list(command) + ["bias.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT, check=False)
    with open(os.path.join(folder, "bias.log")) as handle:
        values = crosstalk.bias_values(handle.read())
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    with open(os.path.join(folder, "base.sp"), "w") as handle:
        handle.write(deck(os.path.join(ROOT, "benches", "rail_pair_base.sp"),
                          [f".param vbleak_v={values['vbleak_v']:.9g} vrfr_v={values['vrfr_v']:.9g}"]))
    with open(os.path.join(folder, "base.sp")) as handle:
        base = handle.read()

    # SETTLED START
    # The runs start from the rail settled without input, since an operating point that falls back
    # to a transient one can leave VREST far from its level.
    quiet = [(f"Iin{index}", "0", f"iin{index}", [(0, 0), (SETTLE_S, 0)]) for index in (1, 2)]
    _, start = segments.run(base, quiet, SETTLE_S, os.path.join(folder, "settle.txt"), ["vrest"],
                            max_step=MAX_STEP, options=OPTIONS, command=command)

    # RUNS
    for name in crosstalk.RUNS:
        sources = crosstalk.inputs(name, 2, values["swept_a"], START, STOP)
        starts, _ = segments.run(base, sources, STOP, os.path.join(folder, f"{name}.txt"),
                                 ["vrest", "spike1", "spike2"], max_step=MAX_STEP, options=OPTIONS,
                                 command=command, start=start, most=MOST_SEGMENTS)
        print(f"{name}_segments = {len(starts)}")

    # FIGURES
    return crosstalk.main(["--folder", folder, "--stop", str(STOP), "--start", str(START),
                           "--vdd", os.environ.get("SIGNOFF_VDD", "1.2")])


if __name__ == "__main__":
    try:
        sys.exit(main())
    except DesignError as error:
        print(f"rail_pair: {error}")
        sys.exit(1)
