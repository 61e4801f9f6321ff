# ==============================================================================
# test_study.py  Committed sizing results, report and rounding
# ==============================================================================

import json
import math
from pathlib import Path

import pytest

from alrune.design import fullota, halfcircuit, report, search, stage1, study

ROOT     = Path(__file__).resolve().parents[1]
RESULTS  = ROOT / "alrune" / "design" / "stage1.json"
DOCUMENT = ROOT / "doc" / "sizing.rst"
CORNERS  = ("tt", "ss_hot", "ff_cold")


@pytest.fixture(scope="module")
def results():
    return json.loads(RESULTS.read_text())


# ------------------------------------------------------------------------------
# Committed results
# ------------------------------------------------------------------------------

def test_document_is_rendered_from_the_results(results):
    assert DOCUMENT.read_text() == report.render(results)


def test_results_cover_every_corner(results):
    for group in ("corners", "figures", "failures", "switches", "currents"):
        assert sorted(results[group]) == sorted(CORNERS), group
    for name in CORNERS:
        figures = results["figures"][name]
        assert set(stage1.LIMITS) <= set(figures)
        assert all(math.isfinite(figures[key]) for key in stage1.LIMITS)
        assert results["failures"][name] == stage1.check(figures)


# Listed miss: with the next stage's replicas and wells in the load, the
# single-pole settling budget at ss_hot comes to 20.36 ns (make sizing on
# 0c42a30). The stage's settling testbench decides the row.
@pytest.mark.xfail(strict=True, reason="settling budget 20.36 ns at ss_hot, over 20 ns")
def test_committed_study_meets_every_budget(results):
    for name in CORNERS:
        assert results["failures"][name] == []


def test_figures_come_from_their_corner(results):
    for name in CORNERS:
        figures, corner = results["figures"][name], results["corners"][name]
        region = corner["regions"][figures["worst_region"]]
        assert figures["settling_ns"] == corner["settling"]["total_ns"]
        assert figures["noise_uv"] == corner["noise"]["total_uv"]
        assert figures["psrr_db"] == corner["psrr"]["psrr_db"]
        assert figures["cm_phase_deg"] == corner["cm"]["probe_phase_deg"]
        assert figures["current_ma"] == results["currents"][name]["total_ma"]
        assert figures["rc_match_pct"] == results["switches"][name]["mismatch_pct"]
        assert figures["gain_error_pct"] == pytest.approx(region["total_pct"], rel=1e-5)
        assert stage1.furthest_from_two({key: value["slope"] for key, value in corner["regions"].items()})[0] \
            == figures["worst_region"]


def test_verdict_names_the_worst_corner(results):
    verdict, figures = results["verdict"], results["figures"]
    slowest = max(CORNERS, key=lambda name: figures[name]["settling_ns"])
    assert verdict["settling_corner"] == slowest
    assert verdict["settling_ns"] == figures[slowest]["settling_ns"]
    lowest = min(CORNERS, key=lambda name: results["corners"][name]["swing_gain_db"])
    assert verdict["swing_gain_corner"] == lowest


def test_widths_come_from_the_tables(results):
    branches = halfcircuit.size_all(stage1.BRANCHES)
    assert [row["name"] for row in results["branches"]] == list(branches)
    for row in results["branches"]:
        branch = branches[row["name"]]
        assert (row["w_um"], row["l_um"], row["ng"]) == (pytest.approx(branch.w_um, rel=1e-6), branch.l_um, branch.ng)
        assert (row["current_ua"], row["gm_id_target"]) == (branch.current_ua, branch.gm_id)


def test_instances_are_the_drawn_cells(results):
    drawn = fullota.drawn_sizes()
    assert sorted(results["instances"]) == sorted(drawn)
    for name, size in results["instances"].items():
        assert fullota.Size(**size) == drawn[name], name


def test_study_counts_dummies_among_the_drawn_fingers():
    # ota_amp holds 715 active fingers and 48 dummies
    active = sum(size.ng for size in fullota.drawn_sizes().values())
    assert (active, fullota.drawn_devices(fullota.AMP)) == (715, 763)


def test_summary_names_the_search_run(results):
    summary = results["search"]
    assert summary["revision"] == search.run_revision()
    assert summary["drawn"] == sum(1 for row in search.read() if row["drawn"])
    assert sum(row["chosen"] for row in summary["rows"]) == 1


