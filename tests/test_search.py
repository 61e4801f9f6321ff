# ==============================================================================
# test_search.py  Length search ranking and its committed results
# ==============================================================================

import math

import pytest

from alrune.design import search, stage1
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


def test_grid_has_every_combination():
    count = 1
    for _, _, choices in search.GRID:
        count *= len(choices)
    assert len(list(search.candidates())) == count
    values, branches = next(search.candidates())
    assert [branch.name for branch in branches] == [branch.name for branch in stage1.BRANCHES]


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
