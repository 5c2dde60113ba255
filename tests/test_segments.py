import os
import struct
import sys

import pytest

from sugartile import segments
from sugartile.errors import DesignError

# A stand-in for ngspice: it reads the segment deck's tran span and .ic lines, and writes a raw file
# whose node a rises at 1 V/s from its held value. It stops at the first failure time of the deck's
# comment that lies more than 8 ms after the segment's start, as a restart just before a stop passes it,
# and at every hard time of the deck's comment unless the step limit is under 10 ms.
FAKE = r'''
import re, struct, sys
deck = open(sys.argv[1]).read()
span, limit = (float(word) for word in re.search(r"^tran \S+ (\S+) 0 (\S+)", deck, re.M).groups())
raw = re.search(r"^write (\S+)", deck, re.M).group(1)
offset = float(re.search(r"^\* offset (\S+)", deck, re.M).group(1)) if "* offset" in deck else 0.0
held = re.search(r"^\.ic v\(a\)=(\S+)", deck, re.M)
start = float(held.group(1)) if held else 0.0
fail = [float(word) for word in re.search(r"^\* fail (.*)$", deck, re.M).group(1).split()]
hard = [float(word) for word in re.search(r"^\* hard(.*)$", deck, re.M).group(1).split()]
stops = [moment for moment in fail if offset + 0.008 < moment < offset + span]
stops += [moment for moment in hard if offset < moment < offset + span and limit >= 0.01]
end = min(stops) - offset if stops else span
times = [end * index / 100 for index in range(101)]
with open(raw, "wb") as handle:
    handle.write(("Title: fake\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 4\n"
                  f"No. Points: {len(times)}\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\n"
                  "\t2\tv(n.x1#gp)\tvoltage\n\t3\tv1#branch\tcurrent\nBinary:\n").encode())
    for moment in times:
        handle.write(struct.pack("<4d", moment, start + moment, 0.5, 1e-9))
'''


def raw_file(path, header, points):
    values = [value for row in points for value in row]
    with open(path, "wb") as handle:
        handle.write(header.encode())
        handle.write(struct.pack(f"<{len(values)}d", *values))


HEADER = ("Title: t\nFlags: real\nNo. Variables: 3\nNo. Points: 2\nVariables:\n"
          "\t0\ttime\ttime\n\t1\tv(a)\tvoltage\n\t2\tv1#branch\tcurrent\nBinary:\n")


# RAW FILES
def test_read_raw(tmp_path):
    raw_file(tmp_path / "r.raw", HEADER, [[0, 1, 2], [1e-6, 3, 4]])
    names, kinds, values = segments.read_raw(str(tmp_path / "r.raw"))
    assert names == ["time", "a", "v1#branch"] and kinds == ["time", "voltage", "current"]
    assert [values.row(0), values.row(1)] == [[0, 1, 2], [1e-6, 3, 4]]
    assert values.column(1) == [1, 3] and len(values) == 2


@pytest.mark.parametrize("header, points", [
    (HEADER.replace("Binary:\n", ""), [[0, 1, 2]]),
    (HEADER, [[0, 1, 2], [1, 2]]),
    (HEADER.replace("No. Points: 2", "No. Points: two"), [[0, 1, 2], [1, 2, 3]]),
    (HEADER.replace("Flags: real", "Flags: complex"), [[0, 1, 2], [1, 2, 3]]),
    (HEADER.replace("No. Variables: 3", "No. Variables: 4"), [[0, 1, 2], [1, 2, 3]]),
])
def test_garbled_raw_fails(tmp_path, header, points):
    raw_file(tmp_path / "r.raw", header, points)
    with pytest.raises(DesignError):
        segments.read_raw(str(tmp_path / "r.raw"))


OP_HEADER = ("Title: t\nFlags: real\nNo. Variables: 3\nNo. Points: 1\nVariables:\n"
             "\t0\tv(a)\tvoltage\n\t1\tv(x1.b)\tvoltage\n\t2\tv1#branch\tcurrent\nBinary:\n")


def test_operating_point_holds_every_node(tmp_path):
    raw_file(tmp_path / "op.raw", OP_HEADER, [[0.25, 0.5, 1e-9]])
    assert segments.operating_point(str(tmp_path / "op.raw")) == [".ic v(a)=0.25", ".ic v(x1.b)=0.5"]


