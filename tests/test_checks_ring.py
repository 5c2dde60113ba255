import os
import subprocess
import sys

import pytest

from sugartile.checks import ring

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "make_check_cases.py")


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ring_cases")
    subprocess.run([sys.executable, CASES, str(folder)], check=True)
    return folder


def run(cases, name):
    return ring.check(cases / f"{name}.gds")


@pytest.mark.parametrize("name", ["ring_nmos", "ring_pmos"])
def test_closed_ring(cases, name):
    result = run(cases, name)
    assert result.passed, result.lines
    assert "1 ring, 1 of 1 devices enclosed" in result.summary


def test_ring_width_hand_calculation(cases):
    # A 6 um ring with a 4.4 um hole: (6 - 4.4) / 2 = 0.8 um each side.
    result = run(cases, "ring_nmos")
    assert result.figure == pytest.approx(0.8, abs=1e-6)
    assert result.margin == pytest.approx(0.8, abs=1e-6)


# OPEN AND MISPLACED RINGS
@pytest.mark.parametrize("name, margin", [
    # The U's arms face each other across the 5.2 - 0.8 = 4.4 um hole.
    ("ring_side_missing", -4.4),
    ("ring_metal_cut", -0.5),
])
def test_open_ring(cases, name, margin):
    result = run(cases, name)
    assert not result.passed
    assert "0 of 1 devices enclosed" in result.summary
    assert result.margin == pytest.approx(margin, abs=1e-6)


def test_device_outside_ring(cases):
    result = run(cases, "ring_device_outside")
    assert not result.passed
    assert "1 of 2 devices enclosed" in result.summary
    assert any("not inside a closed substrate-tie ring" in line for line in result.lines)


def test_wrong_tie_type(cases):
    result = run(cases, "ring_wrong_tie")
    assert not result.passed
    assert "0 of 1 devices enclosed" in result.summary
    assert any("pmos device" in line and "not a well-tie ring" in line for line in result.lines)


# LEAST AND LARGEST IN BOTH ORDERS
@pytest.mark.parametrize("name", ["ring_widths_narrow_first", "ring_widths_narrow_last"])
def test_least_width(cases, name):
    result = run(cases, name)
    assert result.passed
    assert "2 rings, 2 of 2 devices enclosed" in result.summary
    assert result.margin == pytest.approx(0.6, abs=1e-6)


@pytest.mark.parametrize("name", ["ring_cuts_wide_first", "ring_cuts_wide_last"])
def test_largest_gap(cases, name):
    result = run(cases, name)
    assert not result.passed
    assert result.margin == pytest.approx(-0.6, abs=1e-6)
