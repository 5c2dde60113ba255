"""Hand values of the neuron against its extracted cell: the kick against the kick bench, and the
stored energy against the cap_cmim capacitance on the membrane in the extracted netlist."""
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
KICK = re.compile(r"^\s*kick_mv\s*=\s*(\S+)\s*$")


def read_hand(path):
    """Kick in mV and energy in pJ from the sizing script's output, for the nominal Cmem and Cfb."""
    values = read_json(path, "hand values")
    try:
        nominal = values["hand"]["nominal"]
        return float(nominal["kick_mv"]), float(nominal["energy_pj"])
    except (ValueError, KeyError, TypeError) as error:
        raise DesignError(f"{path} holds no nominal kick_mv and energy_pj: {error}") from error


def read_kicks(path):
    """Every kick_mv that one kick bench run printed, in mV."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise DesignError(f"cannot read the kick run: {error}") from error
    kicks = []
    for line in lines:
        match = KICK.match(line)
        if not match:
            continue
        try:
            value = float(match.group(1))
        except ValueError:
            raise DesignError(f"{path}: unparsed kick line {line!r}") from None
        if not math.isfinite(value):
            raise DesignError(f"{path}: kick of {value}")
        kicks.append(value)
    if not kicks:
        raise DesignError(f"{path} holds no kick_mv line")
    return kicks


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


def compare(hand_path, kick_log, netlist, vdd=1.2, kit=None):
    """Rows of (figure, measured, hand, ratio, band, within)."""
    kit = kit or load()
    kick_hand, energy_hand = read_hand(hand_path)
    kicks = read_kicks(kick_log)
    kick = sum(kicks) / len(kicks)
    energy = 0.5 * membrane_capacitance(netlist, kit) * vdd ** 2 * 1e12
    rows = []
    for figure, measured, hand, band in (("kick_mv", kick, kick_hand, KICK_BAND),
                                         ("energy_pj", energy, energy_hand, ENERGY_BAND)):
        ratio = measured / hand
        rows.append((figure, measured, hand, ratio, band, band[0] <= ratio <= band[1]))
    return rows


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m sugartile.handvalues")
    parser.add_argument("--hand", default="build/sizing/lif.json")
    parser.add_argument("--kick", default="build/signoff/lif/spec/kick/typical/run.log")
    parser.add_argument("--netlist", default="build/signoff/lif/netlists/lif.spice")
    options = parser.parse_args(arguments)
    try:
        rows = compare(options.hand, options.kick, options.netlist)
    except DesignError as error:
        print(f"hand values: {error}")
        return 2
    for figure, measured, hand, ratio, band, within in rows:
        print(f"{figure}  extracted {measured:.4g}  hand {hand:.4g}  ratio {ratio:.3f}  "
              f"band {band[0]:g} to {band[1]:g}  {'PASS' if within else 'FAIL'}")
    return 0 if all(row[-1] for row in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
