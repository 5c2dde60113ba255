"""Hand values of the neuron against its extracted cell: the kick against the kick bench, the stored
energy against the cap_cmim capacitance on the membrane in the extracted netlist, the first
inverter's peak current from a DC sweep against the firing bench's crowbar current, and the refractory
hold integrated from the discharge's DC current against the refractory bench's hold."""
import argparse
import math
import re
import sys

from .cell import read_json
from .errors import DesignError
from .kit import load
from .primitives.cmim_plate import plate_capacitance
from .spice import read_plates

# The extracted kick sits a few percent under VDD·Cfb/(Cmem+Cfb), because wiring adds to Cmem. Both
# bands catch a factor of 2 either way.
KICK_BAND = (0.80, 1.02)
ENERGY_BAND = (0.90, 1.10)
# The firing bench reads the crowbar current while the membrane ramps at about 0.1 mV/us, slowly
# enough for the DC sweep to hold. The band catches a factor of 2 either way.
CROWBAR_BAND = (0.80, 1.25)
# The hand hold integrates the drawn hold plate alone over the discharge's DC current, from the node's
# extracted peak down to the level at which the reset lets go of the bench's input. Wiring and the
# reset's gate add a few percent to the node. The band catches a factor of 2 either way.
HOLD_BAND = (0.80, 1.25)


def read_hand(path):
    """Kick in mV and energy in pJ for the nominal Cmem and Cfb, and the first inverter's peak current
    in nA, from the sizing script's output."""
    values = read_json(path, "hand values")
    try:
        nominal = values["hand"]["nominal"]
        kick, energy = float(nominal["kick_mv"]), float(nominal["energy_pj"])
    except (ValueError, KeyError, TypeError) as error:
        raise DesignError(f"{path} holds no nominal kick_mv and energy_pj: {error}") from error
    try:
        crowbar = float(values["hand"]["crowbar"]["peak_na"])
    except (ValueError, KeyError, TypeError) as error:
        raise DesignError(f"{path} holds no crowbar peak_na: {error}") from error
    return kick, energy, crowbar


def read_hold(path):
    """The sizing script's table of the refractory discharge: plate in pF, release level in V, and the
    drain voltages in V with the discharge's currents in nA."""
    values = read_json(path, "hand values")
    try:
        hold = values["hand"]["hold"]
        plate, release = float(hold["plate_pf"]), float(hold["release_v"])
        drains = [float(value) for value in hold["drain_v"]]
        currents = [float(value) for value in hold["discharge_na"]]
    except (ValueError, KeyError, TypeError) as error:
        raise DesignError(f"{path} holds no hold table: {error}") from error
    if len(drains) < 2 or len(drains) != len(currents):
        raise DesignError(f"{path}: the hold table has {len(drains)} voltages and {len(currents)} currents")
    if any(b <= a for a, b in zip(drains, drains[1:])) or min(currents) <= 0 or plate <= 0:
        raise DesignError(f"{path}: the hold table must rise in voltage and hold positive currents and plate")
    return plate, release, drains, currents


def hold_ms(plate_pf, release_v, drains, currents, peak_v):
    """Time in ms for the discharge to take the plate from peak_v down to release_v: the integral of
    C dV / I(V), exact for I linear between the table's points."""
    if not drains[0] <= release_v < peak_v <= drains[-1]:
        raise DesignError(f"the node's swing from {peak_v:g} V to {release_v:g} V is not inside the hold "
                          f"table's {drains[0]:g} V to {drains[-1]:g} V")
    total = 0.0
    for (v0, i0), (v1, i1) in zip(zip(drains, currents), zip(drains[1:], currents[1:])):
        low, high = max(v0, release_v), min(v1, peak_v)
        if high <= low:
            continue
        slope = (i1 - i0) / (v1 - v0)
        start, end = i0 + slope * (low - v0), i0 + slope * (high - v0)
        total += (high - low) / start if slope == 0 else math.log(end / start) / slope
    return plate_pf * 1e-12 * total / 1e-9 * 1e3


