import os
import subprocess
import sys

import pytest

from sugartile import build
from sugartile.checks import CHECKS, CheckError
from sugartile.checks import __main__ as command

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def checks(*arguments):
    return subprocess.run([sys.executable, "-m", "sugartile.checks", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True)


# FILES NO CHECK CAN RUN ON
BROKEN = [
    ("ring", "missing", "no such file"),
    ("ring", "garbled", "not a GDS file"),
    ("ring", "only_metal1", "no Activ, GatPoly shapes"),
    ("ring", "two_tops", "expected one top cell"),
]


@pytest.mark.parametrize("check, name, message", BROKEN)
def test_broken_file_raises(cases, check, name, message):
    with pytest.raises(CheckError, match=message):
        CHECKS[check](cases / f"{name}.gds")


@pytest.mark.parametrize("check, name, message", BROKEN)
def test_broken_file_exits_2(cases, check, name, message):
    result = checks(check, cases / f"{name}.gds")
    assert result.returncode == 2
    assert "ERROR" in result.stdout and message in result.stdout


# EXIT CODES
def test_pass_exits_0(cases):
    result = checks("ring", cases / "ring_nmos.gds", cases / "ring_pmos.gds")
    assert result.returncode == 0
    assert [line.split()[-1] for line in result.stdout.splitlines()] == ["PASS", "PASS"]


def test_fail_exits_1(cases):
    result = checks("ring", cases / "ring_nmos.gds", cases / "ring_metal_cut.gds")
    assert result.returncode == 1
    assert [line.split()[-1] for line in result.stdout.splitlines()] == ["PASS", "FAIL"]


def test_error_beats_fail(cases):
    result = checks("ring", cases / "ring_metal_cut.gds", cases / "missing.gds")
    assert result.returncode == 2


def test_crash_exits_2(cases, monkeypatch, capsys):
    def crash(path):
        raise ZeroDivisionError("division by zero")

    monkeypatch.setitem(command.CHECKS, "ring", crash)
    assert command.main(["ring", str(cases / "ring_nmos.gds")]) == 2
    assert "crashed" in capsys.readouterr().out


def test_usage_exits_2():
    assert checks("density", "x.gds").returncode == 2
    assert checks("ring").returncode == 2


# TILED CELLS
@pytest.mark.parametrize("name", ["guard_ring_n", "guard_ring_p"])
def test_tiled_cell(name, tmp_path):
    result = CHECKS["ring"](build(name).write_gds(tmp_path / f"{name}.gds"))
    assert result.passed, result.summary
