import os
import subprocess
import sys

import pytest

from sugartile.checks import spacing

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "make_check_cases.py")


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("spacing_cases")
    subprocess.run([sys.executable, CASES, str(folder)], check=True)
    return folder


def run(cases, name):
    return spacing.check(cases / f"{name}.gds")


# LIMITS
# A margin of None means that no gap falls under a wide-line rule.
@pytest.mark.parametrize("name, passed, margin", [
    ("m1_e_fail", False, -0.005),
    ("m1_e_pass", True, 0.005),
    ("m1_e_narrow", True, None),
    ("m1_e_short", True, None),
    ("mn_e_fail", False, -0.005),
    ("mn_e_pass", True, 0.005),
    ("mn_e_narrow", True, None),
    ("mn_e_short", True, None),
    ("m1_f_fail", False, -0.005),
    ("m1_f_pass", True, 0.005),
    ("m1_f_narrow", True, 0.375),
    ("m1_f_short", True, 0.375),
    ("mn_f_fail", False, -0.005),
    ("tm2_fail", False, -0.01),
    ("tm2_pass", True, 0.01),
    ("tm2_narrow", True, None),
    ("tm2_short", True, None),
    ("m1_notch", False, -0.005),
    ("m1_shielded", True, 0.03),
])
def test_limit(cases, name, passed, margin):
    result = run(cases, name)
    assert result.passed is passed, result.summary
    if margin is None:
        assert result.margin is None and result.figure is None
        assert result.summary.startswith("no gap beside a wide line")
    else:
        assert result.margin == pytest.approx(margin, abs=1e-6)


def test_space_hand_calculation(cases):
    # The narrow line starts 0.5 + 0.23 = 0.73 um up: 0.73 - 0.5 = 0.23 um, less 0.22 um of M1.e.
    result = run(cases, "m1_hand")
    assert result.figure == pytest.approx(0.73 - 0.5, abs=1e-6)
    assert result.margin == pytest.approx(0.23 - 0.22, abs=1e-6)


# LEAST IN BOTH ORDERS
@pytest.mark.parametrize("name", ["m1_least_first", "m1_least_last"])
def test_least_of_two(cases, name):
    result = run(cases, name)
    assert result.figure == pytest.approx(0.23, abs=1e-6)
    assert result.margin == pytest.approx(0.01, abs=1e-6)


@pytest.mark.parametrize("name, layer", [("layers_metal1_least", "Metal1"), ("layers_metal2_least", "Metal2")])
def test_least_over_layers(cases, name, layer):
    result = run(cases, name)
    assert result.margin == pytest.approx(0.01, abs=1e-6)
    assert f"beside wide {layer} " in result.summary
