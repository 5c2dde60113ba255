import math
import os
import subprocess
import sys

import pytest

from sugartile.checks import latchup

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "make_check_cases.py")


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("latchup_cases")
    subprocess.run([sys.executable, CASES, str(folder)], check=True)
    return folder


def run(cases, name):
    return latchup.check(cases / f"{name}.gds")


# LIMIT
@pytest.mark.parametrize("name, worst, passed", [("lu_19_99", 19.99, True), ("lu_20_01", 20.01, False)])
def test_limit(cases, name, worst, passed):
    result = run(cases, name)
    assert result.passed is passed
    assert result.figure == pytest.approx(worst, abs=0.005)
    assert result.margin == pytest.approx(20 - worst, abs=0.005)


def test_corner_hand_calculation(cases):
    # The N+ corner at (13, 17) um lies (12, 16) um from the tie's corner at (1, 1) um:
    # sqrt(12^2 + 16^2) = sqrt(144 + 256) = 20.0 um.
    result = run(cases, "lu_corner")
    assert result.figure == pytest.approx(math.sqrt(12 ** 2 + 16 ** 2), abs=0.001)
    assert result.margin == pytest.approx(0, abs=0.001)


@pytest.mark.parametrize("name", ["lu_near_first", "lu_far_first"])
def test_worst_of_two(cases, name):
    assert run(cases, name).figure == pytest.approx(15, abs=0.005)


# NO TIE, NO N+
def test_no_tie(cases):
    result = run(cases, "lu_no_tie")
    assert not result.passed
    assert result.summary == "N+ area but no substrate tie"


def test_no_nplus(cases):
    result = run(cases, "lu_no_nplus")
    assert result.passed
    assert result.summary == "no N+ area"
