# ==============================================================================
# test_simtime.py  Sign-off run time measurement and estimate
# ==============================================================================

import math
from pathlib import Path

import pytest

from alrune.design import simtime
from alrune.design.simtime import BenchError, Point

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "simtime"


def line(devices, offset, slope, nodes=1):
    return Point(devices, 4, 4 * (offset + slope * devices), offset + slope * devices, nodes)


# Exact in binary, 0.5 s per cycle at 512 fingers
HALF = [Point(512, 4, 2.0, 0.5, 1), Point(1024, 4, 4.0, 1.0, 1)]


# ------------------------------------------------------------------------------
# Time lines
# ------------------------------------------------------------------------------

def test_times_are_read_from_a_run():
    text = (CASES / "good.out").read_text()
    assert simtime.analysis_times(text, "good") == [0.595682, 2.18852]
    assert simtime.cycle_seconds(text, "good", 2) == pytest.approx(2.18852 - 2 * 0.595682)


@pytest.mark.parametrize("case, words", [
    ("missing.out", "1 analysis time lines, 2 expected"),
    ("garbled.out", "unreadable analysis time line"),
])
def test_bad_time_lines_fail(case, words):
    with pytest.raises(BenchError, match=words):
        simtime.analysis_times((CASES / case).read_text(), case)


@pytest.mark.parametrize("text, words", [
    ("", "0 analysis time lines"),
    ("Total analysis time (seconds) = 1\nTotal analysis time (seconds) = nan\n", "unreadable"),
    ("Total analysis time (seconds) = 1\nTotal analysis time = 2\n", "unreadable"),
    ("Total analysis time (seconds) = 2\nTotal analysis time (seconds) = 1\n", "runs backwards"),
    ("Total analysis time (seconds) = 1\nTotal analysis time (seconds) = 2\n", "took no time"),
])
def test_odd_time_lines_fail(text, words):
    with pytest.raises(BenchError, match=words):
        simtime.cycle_seconds(text, "case", 4)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def test_deck_holds_the_devices_and_nodes():
    text = simtime.deck(16, 4, nodes=2)
    rows = text.splitlines()
    assert sum(" sg13_hv_" in row for row in rows) == 16
    assert sum(row.startswith("rw") for row in rows) == 32
    assert ".lib " in text and text.splitlines()[1].endswith(" mos_tt")
    assert "tran 2e-11 50n 0 2e-11" in rows
    assert "tran 2e-11 250n 0 2e-11" in rows
    assert rows.count("rusage time") == 2


@pytest.mark.parametrize("devices, cycles, nodes, words", [
    (12, 4, 1, "not a positive multiple"),
    (0, 4, 1, "not a positive multiple"),
    (8, 0, 1, "below 1"),
    (8, 4, -1, "whole number"),
    (8, 4, 0.5, "whole number"),
])
def test_bad_deck_fails(devices, cycles, nodes, words):
    with pytest.raises(BenchError, match=words):
        simtime.deck(devices, cycles, nodes)


@pytest.mark.parametrize("options, words", [
    ({"sizes": ()}, "no device counts"),
    ({"sizes": (8, 8)}, "repeat"),
    ({"workers": 0}, "worker count 0"),
])
def test_bad_measurement_fails(tmp_path, options, words):
    with pytest.raises(BenchError, match=words):
        simtime.measure(tmp_path, **{"cycles": 1, **options})


def test_wrong_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(BenchError, match="not found"):
        simtime.measure(tmp_path / "runs", sizes=(8,), cycles=1)


# ------------------------------------------------------------------------------
# Fit and estimate
# ------------------------------------------------------------------------------

def test_fit_of_points_on_a_line():
    offset, slope = simtime.fit([line(8, 0.05, 0.04), line(32, 0.05, 0.04), line(128, 0.05, 0.04)])
    assert offset == pytest.approx(0.05)
    assert slope == pytest.approx(0.04)


