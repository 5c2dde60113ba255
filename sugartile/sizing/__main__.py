import argparse
import os
import sys

from ..errors import DesignError
from ..neuron.lif import PARAMETERS
from . import OUT, SizingError, size_lif, write_record


def table(sizing):
    cell, rest, hand = sizing.cell, sizing.rest, sizing.hand
    lines = [f"{cell.name} at rest, ff 85 C, VBLEAK {rest['vbleak_v'] * 1e3:.1f} mV for "
             f"{rest['reference_pa']:g} pA in the replica, VRFR {rest['vrfr_v'] * 1e3:.1f} mV for "
             f"{rest['discharge_na']:g} nA in the discharge replica",
             f"{'device':<14} {'type':<5} {'w um':>6} {'l um':>6} {'ng':>3} {'drain pA':>10} {'gate pA':>10} "
             f"{'total pA':>10}"]
    for name, (flavour, width, length, fingers) in cell.devices.items():
        currents = rest["devices"][name]
        lines.append(f"{name:<14} {flavour:<5} {width:>6g} {length:>6g} {fingers:>3} {currents['drain_pa']:>10.2f} "
                     f"{currents['gate_pa']:>10.2f} {currents['total_pa']:>10.2f}")
    lines.append(f"{'sum':<14} {'':<5} {'':>6} {'':>6} {'':>3} {'':>10} {'':>10} {rest['total_na'] * 1e3:>10.2f}")
    lines.append(f"rest current {rest['total_na']:.3f} nA, limit {sizing.limits['rest_na']:g} nA")
    lines.append("")

    low, high = sizing.limits["kick_mv"]
    lines.append(f"{'hand value':<14} {'nominal':>10} {'drawn':>10}")
    lines.append(f"{'Cmem pF':<14} {hand['nominal']['cmem_pf']:>10.3f} {hand['drawn']['cmem_pf']:>10.3f}")
    lines.append(f"{'Cfb pF':<14} {hand['nominal']['cfb_pf']:>10.3f} {hand['drawn']['cfb_pf']:>10.3f}")
    lines.append(f"{'kick mV':<14} {hand['nominal']['kick_mv']:>10.2f} {hand['drawn']['kick_mv']:>10.2f}"
                 f"   row {low:g} to {high:g}")
    lines.append(f"{'energy pJ':<14} {hand['nominal']['energy_pj']:>10.3f} {hand['drawn']['energy_pj']:>10.3f}")
    crowbar = hand["crowbar"]
    lines.append(f"first inverter's peak current {crowbar['peak_na']:.2f} nA below its trip level of "
                 f"{crowbar['trip_mv']:.1f} mV, DC sweep at {crowbar['corner']}")
    hold = hand["hold"]
    lines.append(f"refractory discharge {hold['discharge_na'][0]:.3f} nA at {hold['drain_v'][0]:g} V to "
                 f"{hold['discharge_na'][-1]:.3f} nA at {hold['drain_v'][-1]:g} V on {hold['plate_pf']:.3f} pF, "
                 f"reset releases {hold['input_na']:g} nA at {hold['release_v'] * 1000:.1f} mV, at {hold['corner']}")
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m sugartile.sizing",
                                     description="Device sizes, hand values and rest current of a neuron.")
    parser.add_argument("cell", choices=["lif"])
    parser.add_argument("--parameters", default=PARAMETERS, metavar="PATH", help="neuron parameter file")
    parser.add_argument("--out", default=OUT, metavar="PATH", help="sizing record to write")
    options = parser.parse_args(arguments)

    # A failed run must not leave an old record behind for make to take as up to date.
    if os.path.exists(options.out):
        os.remove(options.out)
    folder = os.path.join(os.path.dirname(os.path.abspath(options.out)), "run", options.cell)
    try:
        sizing = size_lif(options.parameters, folder)
    except (DesignError, SizingError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 2

    print(table(sizing))
    if not sizing.passed:
        for failure in sizing.failures:
            print(f"sizing FAIL {failure}", file=sys.stderr)
        return 1
    write_record(sizing, options.out)
    print(f"sizing PASS, wrote {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
