import sys

from ..errors import DesignError
from ..spice import read_plates
from .common import CheckError, Layout

# The drawn MIM and the extracted plates' w times l must agree this closely.
NETLIST_AGREEMENT = 0.001


def measure(path, netlist=None):
    """Bounding box of the top cell over its drawn cap_cmim (MIM) area, with both areas in um2.

    Given the cell's extracted netlist, the MIM area is also summed from its cap_cmim devices and
    must agree with the drawn area.
    """
    layout = Layout(path)
    layout.require("footprint", ["MIM"])
    box = layout.top.bbox()
    width, height = layout.um(box.width()), layout.um(box.height())
    mim = layout.region("MIM").area() * layout.dbu ** 2
    figures = dict(width_um=width, height_um=height, bbox_um2=width * height, mim_um2=mim,
                   ratio=width * height / mim)
    if netlist is not None:
        devices = read_plates(netlist)
        if not devices:
            raise DesignError(f"{netlist} holds no cap_cmim")
        extracted = sum(width * length * multiple for _, _, width, length, multiple in devices)
        if abs(extracted - mim) > NETLIST_AGREEMENT * mim:
            raise DesignError(f"the netlist's cap_cmim area of {extracted:.6g} um2 differs from the drawn "
                              f"MIM of {mim:.6g} um2 by more than {NETLIST_AGREEMENT:.1%}")
        figures["netlist_mim_um2"] = extracted
    return figures


def main(arguments):
    netlist = None
    if len(arguments) == 3 and arguments[1] == "--netlist":
        netlist = arguments[2]
    elif len(arguments) != 1:
        print("usage: python3 -m sugartile.checks.footprint FILE.gds [--netlist EXTRACTED.spice]", file=sys.stderr)
        return 2
    try:
        figures = measure(arguments[0], netlist)
    except (CheckError, DesignError) as error:
        print(f"footprint: {arguments[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