def test_estimate_matches_the_arithmetic():
    result = simtime.estimate([line(8, 0.05, 0.04), line(32, 0.05, 0.04), line(128, 0.05, 0.04)])
    per_cycle = 0.05 + 0.04 * 400
    assert result.seconds_per_cycle == pytest.approx(per_cycle)
    assert result.cpu_minutes == pytest.approx(2000 * per_cycle / 60)
    assert result.wall_minutes == pytest.approx(2000 * per_cycle / 60 / 2)
    assert result.margin_minutes == pytest.approx(60 - 2000 * per_cycle / 120)
    assert result.budget_cycles == math.floor(30 * 60 / per_cycle) == 112


def test_fit_scatter_in_both_orders():
    points = [Point(8, 4, 1.6, 0.4, 1), Point(8, 4, 2.0, 0.5, 1), Point(32, 4, 5.2, 1.3, 1),
              Point(128, 4, 23.0, 5.75, 1)]
    assert simtime.fit(points) == simtime.fit(points[::-1])
    assert simtime.estimate(points) == simtime.estimate(points[::-1])
    offset, slope = simtime.fit(points)
    assert slope == pytest.approx(((8 - 44) * (0.4 - 1.9875) + (8 - 44) * (0.5 - 1.9875) + (32 - 44) * (1.3 - 1.9875)
                                   + (128 - 44) * (5.75 - 1.9875)) / (36 ** 2 * 2 + 12 ** 2 + 84 ** 2))
    assert offset == pytest.approx(1.9875 - slope * 44)


def test_budget_edge():
    result = simtime.estimate(HALF, fingers=512)
    assert result.seconds_per_cycle == 0.5
    assert result.budget_cycles == 3600
    assert simtime.estimate(HALF, fingers=512, cycles=3600).cpu_minutes == 30
    assert simtime.estimate(HALF, fingers=512, cycles=3601).cpu_minutes > 30


def test_limit_edge():
    assert simtime.estimate(HALF, fingers=512, cycles=14400).margin_minutes == 0
    assert simtime.estimate(HALF, fingers=512, cycles=14401).margin_minutes < 0


@pytest.mark.parametrize("points, words", [
    ([], "two device counts"),
    ([line(8, 0.05, 0.04)], "two device counts"),
    ([line(8, 0.05, 0.04), line(8, 0.06, 0.04)], "two device counts"),
    ([line(8, 0.05, 0.04), line(32, 0.05, 0.04, nodes=2)], "different wire nodes"),
])
def test_too_few_points_fail(points, words):
    with pytest.raises(BenchError, match=words):
        simtime.estimate(points)


@pytest.mark.parametrize("options, words", [
    ({"fingers": 0}, "fingers must be positive"),
    ({"cycles": 0}, "cycles must be positive"),
    ({"cores": 0}, "cores must be positive"),
])
def test_bad_options_fail(options, words):
    with pytest.raises(BenchError, match=words):
        simtime.estimate(HALF, **options)


def test_falling_fit_fails():
    with pytest.raises(BenchError, match="s per cycle at 400 fingers"):
        simtime.estimate([line(8, 1.0, -0.01), line(32, 1.0, -0.01)])


# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------

def test_small_measurement(tmp_path):
    [point] = simtime.measure(tmp_path, sizes=(8,), cycles=2, workers=1)
    assert point.devices == 8 and point.cycles == 2 and point.nodes == simtime.NODES
    assert point.seconds > 0
    assert point.seconds_per_cycle == pytest.approx(point.seconds / 2)
    assert (tmp_path / "n8" / "simtime_n8.out").is_file()


def test_command_line_fails_on_a_bad_size(tmp_path, capsys):
    assert simtime.main(["--folder", str(tmp_path), "--sizes", "12", "32"]) == 1
    assert capsys.readouterr().out.startswith("simtime: FAIL device count 12")
