import os
import shutil
import subprocess

import pytest

from sugartile import segdeck, segments
from sugartile.errors import DesignError

DECK = """bench: a test deck
Vdd vdd 0 {vdd}
Iin 0 iin dc 0 pwl(0 0 10u 0 11u 1n)
xdut vdd 0 iin spike lif
.option method=gear
.control
* comment
op
let half = 0.6
tran 0.2u 60m 0 5u
meas tran t1 when v(spike)=0.6 rise=1
let top = vecmax(v(xdut.node))
print t1 top
.endc
.end
"""


# NUMBERS AND SOURCES
@pytest.mark.parametrize("word, value", [("10u", 1e-5), ("1n", 1e-9), ("60m", 0.06), ("1e-9", 1e-9), ("2MEG", 2e6),
                                         ("0.5", 0.5), ("3ms", 3e-3), ("1.2V", 1.2), (".5p", 5e-13)])
def test_number(word, value):
    assert segdeck.number(word) == pytest.approx(value)


@pytest.mark.parametrize("word", ["{vdd}", "u10", "1x", ""])
def test_garbled_number_fails(word):
    with pytest.raises(DesignError):
        segdeck.number(word)


def test_source():
    assert segdeck.source("Iin 0 iin dc 0 pwl(0 0 10u 0 11u 1n)") == (
        "Iin", "0", "iin", [(0.0, 0.0), (pytest.approx(1e-5), 0.0), (pytest.approx(1.1e-5), pytest.approx(1e-9))])


@pytest.mark.parametrize("line", ["Iin 0 iin dc 1n", "Iin 0 iin pwl(0 0 1u)", "Rin 0 iin pwl(0 0 1u 1)",
                                  "Vdd vdd 0 pwl(0 0 1u {vdd})"])
def test_bad_source_fails(line):
    with pytest.raises(DesignError):
        segdeck.source(line)


# DECKS
def test_split():
    base, sources, tran, kept, nodes = segdeck.split(DECK)
    assert "Iin" not in base and "xdut vdd 0 iin spike lif" in base and base.endswith(".end\n")
    assert [name for name, *_ in sources] == ["Iin"]
    assert tran == (pytest.approx(2e-7), pytest.approx(0.06), pytest.approx(5e-6))
    assert "op" not in kept and not any(line.startswith("tran") for line in kept)
    assert kept[-1] == "print t1 top"
    assert nodes == ["spike", "xdut.node"]


@pytest.mark.parametrize("change, message", [
    (lambda deck: deck.replace(".control\n", ""), "one .control"),
    (lambda deck: deck.replace("tran 0.2u 60m 0 5u\n", ""), "0 tran lines"),
    (lambda deck: deck.replace("tran 0.2u 60m 0 5u", "tran 0.2u 60m"), "step limit"),
    (lambda deck: deck.replace("tran 0.2u 60m 0 5u", "tran 0.2u 60m 1m 5u"), "start of 0"),
    (lambda deck: deck.replace("print t1 top", "print t1 top i(vdd)"), "current"),
    (lambda deck: deck.replace("pwl(0 0 10u 0 11u 1n)", "pwl(0 0 10u)"), "pairs"),
])
def test_bad_deck_fails(change, message):
    with pytest.raises(DesignError, match=message):
        segdeck.split(change(DECK))


# JOINED FILES
def test_table_round_trip_through_a_raw_file(tmp_path):
    table = tmp_path / "run.txt"
    table.write_text("time v(spike)\n0 0.0\n1e-3 1.2\n")
    names, rows = segdeck.read_table(str(table))
    assert names == ["time", "v(spike)"] and rows == [[0.0, 0.0], [1e-3, 1.2]]
    segdeck.write_raw(str(tmp_path / "joined.raw"), names, rows)
    read_names, kinds, values = segments.read_raw(str(tmp_path / "joined.raw"))
    assert read_names == ["time", "spike"] and kinds == ["time", "voltage"]
    assert values.row(1) == [1e-3, 1.2]


@pytest.mark.parametrize("text", ["", "time v(a)\n", "v(a) time\n1 0\n", "time v(a)\n0 x\n", "time v(a)\n0\n"])
def test_garbled_table_fails(tmp_path, text):
    table = tmp_path / "run.txt"
    table.write_text(text)
    with pytest.raises(DesignError):
        segdeck.read_table(str(table))


def test_missing_table_fails(tmp_path):
    with pytest.raises(DesignError):
        segdeck.read_table(str(tmp_path / "none.txt"))


def measure(tmp_path, kept):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    rows = [[index * 1e-4, 1.2 if 30 <= index < 40 else 0.0] for index in range(100)]
    segdeck.write_raw(str(tmp_path / "joined.raw"), ["time", "v(spike)"], rows)
    (tmp_path / "measure.sp").write_text(segdeck.measure_deck("bench: a test", "joined.raw", kept))
    return subprocess.run(["ngspice", "-b", "measure.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env=dict(os.environ, HOME=str(tmp_path)))


def test_measure_deck_reads_the_joined_file(tmp_path):
    result = measure(tmp_path, ["meas tran rise_s when v(spike)=0.6 rise=1", "print rise_s"])
    assert result.returncode == 0, result.stdout + result.stderr
    assert "rise_s = 2.95" in result.stdout


def test_measure_deck_keeps_a_failing_exit(tmp_path):
    result = measure(tmp_path, ["echo failed on purpose", "quit 1"])
    assert result.returncode == 1


# BENCH FOLDERS
def test_spiceinit_loads_the_kit_models_on_one_thread(tmp_path):
    text = open(segdeck.spiceinit(str(tmp_path), "/kit")).read()
    assert text.startswith("set num_threads=1\n")
    assert "osdi /kit/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi\n" in text
    assert text.count("osdi ") == len(segdeck.OSDI)


def test_with_cells_puts_the_includes_after_the_title():
    text = segdeck.with_cells("bench: t\nR1 a 0 1\n.end\n", "h.spice", "c.spice", [".param x=1"])
    assert text.splitlines() == ["bench: t", ".include h.spice", ".include c.spice", ".param x=1", "R1 a 0 1", ".end"]


def test_with_cells_of_an_empty_deck_fails():
    with pytest.raises(DesignError):
        segdeck.with_cells("", "h.spice", "c.spice")
