import json
import os
import re
import subprocess
import sys

import klayout.db as db
import pytest

from sugartile import DesignError, build
from sugartile import kit as kits
from sugartile.checks.footprint import measure
from sugartile.neuron import Lif
from sugartile.neuron.lif import PARAMETERS, plate_width
from test_layout import labels, on_metal

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def parameters(**changes):
    with open(PARAMETERS) as handle:
        values = json.load(handle)
    values.update(changes)
    return values


def write(folder, values, name="lif.json"):
    path = folder / name
    path.write_text(json.dumps(values))
    return str(path)


def plate_lines(text):
    """(name, top, bottom, w, l) of every cap_cmim line of a netlist, sizes in um."""
    found = []
    for words in (line.split() for line in text.splitlines()):
        if len(words) == 6 and words[3] == "cap_cmim":
            sizes = dict(word.rstrip("u").split("=") for word in words[4:])
            found.append((words[0][1:], words[1], words[2], float(sizes["w"]), float(sizes["l"])))
    return found


def boxes(path, name):
    """Top cell and the shapes of one drawn layer, hierarchy flattened, as boxes in nm sorted left to right."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    index = layout.find_layer(*kits.load().layer(name))
    if index is None:
        return layout, top, []
    region = db.Region(top.begin_shapes_rec(index))
    return layout, top, sorted((polygon.bbox() for polygon in region.each()), key=lambda box: box.left)


def plates_and_shapes(cell, path):
    """The netlist's plates paired with the MIM shapes, in row order, and the TopVia1 shapes."""
    _, _, mim = boxes(path, "MIM")
    _, _, vias = boxes(path, "TopVia1")
    return list(zip(plate_lines(cell.spice()), mim)), mim, vias


def vias_under(plate, vias):
    return [via for via in vias
            if via.top <= plate.bottom and via.left >= plate.left and via.right <= plate.right]


