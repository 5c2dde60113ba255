import os

import pytest

from sugartile import handvalues
from sugartile.errors import DesignError
from sugartile.kit import load

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "handvalues")


def case(name):
    return os.path.join(CASES, name)


def rows(kick="kick.out", netlist="lif_extracted.spice", hand="hand.json"):
    return {row[0]: row for row in handvalues.compare(case(hand), case(kick), case(netlist))}


def test_extracted_cell_within_both_bands():
    result = rows()
    figure, kick, hand, ratio, _, within = result["kick_mv"]
    assert kick == pytest.approx((104.2 + 104.1 + 104.4) / 3)
    assert hand == pytest.approx(109.091)
    assert within
    # Two plates of 57.68 um: 2 (1.5 fF/um2 · 57.68² + 0.04 fF/um · 4 · 57.68) = 9.99944 pF, so 7.1996 pJ.
    _, energy, hand, ratio, _, within = result["energy_pj"]
    assert energy == pytest.approx(0.5 * 9.99944e-12 * 1.44 * 1e12, rel=1e-4)
    assert within


def test_cmem_doubled_fails_both():
    result = rows(kick="kick_cmem_doubled.out", netlist="lif_cmem_doubled.spice")
    assert result["energy_pj"][3] == pytest.approx(2.0, rel=1e-3)
    assert not result["energy_pj"][-1]
    assert not result["kick_mv"][-1]


def test_cfb_to_spike_is_not_membrane_capacitance():
    capacitance = handvalues.membrane_capacitance(case("lif_extracted.spice"), load())
    assert capacitance == pytest.approx(9.99944e-12, rel=1e-4)


@pytest.mark.parametrize("arguments, message", [
    (dict(kick="none.out"), "cannot read the kick run"),
    (dict(netlist="none.spice"), "cannot read the netlist"),
    (dict(hand="none.json"), "cannot read the hand values"),
    (dict(hand="kick.out"), "is not valid JSON"),
    (dict(hand="hand_without_nominal.json"), "holds no nominal"),
    (dict(kick="kick_none.out"), "holds no kick_mv line"),
    (dict(kick="kick_nan.out"), "kick of nan"),
    (dict(kick="kick_garbled.out"), "unparsed kick line"),
    (dict(netlist="lif_garbled.spice"), "unparsed cap_cmim parameter"),
    (dict(netlist="lif_no_cmem.spice"), "no cap_cmim from IIN to VSS"),
])
def test_missing_or_garbled_input_fails(arguments, message):
    with pytest.raises(DesignError, match=message):
        rows(**arguments)


def test_command_exit_codes(capsys):
    common = ["--hand", case("hand.json")]
    assert handvalues.main(common + ["--kick", case("kick.out"), "--netlist", case("lif_extracted.spice")]) == 0
    assert handvalues.main(common + ["--kick", case("kick_cmem_doubled.out"),
                                     "--netlist", case("lif_cmem_doubled.spice")]) == 1
    assert handvalues.main(common + ["--kick", case("kick.out"), "--netlist", case("none.spice")]) == 2
    assert "FAIL" in capsys.readouterr().out


# JUST INSIDE AND JUST PAST THE KICK BAND OF 0.80 TO 1.02 OF 109.09 mV
@pytest.mark.parametrize("kick, within", [("87.2", False), ("87.4", True), ("111.2", True), ("111.4", False)])
def test_kick_band_edges(kick, within):
    assert rows(kick=f"kick_{kick}.out")["kick_mv"][-1] is within


# JUST INSIDE AND JUST PAST THE ENERGY BAND OF 0.90 TO 1.10 OF 7.2 pJ
@pytest.mark.parametrize("ratio, within", [("0.898", False), ("0.902", True), ("1.098", True), ("1.102", False)])
def test_energy_band_edges(ratio, within):
    result = rows(netlist=f"lif_energy_{ratio}.spice")["energy_pj"]
    assert result[3] == pytest.approx(float(ratio), abs=2e-4)
    assert result[-1] is within
