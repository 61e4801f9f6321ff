# ==============================================================================
# test_search.py  Length search ranking and its committed results
# ==============================================================================

import dataclasses
import math
import subprocess

import pytest

from alrune.compiler.description import DRAWING_GRID
from alrune.design import fullota, halfcircuit, kit, search, stage1
from alrune.spice import BenchError


def point(usable, error):
    return {"usable": usable, "residue_error_pct": error}


GOOD = {"ota_gain_db": 84.0, "phase_margin_deg": 68.0, "cm_phase_margin_deg": 80.0, "headroom_v": 0.3}


# ------------------------------------------------------------------------------
# Ranking
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_usable_points_rank_first_then_by_error(order):
    rows = [point(1, 0.031), point(0, 0.010), point(1, 0.024)]
    ranked = search.rank([rows[index] for index in order])
    assert ranked == [point(1, 0.024), point(1, 0.031), point(0, 0.010)]


def test_residue_error_by_hand():
    # 80 dB of loop gain leaves 0.01 %; 100 MHz is a 1.5915 ns pole, and 23 - 2 - 6 = 15 ns of window
    hand = 0.01 + 100 * math.exp(-15 / 1.5915494)
    assert hand == pytest.approx(0.01 + 0.00807, abs=2e-5)
    assert search.residue_error_pct({"loop_gain_db": 80.0, "dm_ugf_mhz": 100.0}) == pytest.approx(hand, rel=1e-6)
    slower = search.residue_error_pct({"loop_gain_db": 80.0, "dm_ugf_mhz": 50.0})
    assert slower > 2 * hand


def test_point_on_every_limit_is_usable():
    at_limits = {"ota_gain_db": search.GAIN_MIN, "phase_margin_deg": search.PHASE_MIN,
                 "cm_phase_margin_deg": search.PHASE_MIN, "headroom_v": search.HEADROOM_MIN}
    assert search.usable(at_limits) == 1
    assert search.usable(GOOD) == 1


@pytest.mark.parametrize("name, value", [("ota_gain_db", search.GAIN_MIN - 0.01),
                                         ("phase_margin_deg", search.PHASE_MIN - 0.01),
                                         ("cm_phase_margin_deg", search.PHASE_MIN - 0.01),
                                         ("headroom_v", search.HEADROOM_MIN - 0.001)])
def test_point_just_past_a_limit_is_not_usable(name, value):
    assert search.usable(dict(GOOD, **{name: value})) == 0


def test_undrawn_points_rank_last_in_grid_order():
    rows = [point(0, None), point(1, 0.031), point(0, 0.010), point(0, None)]
    rows[0]["tag"], rows[3]["tag"] = "first", "second"
    ranked = search.rank(rows)
    assert [row.get("tag") for row in ranked] == [None, None, "first", "second"]


def test_grid_has_every_combination():
    count = 1
    for _, _, choices in search.GRID:
        count *= len(choices)
    assert len(list(search.candidates())) == count
    values, branches = next(search.candidates())
    assert [branch.name for branch in branches] == [branch.name for branch in stage1.BRANCHES]


# ------------------------------------------------------------------------------
# Points on the drawn rows
# ------------------------------------------------------------------------------

def point_sizes(**chosen):
    """The amplifier sizes of the first grid point with the chosen values."""
    for values, branches in search.candidates():
        named = dict(zip(search.COLUMNS, values))
        if all(named[name] == value for name, value in chosen.items()):
            return values, branches, fullota.amp_sizes(halfcircuit.size_all(branches, stage1.SIZING_CORNER))
    raise AssertionError(f"no grid point with {chosen}")


def test_search_keeps_the_drawn_sizes_of_the_chosen_point():
    _, _, sizes = point_sizes(input_gm_id=16, source_l_um=3.0, pcascode_l_um=0.8, pcascode_gm_id=6,
                              ncascode_l_um=3.0, ncascode_gm_id=5)
    assert fullota.on_rows(sizes) == fullota.drawn_sizes()


def test_search_spreads_other_finger_counts_over_the_rows():
    # source L 2 um sizes MSP as 93 fingers, which stopped the search at the netlist
    _, _, sizes = point_sizes(source_l_um=2.0)
    assert sizes["MSP"].ng == 93
    with pytest.raises(BenchError, match="cannot hold 93"):
        fullota.ota_netlist(sizes)

    placed = fullota.on_rows(sizes)
    drawn = fullota.drawn_sizes()
    for name, size in placed.items():
        assert size.ng == drawn[name].ng and size.l == sizes[name].l
        assert abs(size.w - sizes[name].w) <= size.ng * DRAWING_GRID / 2 + 1e-9, name
    assert placed["MSP"].w / 155 == pytest.approx(placed["MB3"].w / 5)
    assert "XMSP FP VBP1 VDDA VDDA sg13_hv_pmos w=166.315u l=2u ng=31" in fullota.ota_netlist(placed)


def test_search_reports_a_point_the_rows_cannot_hold(tmp_path):
    # input gm/Id 18 asks for 668 um, 17 um fingers on the 39 of ota_in
    values, branches, _ = point_sizes(input_gm_id=18, pcascode_gm_id=8)
    row = search.evaluate(tmp_path, values, branches, kit.corner(stage1.SIZING_CORNER))
    assert (row["drawn"], row["usable"]) == (0, 0)
    assert all(row[name] is None for name in search.FIGURES)
    parts = row["reason"].split("; ")
    assert parts[0] == "MIP 667.99 um needs 17.13 um fingers on its 39, above 10 um"
    assert [part.split()[0] for part in parts] == ["MIP", "MIN", "MCP", "MCN"]
    assert list(tmp_path.iterdir()) == []


