"""Sign-off bench: the least DC input current that fires the extracted neuron at its default bias, the
extracted bias cell. Only VDD and the input are ideal in the runs that decide.

1. rheobase_bias.sp: the cell's rails at its operating point with the neuron at rest on them.
2. rheobase_onset.sp: the DC onset of firing, swept with the rails held at those values.
3. Two transients of the neuron on the cell from that operating point, in segments (sugartile.segments),
   since runs on a shared rail stop at spike edges: at 0.9 times the onset the neuron does not fire
   within 250 ms, and at 1.1 times it fires. The onset is the figure only when both hold.
The membrane approaches its level at 0.9 times with a time constant of about 33 ms (typical), so the
quiet run first takes steps of up to 100 us. It counts as quiet if the membrane stays at least 20 mV
under its level at the onset, away from the trip level, where long steps can damp the regeneration;
otherwise (ff_hot, where the first inverter's current lifts VREST and the membrane with it) it runs
again with steps of up to 5 us and counts as quiet if SPIKE stays under half the supply. The run at
1.1 times takes steps of up to 50 us until the membrane is 50 mV under its level at the onset, and of
up to 5 us from there to the spike. Against limits of 50 us and 20 us, the first spike moved by at
most 0.05% and the quiet run's highest membrane by at most 0.18 mV at seven corners.
An onset outside the rheobase row's range is printed without the confirmations: they could only
confirm it, which fails the row, or refute it, which fails the bench, so the verdict is the same."""
import os
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from sugartile import crosstalk, segdeck, segments  # noqa: E402
from sugartile.errors import DesignError  # noqa: E402

START_S = 1e-6
CONFIRM_S = 250e-3
# The old bench's ideal rails showed a 5 us limit within 0.03% of 2 us on the first spike's time.
MAX_STEP = 5e-6
QUIET_STEP = 100e-6
APPROACH_STEP = 50e-6
GUARD_V = 20e-3
APPROACH_V = 50e-3
OPTIONS = "klu abstol=1e-14 reltol=1e-4"
MOST_SEGMENTS = 60


def deck(name, extra=()):
    """A bench deck with the corner's header and the extracted cells included after its title."""
    with open(os.path.join(ROOT, "benches", name)) as handle:
        return segdeck.with_cells(handle.read(), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], extra)


