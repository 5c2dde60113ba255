import os

import pytest

from sugartile import handvalues
from sugartile.errors import DesignError
from sugartile.kit import load

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "handvalues")


def case(name):
    return os.path.join(CASES, name)


def rows(kick="kick.out", netlist="lif_extracted.spice", hand="hand.json", firing="firing.out",
         refractory="refractory.out"):
    return {row[0]: row for row in handvalues.compare(case(hand), case(kick), case(netlist), case(firing),
                                                      case(refractory))}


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
    (dict(kick="kick_nan.out"), "kick figure kick_mv of nan"),
    (dict(kick="kick_garbled.out"), "unparsed kick line"),
    (dict(firing="none.out"), "cannot read the firing run"),
    (dict(firing="firing_garbled.out"), "unparsed firing line"),
    (dict(firing="firing_silent.out"), "holds no crowbar_na line"),
    (dict(firing="firing_twice.out"), "holds 2 crowbar_na values"),
    (dict(hand="hand_without_crowbar.json"), "holds no crowbar peak_na"),
    (dict(hand="hand_without_hold.json"), "holds no hold table"),
    (dict(hand="hand_hold_zero.json"), "positive currents"),
    (dict(refractory="none.out"), "cannot read the refractory run"),
    (dict(refractory="refractory_garbled.out"), "unparsed refractory line"),
    (dict(refractory="refractory_silent.out"), "holds no time_ms line"),
    (dict(refractory="refractory_twice.out"), "holds 2 time_ms"),
    (dict(refractory="refractory_high_peak.out"), "not inside the hold table"),
    (dict(refractory="refractory_low_peak.out"), "not inside the hold table"),
    (dict(netlist="lif_garbled.spice"), "unparsed cap_cmim parameter"),
    (dict(netlist="lif_no_cmem.spice"), "no cap_cmim from IIN to VSS"),
])
def test_missing_or_garbled_input_fails(arguments, message):
    with pytest.raises(DesignError, match=message):
        rows(**arguments)


def test_command_exit_codes(capsys):
    common = ["--hand", case("hand.json"), "--firing", case("firing.out"), "--refractory", case("refractory.out")]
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


# JUST INSIDE AND JUST PAST THE CROWBAR BAND OF 0.80 TO 1.25 OF 85.26 nA (68.21 nA AND 106.58 nA)
@pytest.mark.parametrize("crowbar, within", [("68.1", False), ("68.3", True), ("106.5", True), ("106.7", False)])
def test_crowbar_band_edges(crowbar, within):
    assert rows(firing=f"firing_{crowbar}.out")["crowbar_na"][-1] is within


def test_crowbar_against_the_dc_sweep():
    # The meas line of the firing run, which carries an "at=", is not read as a second value.
    figure, measured, hand, ratio, band, within = rows()["crowbar_na"]
    assert measured == pytest.approx(85.62)
    assert ratio == pytest.approx(85.62 / 85.26)
    assert within


# HOLD
# The table's current rises linearly, I = 0.3 nA + 0.5 nA/V x V, so the hold from 0.9 V down to 0.3 V
# on 2 pF is 2 pF / 0.5 nA/V x ln((0.3 + 0.45) / (0.3 + 0.15)) = 4 ms x 0.510826 = 2.04330 ms.
def test_hold_against_the_integrated_discharge():
    figure, measured, hand, ratio, band, within = rows()["hold_ms"]
    assert hand == pytest.approx(2.04330, rel=1e-4)
    assert measured == 2.1
    assert within


def test_hold_of_a_constant_current():
    # 2 pF over 0.6 V at 0.5 nA is 2.4 ms.
    assert handvalues.hold_ms(2.0, 0.3, [0.2, 1.0], [0.5, 0.5], 0.9) == pytest.approx(2.4, rel=1e-6)


# JUST INSIDE AND JUST PAST THE HOLD BAND OF 0.80 TO 1.25 OF 2.04330 ms (1.63464 ms AND 2.55413 ms)
@pytest.mark.parametrize("hold, within", [("1.634", False), ("1.636", True), ("2.554", True), ("2.555", False)])
def test_hold_band_edges(hold, within):
    assert rows(refractory=f"refractory_{hold}.out")["hold_ms"][-1] is within