def read_figures(path, name, run):
    """Every value of one figure that one bench run printed."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise DesignError(f"cannot read the {run} run: {error}") from error
    pattern = re.compile(rf"^\s*{name}\s*=\s*(\S+)\s*$")
    values = []
    for line in lines:
        match = pattern.match(line)
        if not match:
            continue
        try:
            value = float(match.group(1))
        except ValueError:
            raise DesignError(f"{path}: unparsed {run} line {line!r}") from None
        if not math.isfinite(value):
            raise DesignError(f"{path}: {run} figure {name} of {value}")
        values.append(value)
    if not values:
        raise DesignError(f"{path} holds no {name} line")
    return values


def net_base(net):
    """A net's name without the piece suffix that RC extraction adds (IIN__3 is IIN)."""
    return net.split("__")[0]


def membrane_capacitance(path, kit, membrane="IIN", ground="VSS"):
    """Sum in F of the cap_cmim devices from the membrane to ground in an extracted netlist."""
    total, plates = 0.0, 0
    for top, bottom, width, length, multiple in read_plates(path):
        if {net_base(top), net_base(bottom)} == {membrane, ground}:
            total += multiple * plate_capacitance(kit, width, length)
            plates += 1
    if not plates:
        raise DesignError(f"{path} holds no cap_cmim from {membrane} to {ground}")
    return total


def compare(hand_path, kick_log, netlist, firing_log, refractory_log, vdd=1.2, kit=None):
    """Rows of (figure, measured, hand, ratio, band, within)."""
    kit = kit or load()
    kick_hand, energy_hand, crowbar_hand = read_hand(hand_path)
    plate, release, drains, currents = read_hold(hand_path)
    kicks = read_figures(kick_log, "kick_mv", "kick")
    kick = sum(kicks) / len(kicks)
    energy = 0.5 * membrane_capacitance(netlist, kit) * vdd ** 2 * 1e12
    crowbars = read_figures(firing_log, "crowbar_na", "firing")
    if len(crowbars) != 1:
        raise DesignError(f"{firing_log} holds {len(crowbars)} crowbar_na values, not one")
    holds = read_figures(refractory_log, "time_ms", "refractory")
    peaks = read_figures(refractory_log, "peak_refractory_v", "refractory")
    if len(holds) != 1 or len(peaks) != 1:
        raise DesignError(f"{refractory_log} holds {len(holds)} time_ms and {len(peaks)} peak_refractory_v "
                          "values, not one each")
    hold_hand = hold_ms(plate, release, drains, currents, peaks[0])
    rows = []
    for figure, measured, hand, band in (("kick_mv", kick, kick_hand, KICK_BAND),
                                         ("energy_pj", energy, energy_hand, ENERGY_BAND),
                                         ("crowbar_na", crowbars[0], crowbar_hand, CROWBAR_BAND),
                                         ("hold_ms", holds[0], hold_hand, HOLD_BAND)):
        ratio = measured / hand
        rows.append((figure, measured, hand, ratio, band, band[0] <= ratio <= band[1]))
    return rows


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m sugartile.handvalues")
    parser.add_argument("--hand", default="build/sizing/lif.json")
    parser.add_argument("--kick", default="build/signoff/lif/spec/kick/typical/command.log")
    parser.add_argument("--netlist", default="build/signoff/lif/netlists/lif.spice")
    parser.add_argument("--firing", default="build/signoff/lif/spec/firing/typical/run.log")
    parser.add_argument("--refractory", default="build/signoff/lif/spec/refractory/typical/run.log")
    options = parser.parse_args(arguments)
    try:
        rows = compare(options.hand, options.kick, options.netlist, options.firing, options.refractory)
    except DesignError as error:
        print(f"hand values: {error}")
        return 2
    for figure, measured, hand, ratio, band, within in rows:
        print(f"{figure}  extracted {measured:.4g}  hand {hand:.4g}  ratio {ratio:.3f}  "
              f"band {band[0]:g} to {band[1]:g}  {'PASS' if within else 'FAIL'}")
    return 0 if all(row[-1] for row in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