def simulate(folder, name, text, command):
    with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
        handle.write(text)
    with open(os.path.join(folder, f"{name}.log"), "w") as log:
        subprocess.run(list(command) + [f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT, check=False)
    with open(os.path.join(folder, f"{name}.log")) as handle:
        return handle.read()


def read_output(path, column):
    """The times and one column of a segments output file."""
    names, rows = segdeck.read_table(path)
    if column not in names:
        raise DesignError(f"{path} has no column {column}")
    index = names.index(column)
    return [row[0] for row in rows], [row[index] for row in rows]


def first_past(times, values, level):
    """The first time at which the values lie above the level, or None."""
    for time, value in zip(times, values):
        if value > level:
            return time
    return None


def far_below(membrane, onset_v):
    """Whether a run's membrane, (times, values), stays GUARD_V under its level at the onset throughout."""
    return first_past(*membrane, onset_v - GUARD_V) is None


def fires(spike, half):
    """Whether a run's SPIKE, (times, values), passes half the supply."""
    return first_past(*spike, half) is not None


def row_range(path=os.path.join(ROOT, "signoff", "lif.limits.toml")):
    """The least and greatest current of the locked rheobase row, in pA."""
    try:
        with open(path, "rb") as handle:
            rows = tomllib.load(handle).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DesignError(f"cannot read the rheobase row from {path}: {error}") from error
    found = [row for row in rows if row.get("name") == "rheobase"]
    if len(found) != 1 or "min" not in found[0] or "max" not in found[0]:
        raise DesignError(f"{path} holds no one rheobase row with min and max")
    return float(found[0]["min"]), float(found[0]["max"])


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    segdeck.spiceinit(folder)
    command = ("ngspice", "-b")

    # DEFAULT BIAS AND ONSET
    rails = crosstalk.printed(simulate(folder, "bias", deck("rheobase_bias.sp"), command),
                              ("vrest_v", "vbleak_v", "vrfr_v"), "the bias run")
    for name, value in rails.items():
        print(f"{name} = {value:.6g}")
    rest = segments.operating_point(os.path.join(folder, "bias_op.raw"))
    held = ".param " + " ".join(f"{name}={value:.9g}" for name, value in rails.items())
    onset = crosstalk.printed(simulate(folder, "onset", deck("rheobase_onset.sp", [held]), command),
                              ("swept_a", "onset_v"), "the onset sweep")
    swept_a, onset_v = onset["swept_a"], onset["onset_v"]
    print(f"swept_pa = {swept_a * 1e12:.6g}")
    print(f"onset_mv = {onset_v * 1e3:.6g}")
    least, most = row_range()
    if not least <= swept_a * 1e12 <= most:
        print(f"rheobase: the onset lies outside {least:g} pA to {most:g} pA, so it is not confirmed")
        print(f"current_pa = {swept_a * 1e12:.6g}")
        return 0

    # CONFIRMATIONS
    base = deck("rheobase_base.sp")
    with open(os.path.join(folder, "base.sp"), "w") as handle:
        handle.write(base)
    half = vdd / 2

    def confirm(name, factor, max_step, until, start, offset=0.0):
        level = factor * swept_a
        points = [(0, 0), (START_S, 0), (START_S + 1e-6, level), (CONFIRM_S, level)] if offset == 0 else \
            [(0, level), (CONFIRM_S - offset, level)]
        output = os.path.join(folder, f"{name}.txt")
        starts, last = segments.run(base, [("Iin", "0", "iin", points)], CONFIRM_S - offset, output, ["spike", "iin"],
                                    max_step=max_step, options=OPTIONS, command=command, most=MOST_SEGMENTS,
                                    until=until, start=start)
        print(f"{name}_segments = {len(starts)}")
        times, spike = read_output(output, "v(spike)")
        _, membrane = read_output(output, "v(iin)")
        return [time + offset for time in times], spike, membrane, last

    times, spike, membrane, _ = confirm("below", 0.9, QUIET_STEP, None, rest)
    print(f"below_peak_mv = {max(membrane) * 1e3:.6g}")
    quiet = far_below((times, membrane), onset_v)
    if not quiet:
        print(f"rheobase: at 0.9 times the membrane comes within {GUARD_V * 1e3:g} mV of its level at the onset, "
              f"so the run is repeated with steps of up to {MAX_STEP * 1e6:g} us")
        times, spike, membrane, _ = confirm("below_fine", 0.9, MAX_STEP, None, rest)
        quiet = not fires((times, spike), half)
    times_1, spike_1, membrane_1, last = confirm("approach", 1.1, APPROACH_STEP, ("iin", onset_v - APPROACH_V), rest)
    fired = False
    if first_past(times_1, membrane_1, onset_v - APPROACH_V) is not None:
        times_2, spike_2, _, _ = confirm("above", 1.1, MAX_STEP, ("spike", half), last, offset=times_1[-1])
        times_1, spike_1 = times_1 + times_2, spike_1 + spike_2
        fired = fires((times_1, spike_1), half)
    if quiet and fired:
        print(f"current_pa = {swept_a * 1e12:.6g}")
        print(f"first_spike_ms = {first_past(times_1, spike_1, half) * 1e3:.6g}")
        return 0
    print(f"rheobase not confirmed: swept {swept_a * 1e12:.6g} pA; at 0.9 times SPIKE peaks at {max(spike):.4g} V "
          f"and the membrane at {max(membrane) * 1e3:.4g} mV ({onset_v * 1e3:.4g} mV at the onset), and at 1.1 times "
          f"SPIKE peaks at {max(spike_1):.4g} V within {CONFIRM_S * 1e3:g} ms")
    return 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except DesignError as error:
        print(f"rheobase: {error}")
        sys.exit(1)
