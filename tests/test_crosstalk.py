import os
import shutil

import pytest

from sugartile import crosstalk
from sugartile.errors import DesignError

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "crosstalk")
STOP = 50e-3
START = 1e-3


def folder(tmp_path, variant=None, drop=None):
    """base/ with one variant's file laid over it, or one run removed."""
    for name in os.listdir(os.path.join(CASES, "base")):
        shutil.copy(os.path.join(CASES, "base", name), tmp_path / name)
    if variant:
        for name in os.listdir(os.path.join(CASES, variant)):
            shutil.copy(os.path.join(CASES, variant, name), tmp_path / name)
    if drop:
        os.remove(tmp_path / f"{drop}.txt")
    return str(tmp_path)


def figures(tmp_path, variant=None, drop=None):
    return crosstalk.measure(folder(tmp_path, variant, drop), STOP, START, 1.2)


# BASE
def test_base_figures(tmp_path):
    # Alone the neuron fires every 8 ms (125 Hz), busy every 8.4 ms: 1 - 8/8.4 = 4.762%.
    result = figures(tmp_path)
    assert result["idle_spikes"] == 0 and result["near_spikes"] == 0
    assert result["rate_alone_hz"] == pytest.approx(125.0, rel=1e-6)
    assert result["rate_busy_hz"] == pytest.approx(1 / 8.4e-3, rel=1e-6)
    assert result["rate_shift_pct"] == pytest.approx(100 * (1 - 8 / 8.4), rel=1e-6)
    assert result["vrest_dc_mv"] == pytest.approx(200.0)
    assert result["rise_mv"] == pytest.approx(30.0) and result["dip_mv"] == pytest.approx(12.0)
    assert result["excursion_mv"] == pytest.approx(30.0)
    assert result["neighbour_spikes"] == 17


# JUST PAST THE LIMITS OF THE RAIL ROWS (0 spikes, 5%)
@pytest.mark.parametrize("variant, name, value", [
    ("idle_one_spike", "idle_spikes", 1),
    ("near_one_spike", "near_spikes", 1),
    ("busy_5.10", "rate_shift_pct", 100 * (1 - 8 / 8.43)),
    ("busy_faster", "rate_shift_pct", 100 * (8 / 7.6 - 1)),
])
def test_just_past_a_limit(tmp_path, variant, name, value):
    result = figures(tmp_path, variant)
    assert result[name] == pytest.approx(value, rel=1e-6)
    assert value > (5 if name == "rate_shift_pct" else 0)
    assert result["rate_shift_pct"] <= 5 or name == "rate_shift_pct"


# WORST OF RISE AND DIP
@pytest.mark.parametrize("variant, rise, dip", [("dip_larger", 25.0, 40.0), ("rise_larger", 40.0, 12.0)])
def test_excursion_is_the_larger_of_rise_and_dip(tmp_path, variant, rise, dip):
    # The idle and near runs rise by 20 mV and 25 mV and dip by 8 mV and 10 mV.
    result = figures(tmp_path, variant)
    assert result["rise_mv"] == pytest.approx(rise)
    assert result["dip_mv"] == pytest.approx(dip)
    assert result["excursion_mv"] == pytest.approx(max(rise, dip))


# BROKEN INPUTS
@pytest.mark.parametrize("variant, drop, message", [
    (None, "near", "cannot read"),
    ("garbled", None, "unparsed"),
    ("header", None, "does not start with the header"),
    ("short", None, "not from 0 to 0.05 s"),
    ("backwards", None, "time does not rise"),
    ("nan", None, "not finite"),
    ("missing_value", None, "3 values, not 4"),
    ("silent_neighbour", None, "busy neighbour fired 2 times"),
    ("alone_neighbour", None, "neighbour without input fired 1 times"),
    ("few_spikes", None, "too few for a rate"),
])
def test_broken_input_fails(tmp_path, variant, drop, message):
    with pytest.raises(DesignError, match=message):
        figures(tmp_path, variant, drop)


