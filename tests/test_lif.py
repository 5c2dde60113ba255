import json
import re

import pytest

from sugartile import DesignError, build
from sugartile.neuron import Lif
from sugartile.neuron.lif import PARAMETERS, TOPOLOGY


def parameters():
    with open(PARAMETERS) as handle:
        return json.load(handle)


def write(tmp_path, values):
    path = tmp_path / "lif.json"
    path.write_text(json.dumps(values) if not isinstance(values, str) else values)
    return str(path)


def test_netlist_devices():
    text = build("lif").spice()
    assert re.search(r"^\.subckt lif VDD VSS VREST VBLEAK VRFR VADP IIN SPIKE$", text, re.MULTILINE)
    devices = [line.split() for line in text.splitlines() if line.startswith("X")]
    transistors = [words for words in devices if words[5] in ("sg13_lv_nmos", "sg13_lv_pmos")]
    plates = [words for words in devices if words[3] == "cap_cmim"]
    assert len(transistors) == 11
    assert len(plates) == 5
    assert not re.search(r"\bm\s*=", text, re.IGNORECASE)


def test_leak_and_reset_sizes():
    text = build("lif").spice()
    assert "Xleak IIN VBLEAK VREST VSS sg13_lv_nmos w=0.5u l=2u ng=1" in text
    assert re.search(r"^Xreset IIN refractory VREST VSS sg13_lv_nmos w=2u ", text, re.MULTILINE)


def test_nodes_charged_only_from_spike():
    # A channel that touches the refractory or adaptation node leads only to SPIKE or to VSS.
    for name, (drain, gate, source, body) in TOPOLOGY.items():
        for node, other in ((drain, source), (source, drain)):
            if node in ("refractory", "adaptation"):
                assert other in ("SPIKE", "VSS"), name


def test_chargers_conduct_only_from_spike():
    # Both chargers are PMOS from SPIKE gated by fire_n, so they are off at rest with their gate
    # 1.2 V above both terminals.
    for name in ("rfr_charge", "adp_pump"):
        drain, gate, source, body = TOPOLOGY[name]
        assert (gate, source, body) == ("fire_n", "SPIKE", "VDD"), name
    assert build("lif").devices["rfr_charge"][0] == "pmos"


def test_flavour_follows_the_body(tmp_path):
    values = parameters()
    values["devices"]["rfr_charge"]["flavour"] = "nmos"
    with pytest.raises(DesignError, match="body on VDD, so it must be pmos"):
        Lif("lif", parameters=write(tmp_path, values))
    values = parameters()
    values["devices"]["reset"]["flavour"] = "pmos"
    with pytest.raises(DesignError, match="body on VSS, so it must be nmos"):
        Lif("lif", parameters=write(tmp_path, values))


def test_plates_hand_calculation():
    # Two 5 pF plates: 1.5 fF/um2 x s^2 + 0.16 fF/um x s = 5000 fF gives s = 57.68 um, and
    # 1.5 x 57.68^2 + 0.16 x 57.68 = 4990.5 + 9.2 = 4999.7 fF. Cfb is 11.49 um by 57.68 um:
    # 1.5 x 11.49 x 57.68 + 0.08 x (11.49 + 57.68) = 994.1 + 5.5 = 999.6 fF.
    cell = build("lif")
    assert cell.cmem_side == pytest.approx(57.68)
    cmem, cfb = cell.plate_capacitances()
    assert cmem == pytest.approx(2 * 4999.7e-15, rel=1e-4)
    assert cfb == pytest.approx(999.6e-15, rel=1e-4)


def test_cmem_plate_over_eight_picofarad(tmp_path):
    values = parameters()
    values["cmem_plates"] = 1
    with pytest.raises(DesignError, match="8 pF"):
        Lif("lif", parameters=write(tmp_path, values))
    values["cmem_pf"] = 7.9
    Lif("lif", parameters=write(tmp_path, values))


@pytest.mark.parametrize("damage, message", [
    (lambda values: values.pop("cfb_pf"), "lack cfb_pf"),
    (lambda values: values["devices"].pop("leak"), "exactly the devices"),
    (lambda values: values["devices"]["leak"].update(w="0.5u"), "number"),
    (lambda values: values["devices"]["leak"].update(w=0.14), "under the kit"),
    (lambda values: values["devices"]["leak"].update(ng=0), "at least 1"),
    (lambda values: values.update(cmem_pf=-10), "positive"),
])
def test_bad_parameters(tmp_path, damage, message):
    values = parameters()
    damage(values)
    with pytest.raises(DesignError, match=message):
        Lif("lif", parameters=write(tmp_path, values))


def test_garbled_and_missing_files(tmp_path):
    with pytest.raises(DesignError, match="not valid JSON"):
        Lif("lif", parameters=write(tmp_path, "{ devices: leak"))
    with pytest.raises(DesignError, match="cannot read"):
        Lif("lif", parameters=str(tmp_path / "absent.json"))
    with pytest.raises(DesignError, match="one JSON object"):
        Lif("lif", parameters=write(tmp_path, "[1, 2]"))