def test_rows_refuse_a_finger_too_narrow_for_a_contact():
    sizes = {"MIP": fullota.Size("sg13_hv_nmos", 7.8, 0.5, 39)}
    with pytest.raises(fullota.RowError, match="MIP 7.8 um needs 0.2 um fingers on its 39, too narrow"):
        fullota.on_rows(sizes)


def test_rows_refuse_two_fingers_in_one_cell():
    sizes = {"MT": fullota.Size("sg13_hv_nmos", 262.17, 1.0, 27), "MB9": fullota.Size("sg13_hv_nmos", 9.0, 1.0, 1)}
    with pytest.raises(fullota.RowError, match="ota_tail share one finger"):
        fullota.on_rows(sizes)


def test_rows_refuse_a_device_that_is_not_drawn():
    with pytest.raises(BenchError, match="MX not drawn"):
        fullota.on_rows({"MX": fullota.Size("sg13_hv_nmos", 10.0, 1.0, 1)})


# ------------------------------------------------------------------------------
# Results file and revision
# ------------------------------------------------------------------------------

def result_row(values, **fields):
    row = dict(zip(search.COLUMNS, values), usable=1, drawn=1, reason="")
    row.update({name: 1.5 for name in search.FIGURES}, **fields)
    return row


def test_results_keep_undrawn_points(tmp_path):
    path = tmp_path / "ota_search.csv"
    grid = [values for values, _ in search.candidates()][:3]
    rows = [result_row(grid[0]), result_row(grid[1], usable=0),
            result_row(grid[2], usable=0, drawn=0, reason="MIP 600 um needs 15.38 um fingers on its 39, above 10 um",
                       **{name: None for name in search.FIGURES})]
    search.write(rows, path, run="abc1234 with uncommitted changes")
    assert search.read(path) == rows
    assert search.run_revision(path) == "abc1234 with uncommitted changes"


@pytest.mark.parametrize("fields", [{"drawn": 0}, {"reason": "MIP too wide"},
                                    {"drawn": 0, "usable": 0, "reason": "MIP too wide"},
                                    {"ota_gain_db": None}])
def test_rows_whose_fields_disagree_fail(tmp_path, fields):
    path = tmp_path / "ota_search.csv"
    values = next(search.candidates())[0]
    search.write([result_row(values, **fields)], path, run="abc1234")
    with pytest.raises(BenchError):
        search.read(path)


def test_results_without_a_revision_fail(tmp_path):
    path = tmp_path / "ota_search.csv"
    path.write_text("# ota_search.csv\n" + ",".join(search.COLUMNS) + "\n")
    with pytest.raises(BenchError, match="revision"):
        search.run_revision(path)


@pytest.mark.parametrize("status, changes, expected", [
    ("", "the sizing mend", "abc1234"),
    (" M alrune/design/search.py", "", "abc1234 with uncommitted changes"),
    (" M alrune/design/search.py", "the sizing mend", "abc1234 with the working-tree changes of the sizing mend"),
    (" M alrune/design/ota_search.csv\n M doc/sizing.rst", "", "abc1234"),
    (" M alrune/design/ota_search.csv\n M alrune/design/study.py", "", "abc1234 with uncommitted changes"),
])
def test_revision_names_the_working_tree(monkeypatch, status, changes, expected):
    def run(command, **_):
        return subprocess.CompletedProcess(command, 0, "abc1234\n" if "rev-parse" in command else status, "")

    monkeypatch.setattr(search.subprocess, "run", run)
    monkeypatch.setenv(search.CHANGES, changes)
    assert search.revision() == expected


# ------------------------------------------------------------------------------
# Committed results
# ------------------------------------------------------------------------------

def test_committed_results_are_ranked_and_hold_the_chosen_point():
    rows = search.read()
    assert rows == search.rank(rows)
    chosen = {f"{branch}_{name}": getattr(next(b for b in stage1.BRANCHES if b.name == branch), name)
              for branch, name, _ in search.GRID}
    matches = [row for row in rows if all(row[name] == value for name, value in chosen.items())]
    assert len(matches) == 1 and matches[0]["usable"] == 1


def test_committed_results_hold_every_grid_point():
    rows = search.read()
    grid = sorted(tuple(row[name] for name in search.COLUMNS[:len(search.GRID)]) for row in rows)
    assert grid == sorted(values for values, _ in search.candidates())
    assert all(row["reason"] for row in rows if not row["drawn"])


def test_missing_results_fail(tmp_path):
    with pytest.raises(BenchError, match="not found"):
        search.read(tmp_path / "ota_search.csv")


@pytest.mark.parametrize("text", ["# comment only\n", "a,b\n1,2\n",
                                  ",".join(search.COLUMNS) + "\n" + ",".join(["x"] * len(search.COLUMNS)) + "\n"])
def test_garbled_results_fail(tmp_path, text):
    path = tmp_path / "ota_search.csv"
    path.write_text(text)
    with pytest.raises(BenchError):
        search.read(path)