def test_command_exit_codes(tmp_path, capsys):
    (tmp_path / "base").mkdir()
    base = folder(tmp_path / "base")
    common = ["--stop", str(STOP), "--start", str(START)]
    assert crosstalk.main(["--folder", base] + common) == 0
    broken = tmp_path / "broken"
    broken.mkdir()
    assert crosstalk.main(["--folder", folder(broken, drop="idle")] + common) == 0
    out = capsys.readouterr().out
    assert "rate_shift_pct = 4.7619" in out and "idle_spikes = 0" in out and "crosstalk: cannot read" in out
    empty = tmp_path / "empty"
    empty.mkdir()
    assert crosstalk.main(["--folder", str(empty)] + common) == 2
    out = capsys.readouterr().out
    assert " = " not in out and out.count("crosstalk: ") == 5


# A RUN THAT ENDS EARLY COSTS ONLY ITS OWN FIGURES
@pytest.mark.parametrize("drop, kept, lost", [
    ("idle", {"near_spikes", "rate_shift_pct", "vrest_dc_mv"}, {"idle_spikes", "excursion_mv"}),
    ("near", {"idle_spikes", "rate_shift_pct", "vrest_dc_mv"}, {"near_spikes", "excursion_mv"}),
    ("busy", {"idle_spikes", "near_spikes", "vrest_dc_mv"}, {"rate_shift_pct", "excursion_mv"}),
    ("alone", {"idle_spikes", "near_spikes", "excursion_mv"}, {"rate_shift_pct", "vrest_dc_mv"}),
])
def test_each_figure_from_its_own_runs(tmp_path, drop, kept, lost):
    result, problems = crosstalk.measure_each(folder(tmp_path, drop=drop), STOP, START, 1.2)
    assert kept <= set(result) and not lost & set(result)
    assert any("cannot read" in problem for problem in problems)


def test_short_run_keeps_the_others(tmp_path, capsys):
    # short/ holds a busy run that ends at 30 ms.
    assert crosstalk.main(["--folder", folder(tmp_path, "short"), "--stop", str(STOP), "--start", str(START)]) == 0
    out = capsys.readouterr().out
    assert "idle_spikes = 0" in out and "near_spikes = 0" in out and "vrest_dc_mv = 200" in out
    assert "rate_shift_pct" not in out and "excursion_mv" not in out and "not from 0 to 0.05 s" in out


# BIAS AND INPUTS
def test_bias_values_read_once_each():
    log = "vbleak_v            =  2.300106e-01\nvrfr_v = 2.0e-01\nswept_a = 2.96e-10\n"
    assert crosstalk.bias_values(log) == {"vbleak_v": 0.2300106, "vrfr_v": 0.2, "swept_a": 2.96e-10}


@pytest.mark.parametrize("log", [
    "vbleak_v = 0.23\nvrfr_v = 0.2\n",
    "vbleak_v = 0.23\nvrfr_v = 0.2\nswept_a = 3e-10\nswept_a = 4e-10\n",
    "vbleak_v = 0.23\nvrfr_v = nan0.2x\nswept_a = 3e-10\n",
    "",
])
def test_bias_values_missing_or_garbled_fail(log):
    with pytest.raises(DesignError):
        crosstalk.bias_values(log)


def test_inputs_of_each_run():
    # Neuron 1 at 0.9 times a 300 pA onset in the near run, at 1 nA in the busy and alone runs; the
    # neighbours at 5 nA except in the alone run. Every source steps at the start.
    near = crosstalk.inputs("near", 3, 300e-12, 1e-3, 30e-3)
    assert [source[0] for source in near] == ["Iin1", "Iin2", "Iin3"]
    assert near[0][3] == [(0, 0), (1e-3, 0), (1e-3 + 1e-6, pytest.approx(270e-12)), (30e-3, pytest.approx(270e-12))]
    assert near[2][3][-1] == (30e-3, 5e-9)
    assert crosstalk.inputs("idle", 2, 300e-12, 1e-3, 30e-3)[0][3][-1] == (30e-3, 0.0)
    assert crosstalk.inputs("busy", 2, 300e-12, 1e-3, 30e-3)[0][3][-1] == (30e-3, 1e-9)
    alone = crosstalk.inputs("alone", 2, 300e-12, 1e-3, 30e-3)
    assert alone[0][3][-1] == (30e-3, 1e-9) and alone[1][3][-1] == (30e-3, 0.0)
    with pytest.raises(DesignError):
        crosstalk.inputs("quiet", 2, 300e-12, 1e-3, 30e-3)