@pytest.mark.parametrize("header, points", [
    (HEADER, [[0, 1, 2], [1e-6, 3, 4]]),
    (OP_HEADER.replace("No. Points: 1", "No. Points: 2"), [[0.25, 0.5, 1e-9], [0.3, 0.6, 1e-9]]),
])
def test_operating_point_of_a_transient_or_of_two_points_fails(tmp_path, header, points):
    raw_file(tmp_path / "op.raw", header, points)
    with pytest.raises(DesignError):
        segments.operating_point(str(tmp_path / "op.raw"))


def test_missing_raw_fails(tmp_path):
    with pytest.raises(DesignError):
        segments.read_raw(str(tmp_path / "none.raw"))


# SOURCES
def test_shifted_pwl():
    points = [(0, 0), (1e-3, 0), (2e-3, 4e-9), (5e-3, 4e-9)]
    assert segments.shifted_pwl(points, 0) == [(0.0, 0), (1e-3, 0), (2e-3, 4e-9), (5e-3, 4e-9)]
    shifted = segments.shifted_pwl(points, 1.5e-3)
    assert shifted[0] == (0.0, pytest.approx(2e-9))
    assert shifted[1:] == [(pytest.approx(0.5e-3), 4e-9), (pytest.approx(3.5e-3), 4e-9)]
    assert segments.shifted_pwl(points, 6e-3) == [(0.0, 4e-9)]


@pytest.mark.parametrize("points", [[], [(1e-3, 0)], [(0, 0), (1e-3, 1), (1e-3, 2)], [(0, 0), (2e-3, 1), (1e-3, 2)]])
def test_bad_pwl_fails(points):
    with pytest.raises(DesignError):
        segments.shifted_pwl(points, 0)


# CUTS
def test_cut_point_in_the_last_segment():
    times = [[0, 1, 2, 3.0], [0, 1, 2, 3, 4.0]]
    assert segments.cut_point([0, 3], times, 5.5) == (1, 2)
    assert segments.cut_point([0, 3], times, 7.0) == (1, 4)


def test_cut_point_falls_back_to_an_earlier_segment():
    # A target before the last segment's first accepted step goes into the one before it.
    times = [[0, 1, 2, 3.0], [0, 1, 2.0]]
    assert segments.cut_point([0, 3], times, 3.5) == (0, 3)
    assert segments.cut_point([0, 3], times, 2.2) == (0, 2)


def test_cut_point_before_every_step_fails():
    with pytest.raises(DesignError):
        segments.cut_point([0], [[0, 1.0]], 0.5)


def test_ic_lines_hold_only_node_voltages():
    names = ["time", "a", "n.x1#gp", "v1#branch", "b"]
    kinds = ["time", "voltage", "voltage", "current", "voltage"]
    assert segments.ic_lines(names, kinds, [1, 0.25, 0.5, 1e-9, -0.125]) == [".ic v(a)=0.25", ".ic v(b)=-0.125"]
    with pytest.raises(DesignError):
        segments.ic_lines(names, kinds, [1, float("nan"), 0.5, 1e-9, 0])
    with pytest.raises(DesignError):
        segments.ic_lines(names[:2], ["time", "current"], [1, 0])


# RUNS
def fake_run(tmp_path, monkeypatch, fail, hard=(), start=(), until=None):
    fake = tmp_path / "fake.py"
    fake.write_text(FAKE)
    base = (f"fake\n* fail {' '.join(str(moment) for moment in fail)}\n* hard {' '.join(str(moment) for moment in hard)}"
            "\nR1 a 0 1k\n.end\n")
    output = tmp_path / "a.txt"

    # The stand-in reads the segment's offset from a comment that the test adds to each deck.
    original = segments.segment_deck

    def deck(base, sources, offset, *rest):
        return original(base + f"\n* offset {float(offset)!r}", sources, offset, *rest)

    monkeypatch.setattr(segments, "segment_deck", deck)
    starts, last = segments.run(base, [("I1", "0", "a", [(0, 0), (1, 0)])], 1.0, str(output), ["a"],
                                step=0.01, max_step=0.01, command=(sys.executable, str(fake)), start=start,
                                until=until)
    with open(output) as handle:
        table = [[float(word) for word in line.split()] for line in handle.readlines()[1:]]
    return starts, table, last


