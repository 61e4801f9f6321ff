# ==============================================================================
# test_search.py  Length search ranking and its committed results
# ==============================================================================

import pytest

from alrune.design import search, stage1
from alrune.spice import BenchError


def point(usable, gain):
    return {"usable": usable, "lowest_half_db": gain}


# ------------------------------------------------------------------------------
# Ranking
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_usable_points_rank_first_then_by_gain(order):
    rows = [point(1, 80.2), point(0, 83.0), point(1, 80.9)]
    ranked = search.rank([rows[index] for index in order])
    assert ranked == [point(1, 80.9), point(1, 80.2), point(0, 83.0)]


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
