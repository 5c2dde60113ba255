import os
import re

import pytest

from sugartile import CELLS, DesignError, build
from sugartile.kit import load
from sugartile.primitives.cmim_plate import least_side, plate_capacitance


def devices(text):
    found = []
    for line in text.splitlines():
        if line.startswith("X"):
            words = line.split()
            values = dict(word.split("=", 1) for word in words if "=" in word)
            plain = [word for word in words if "=" not in word]
            found.append((plain[0], plain[1:-1], plain[-1], values))
    return found


# PLATES
@pytest.mark.parametrize("name", [name for name, (kind, _) in CELLS.items() if kind == "cmim_plate"])
def test_plate_netlist(name):
    params = CELLS[name][1]
    cell = build(name)
    text = cell.spice()
    assert re.search(rf"^\.subckt {name} TOP BOT$", text, re.MULTILINE)
    plates = devices(text)
    assert len(plates) == params.get("columns", 1) * params.get("rows", 1)
    assert {model for _, _, model, _ in plates} == {"cap_cmim"}
    assert {tuple(nodes) for _, nodes, _, _ in plates} == {("TOP", "BOT")}
    assert len({(values["w"], values["l"]) for _, _, _, values in plates}) == 1
    assert not re.search(r"\bm\s*=", text, re.IGNORECASE)


def test_plate_size_hand_calculation():
    # Two columns in 117.2 x 58.9 um: (117.2 - 2 x 0.6 - 0.6) / 2 = 57.7 um wide, 58.9 - 1.2 = 57.7 um long.
    plates = build("cmim_plate_cmem").plates
    assert (plates.plate_width, plates.plate_length) == (57.7, 57.7)
    # 1.5 fF/um2 x 57.7^2 + 0.04 fF/um x 4 x 57.7 = 4993.935 + 9.232 fF per plate.
    assert plates.capacitance() == pytest.approx(2 * 5003.167e-15, rel=1e-6)


def test_least_plate_side():
    # Two TopVia1 cuts: 2 x 0.36 + 2 x 0.42 + 0.84 = 2.4 um, whose TopMetal1 is 2 x 0.42 + 0.84 + 2 x 0.42 = 2.52 um wide.
    assert least_side(load()) == pytest.approx(2.4)


def test_pair_under_plates_netlist():
    text = build("cmim_over_pair").spice()
    assert re.search(r"^\.subckt cmim_over_pair DA DB GA GB S B TOP BOT$", text, re.MULTILINE)
    found = devices(text)
    assert sorted(model for _, _, model, _ in found) == ["cap_cmim", "cap_cmim", "sg13_lv_nmos", "sg13_lv_nmos"]


@pytest.mark.parametrize("params, message", [
    (dict(width=3.6, height=3.6), None),
    (dict(width=3.59, height=3.6), "least side"),
    (dict(width=74.17, height=74.17), None),
    (dict(width=74.18, height=74.18), "8 pF"),
    (dict(width="27u", height=27.0), "number"),
    (dict(width=27.0, height=27.0, columns=0), "at least 1"),
    (dict(width=27.0, height=27.0, columns=1.5), "whole number"),
    (dict(width=27.0, height=27.0, plates=2), "takes"),
])
def test_plate_parameters(tmp_path, params, message):
    target = tmp_path / "plate.spice"
    if message is None:
        build("plate", "cmim_plate", params).write_spice(target)
        assert target.exists()
        return
    with pytest.raises(DesignError, match=message):
        build("plate", "cmim_plate", params).write_spice(target)
    assert not target.exists()


def test_largest_plate_hand_calculation():
    # 1.5 fF/um2 x 72.97^2 + 0.04 fF/um x 4 x 72.97 = 7986.93 + 11.68 = 7998.6 fF, under 8 pF; one
    # more 10 nm on both sides gives 8000.8 fF. The 8 pF limit binds before the 5625 um2 plate area (75 x 75 um).
    assert plate_capacitance(load(), 72.97, 72.97) == pytest.approx(7998.6e-15, rel=1e-4)
    assert plate_capacitance(load(), 72.98, 72.98) > 8e-12


def test_pair_too_large_for_its_plates(tmp_path):
    cell = build("tight", "cmim_over_pair", dict(pair=dict(flavour="nmos", w=4.0, l=0.5, fingers=4),
                                                 width=6.0, height=3.6, columns=1))
    target = tmp_path / "tight.gds"
    with pytest.raises(DesignError, match="does not fit"):
        cell.write_gds(target)
    assert not target.exists()


# STRAP ROWS
@pytest.mark.parametrize("name", [name for name, (kind, _) in CELLS.items() if kind == "strap_row"])
def test_strap_netlist(name):
    params = CELLS[name][1]
    text = build(name).spice()
    assert re.search(rf"^\.subckt {name} D G S STRAP$", text, re.MULTILINE)
    (device,) = devices(text)
    assert device[1] == ["D", "G", "S", "STRAP"]
    assert device[2] == {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}[params["flavour"]]
    assert device[3]["w"] == f"{params['served']['w']:g}u"
    assert device[3]["ng"] == str(params["served"]["fingers"])


@pytest.mark.parametrize("params, message", [
    (dict(flavour="nmos", length=0.78), None),
    (dict(flavour="nmos", length=0.77), "under"),
    (dict(flavour="pmos", length=1.0), None),
    (dict(flavour="pmos", length=0.99), "under"),
    (dict(flavour="nmos", length=None), "number"),
    (dict(flavour="nokit", length=2.0), "flavour"),
    (dict(flavour="nmos", length=2.0, served=dict(w=2.0, l=0.13, fingers=3)), "even"),
])
def test_strap_parameters(tmp_path, params, message):
    target = tmp_path / "strap.spice"
    if message is None:
        build("strap", "strap_row", params).write_spice(target)
        assert os.path.exists(target)
        return
    with pytest.raises(DesignError, match=message):
        build("strap", "strap_row", params).write_spice(target)
    assert not target.exists()


def test_strap_in_a_wrong_kit():
    with pytest.raises(DesignError, match="nokit"):
        build("strap", "strap_row", dict(flavour="nmos", length=2.0), kit="nokit")