def test_run_without_stops(tmp_path, monkeypatch):
    starts, table, last = fake_run(tmp_path, monkeypatch, [])
    assert starts == [0.0]
    assert table[0] == [0, 0] and table[-1] == pytest.approx([1, 1])
    assert last == [".ic v(a)=1"]


def test_run_starts_from_the_given_state(tmp_path, monkeypatch):
    starts, table, last = fake_run(tmp_path, monkeypatch, [], start=[".ic v(a)=0.25"])
    assert table[0] == [0, 0.25] and table[-1] == pytest.approx([1, 1.25])
    assert last == [".ic v(a)=1.25"]


def test_run_goes_on_from_a_cut(tmp_path, monkeypatch):
    starts, table, last = fake_run(tmp_path, monkeypatch, [0.5])
    assert len(starts) == 2 and starts[1] == pytest.approx(0.5 - 0.005)
    assert all(later[0] > earlier[0] for earlier, later in zip(table, table[1:]))
    assert [row[1] for row in table] == pytest.approx([row[0] for row in table])
    assert table[-1][0] == pytest.approx(1.0)


def test_run_passes_a_hard_point_with_a_shorter_step(tmp_path, monkeypatch):
    # The restart 20 us back stops at 0.5 s again, so the one after it runs with a fifth of the
    # step limit to 0.5005 s, and the rest of the run with the whole limit.
    starts, table, last = fake_run(tmp_path, monkeypatch, [], hard=[0.5])
    assert starts == pytest.approx([0, 0.495, 0.49995, 0.5005])
    with open(tmp_path / "a_segment.sp") as handle:
        assert "tran 0.01 0.4995 0 0.01" in handle.read()
    assert [row[1] for row in table] == pytest.approx([row[0] for row in table])
    assert table[-1][0] == pytest.approx(1.0)


def test_run_that_keeps_stopping_fails(tmp_path, monkeypatch):
    # A stop every millisecond lets a segment gain about 8 ms, so 40 segments cannot reach 1 s.
    with pytest.raises(DesignError):
        fake_run(tmp_path, monkeypatch, [index * 0.001 + 0.001 for index in range(1000)])
    assert os.path.exists(tmp_path / "a.txt")


def test_run_with_a_missing_node_fails(tmp_path):
    fake = tmp_path / "fake.py"
    fake.write_text(FAKE)
    with pytest.raises(DesignError):
        segments.run("fake\n* fail\n* hard\n.end\n", [], 1.0, str(tmp_path / "b.txt"), ["b"], step=0.01, max_step=0.01,
                     command=(sys.executable, str(fake)))


# RUNS THAT END AT A LEVEL
def test_run_ends_once_the_node_passes_the_level(tmp_path, monkeypatch):
    # The stand-in ignores the stop line and runs the whole span, so the run ends after its first segment.
    starts, table, last = fake_run(tmp_path, monkeypatch, [], until=("a", 0.3))
    assert starts == [0.0]
    with open(tmp_path / "a_segment.sp") as handle:
        assert "stop when v(a) > 0.3" in handle.read()


def test_run_under_the_level_goes_on_to_the_end(tmp_path, monkeypatch):
    starts, table, last = fake_run(tmp_path, monkeypatch, [], until=("a", 5.0))
    assert table[-1][0] == pytest.approx(1.0) and starts == [0.0]


def test_run_with_a_stop_before_the_level_goes_on_past_it(tmp_path, monkeypatch):
    # The first segment stops at 0.5 s with a at 0.5 V, under the level, so a second segment runs.
    starts, table, last = fake_run(tmp_path, monkeypatch, [0.5], until=("a", 0.7))
    assert len(starts) == 2 and max(row[1] for row in table) > 0.7


def test_run_ended_by_a_node_not_kept_fails(tmp_path):
    with pytest.raises(DesignError, match="must be kept"):
        segments.run("fake\n.end\n", [], 1.0, str(tmp_path / "b.txt"), ["a"], until=("b", 0.5))
