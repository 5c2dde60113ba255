import json
from pathlib import Path

import klayout.db as db
import pytest

from sugartile import DesignError
from sugartile import kit as kits
from sugartile.bias import LeakBias
from test_layout import labels, on_metal

SMALL = Path(__file__).parent / "cases" / "leak_bias" / "small.json"


def variant(tmp_path, change):
    values = json.loads(SMALL.read_text())
    change(values)
    path = tmp_path / "bias.json"
    path.write_text(json.dumps(values))
    return str(path)


# NETLIST
def test_netlist_lists_every_device():
    cell = LeakBias("leak_bias", parameters=str(SMALL))
    text = cell.spice()
    assert ".subckt leak_bias VDD VSS VREST VBLEAK VRFR VADP" in text
    assert "Xn_bleak VBLEAK VBLEAK VREST VSS sg13_lv_nmos w=0.5u l=2u ng=1" in text
    assert sum(line.startswith("X") for line in text.splitlines()) == 9


@pytest.mark.parametrize("change, message", [
    (lambda values: values["devices"]["n_rfr"].update(ng=2), "single-finger"),
    (lambda values: values["devices"]["n_rfr"].update(b="VREST"), "bulk on VSS"),
    (lambda values: values["devices"]["p_adp"].update(b="VSS"), "bulk on VDD"),
    (lambda values: values["devices"]["n_rfr"].pop("g"), "needs flavour"),
    (lambda values: values["devices"]["n_rfr"].update(w=0.1), "under the kit"),
    (lambda values: values["devices"].pop("n_adp") and values["devices"].pop("p_adp"), "VADP"),
    (lambda values: values.update(upper=["VSS", "VSS"]), "each bus net once"),
    (lambda values: values.update(extra=1), "must hold"),
])
def test_bad_parameters_fail(tmp_path, change, message):
    with pytest.raises(DesignError, match=message):
        LeakBias("leak_bias", parameters=variant(tmp_path, change))


def test_missing_parameters_fail(tmp_path):
    with pytest.raises(DesignError, match="cannot read"):
        LeakBias("leak_bias", parameters=str(tmp_path / "absent.json"))


# LAYOUT
def test_small_cell_tiles_with_its_ports_labelled(tmp_path):
    cell = LeakBias("leak_bias", parameters=str(SMALL))
    layout = db.Layout()
    layout.read(cell.write_gds(tmp_path / "leak_bias.gds"))
    top = layout.cell("leak_bias")
    kit = kits.load()
    found = labels(layout, top, kit)
    for port in cell.ports:
        assert port in found, port
        for metal, point in found[port]:
            assert on_metal(layout, top, kit, metal, point), port