def footprint(path):
    result = subprocess.run([sys.executable, "-m", "sugartile.checks.footprint", str(path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}


# CFB PLATE
def test_cfb_width_by_hand():
    # w = (1000 fF - 0.08 x 57.68) / (1.5 x 57.68 + 0.08) = 995.39 / 86.60 = 11.494 um, and the drawn
    # plate is 1.5 x 11.49 x 57.68 + 0.08 x (11.49 + 57.68) = 994.10 + 5.53 = 999.64 fF.
    cell = build("lif")
    assert plate_width(cell.kit, 1e-12, 57.68) == pytest.approx(11.49)
    _, cfb = cell.plate_capacitances()
    assert cfb == pytest.approx(999.64e-15, rel=1e-5)
    assert cfb == pytest.approx(1e-12, rel=1e-3)
    assert re.search(r"^Xcfb IIN SPIKE cap_cmim w=11.49u l=57.68u$", cell.spice(), re.MULTILINE)


# HOLD PLATES
def test_hold_plates_up_to_three_picofarad(tmp_path):
    holds = [{"node": "refractory", "pf": 2.0}, {"node": "adaptation", "pf": 1.0}]
    cell = Lif("lif", parameters=write(tmp_path, parameters(hold_plates=holds)))
    plates = plate_lines(cell.spice())
    assert len(plates) == 5
    assert ("crefractory", "refractory", "VSS", 23.04, 57.68) in plates
    assert ("cadaptation", "adaptation", "VSS", 11.49, 57.68) in plates


@pytest.mark.parametrize("holds, message", [
    ([{"node": "refractory", "pf": 2.0}, {"node": "adaptation", "pf": 1.01}], "over 3 pF"),
    ([{"node": "IIN", "pf": 1.0}], "refractory or adaptation, not 'IIN'"),
    ([{"node": "refractory", "pf": 1.0}, {"node": "refractory", "pf": 1.0}], "one hold plate per node"),
    ({"node": "refractory", "pf": 1.0}, "must be a list"),
    ([{"node": "refractory"}], "node and pf"),
])
def test_bad_hold_plates(tmp_path, holds, message):
    with pytest.raises(DesignError, match=message):
        Lif("lif", parameters=write(tmp_path, parameters(hold_plates=holds)))


# DEFAULT TILING
@pytest.fixture(scope="module")
def tiled(tmp_path_factory):
    cell = build("lif")
    return cell, cell.write_gds(tmp_path_factory.mktemp("lif_layout") / "lif.gds")


def test_plates_drawn_as_netlisted(tiled):
    cell, path = tiled
    pairs, mim, vias = plates_and_shapes(cell, path)
    assert len(mim) == 5
    for (name, _, _, width, length), shape in pairs:
        assert (shape.width() / 1000, shape.height() / 1000) == pytest.approx((width, length)), name
    cfb = pairs[-1][1]
    assert len(vias_under(cfb, vias)) == 1


def test_ports_labelled_in_top_cell(tiled):
    cell, path = tiled
    layout = db.Layout()
    layout.read(path)
    top = layout.cell("lif")
    kit = kits.load()
    assert top is not None and top.is_top()
    found = labels(layout, top, kit)
    for port in cell.ports:
        assert port in found, f"no label {port} in the top cell"
        for metal, point in found[port]:
            assert on_metal(layout, top, kit, metal, point), f"label {port} at {point} is off {metal}"


def test_footprint_ratio(tiled):
    # The specification allows 1.25, and the floorplan aims at 1.10.
    _, path = tiled
    figures = measure(path)
    assert 1.0 < figures["ratio"] <= 1.10


def test_footprint_by_hand(tiled):
    # Width: 0.6 + 57.68 + 0.6 + 57.68 + 1.48 + 23.04 + 1.48 + 11.49 + 1.8 + 11.49 + 0.6 = 167.94 um: 0.6 um
    # between the two membrane plates, 1.48 um (TopMetal1 space less the PCell's two 80 nm insets) between
    # plates with different tops on one VSS sheet, and 1.8 um between two Metal5 sheets before Cfb.
    # Height: 1.78 um of islands below the row, 57.68 um of plate and 0.6 um of Metal5 above it.
    # MIM: 2 x 57.68^2 + 23.04 x 57.68 + 2 x 11.49 x 57.68 = 6653.96 + 1328.95 + 1325.49 = 9308.40 um2,
    # so 167.94 x 60.06 / 9308.40 = 10086.48 / 9308.40 = 1.0836.
    _, path = tiled
    figures = footprint(path)
    assert figures["width_um"] == pytest.approx(167.94)
    assert figures["height_um"] == pytest.approx(60.06)
    assert figures["mim_um2"] == pytest.approx(9308.40, abs=0.01)
    assert figures["ratio"] == pytest.approx(1.0836, abs=1e-4)


def test_one_ring_per_rail(tiled):
    _, path = tiled
    with open(os.path.splitext(path)[0] + ".ties.json") as handle:
        ties = json.load(handle)
    assert sorted((tie["model"], tie["pin"], tie["shape"]) for tie in ties) == [
        ("ntap1", "VDD", "ring"), ("ptap1", "VSS", "ring")]


# HOLD PLATE TILING
def test_refractory_plate_tiled(tmp_path):
    holds = [{"node": "refractory", "pf": 2.0}]
    cell = Lif("lif", parameters=write(tmp_path, parameters(hold_plates=holds)))
    path = cell.write_gds(tmp_path / "lif.gds")
    pairs, mim, vias = plates_and_shapes(cell, path)
    assert len(mim) == 4
    shapes = {name: shape for (name, *_), shape in pairs}
    assert shapes["crefractory"].width() == 23040
    # One island for each run of plates joined on TopMetal1: the Cmem pair, the refractory plate and Cfb.
    row_bottom = min(shape.bottom for shape in mim)
    assert len([via for via in vias if via.top <= row_bottom]) == 3
    for name in ("cmem2", "crefractory", "cfb"):
        assert len(vias_under(shapes[name], vias)) == 1, name

    figures = footprint(path)
    print(f"lif with a 2 pF refractory plate: ratio {figures['ratio']:.4f}")
    assert figures["ratio"] < 1.25


# MULTI-FINGER DEVICES
def test_fingered_device_not_tiled(tmp_path):
    values = parameters()
    values["devices"]["reset"]["ng"] = 2
    cell = Lif("lif", parameters=write(tmp_path, values))
    target = tmp_path / "lif.gds"
    with pytest.raises(DesignError, match=r"(?s)tiling lif failed.*single-finger devices, and reset has 2"):
        cell.write_gds(target)
    assert not target.exists()