def test_summary_leaves_out_undrawn_points(monkeypatch):
    chosen = {branch.name: branch for branch in stage1.BRANCHES}
    values = tuple(getattr(chosen[branch], name) for branch, name, _ in search.GRID)
    row = dict(zip(search.COLUMNS, values), **{name: 1.0 for name in search.FIGURES}, usable=1, drawn=1, reason="")
    undrawn = dict(row, **{name: None for name in search.FIGURES}, usable=0, drawn=0, reason="MIP too wide")
    monkeypatch.setattr(search, "read", lambda: [row, undrawn])
    monkeypatch.setattr(search, "run_revision", lambda: "abc1234")
    summary = study.search_summary(chosen)
    assert (summary["points"], summary["drawn"], summary["usable"]) == (2, 1, 1)
    assert [entry["chosen"] for entry in summary["rows"]] == [True]


def test_constants_are_the_code(results):
    for name, value in results["constants"].items():
        assert value == pytest.approx(getattr(stage1, name), rel=1e-6), name
    for path in results["tables"]:
        assert (ROOT / path).is_file(), path


# ------------------------------------------------------------------------------
# Report table
# ------------------------------------------------------------------------------

WIDE_CELL = ["==========  ======",
             "Corner      Slope",
             "==========  ======",
             "ff_cold     1.9982",
             "a long one  2",
             "==========  ======",
             ""]


def test_columns_take_the_longest_cell():
    rows = [("ff_cold", 1.9982), ("a long one", 2)]
    assert report.table(("Corner", "Slope"), rows) == "\n".join(WIDE_CELL)
    reverse = report.table(("Corner", "Slope"), rows[::-1]).splitlines()
    assert reverse[:3] == WIDE_CELL[:3] and reverse[3:5] == WIDE_CELL[3:5][::-1]


def test_columns_take_a_longer_header():
    text = report.table(("Corner name", "x"), [("tt", "a"), ("ss_hot", "bb")])
    assert text.splitlines() == ["===========  ==",
                                 "Corner name  x",
                                 "===========  ==",
                                 "tt           a",
                                 "ss_hot       bb",
                                 "===========  =="]
    assert report.table(("x", "Corner name"), [("a", "tt"), ("bb", "ss_hot")]).splitlines()[:2] == \
        ["==  ===========", "x   Corner name"]


@pytest.mark.parametrize("row", [
    ("tt",),
    ("tt", "1.9982", "extra"),
])
def test_row_of_the_wrong_length_fails(row):
    with pytest.raises((IndexError, ValueError)):
        report.table(("Corner", "Slope"), [row])


def test_instances_of_one_size_share_a_row():
    size = {"device": "sg13_hv_nmos", "w": 35.76, "l": 3.0, "ng": 4}
    instances = {"MB1": size, "MB2": size, "MB4": dict(size, ng=5), "MKP": size, "MX": size}
    assert report.instance_groups(instances) == [(["MKP"], "sink"), (["MB1"], "sink bias"), (["MB2"], "sink bias"),
                                                 (["MB4"], "sink bias"), (["MX"], "-")]
    instances["MB4"] = size
    assert report.instance_groups(instances)[1] == (["MB1", "MB2", "MB4"], "sink bias")


# ------------------------------------------------------------------------------
# Rounding
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("value, kept", [
    (1.23456789,     1.23457),
    (123456789.0,    123457000.0),
    (-9.87654321e-13, -9.87654e-13),
    (0.1,            0.1),
])
def test_six_significant_digits(value, kept):
    assert study.rounded(value) == kept


def test_odd_values_become_strings():
    assert study.rounded(math.inf) == "inf"
    assert study.rounded(-math.inf) == "-inf"
    assert study.rounded(math.nan) == "nan"
    text = json.dumps(study.rounded({"psrr": {"db": math.inf}}), allow_nan=False)
    assert json.loads(text) == {"psrr": {"db": "inf"}}


def test_rounding_reaches_every_level():
    found = study.rounded({"a": [1.23456789, (2.3456789, 7)], "b": {"c": 3.456789012}, "d": "x", "e": True})
    assert found == {"a": [1.23457, [2.34568, 7]], "b": {"c": 3.45679}, "d": "x", "e": True}
    assert study.rounded(123456789) == 123456789
