# ==============================================================================
# test_tiler.py  Tiler geometry against its references, and the tiler bench
# ==============================================================================

import json
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from alrune.compiler import tiler
from alrune.compiler.description import load
from alrune.compiler.fingerprint import differences, fingerprint

ROOT       = Path(__file__).resolve().parents[1]
CASES      = ROOT / "tests" / "cases" / "tiler"
REFERENCES = json.loads((CASES / "references.json").read_text())
sys.path.insert(0, str(ROOT / "benches"))

import tiler as bench  # noqa: E402


# ------------------------------------------------------------------------------
# Geometry held to the references
# ------------------------------------------------------------------------------

def test_references_cover_every_case():
    assert sorted(REFERENCES["cases"]) == sorted(["cells/cap_array.toml", "cells/cap_pair.toml",
                                                  "tests/cases/tiler/cap_array_10.toml"])
    assert REFERENCES["tiler"] == "845875b"


@pytest.mark.parametrize("case", sorted(REFERENCES["cases"]))
def test_geometry_matches_reference(tmp_path, case):
    description = load(ROOT / case)
    gds = tmp_path / "cell.gds"
    tiler.tile_mim_array(description).layout.write(str(gds))
    assert differences(fingerprint(gds, description.name), REFERENCES["cases"][case]) == []


def test_ten_by_ten_case_is_its_generator_output():
    assert (CASES / "cap_array_10.toml").read_text() == bench.square_description(10)


# ------------------------------------------------------------------------------
# Via tests against one region operation per via
# ------------------------------------------------------------------------------

def loose(boxes):
    region = kdb.Region()
    region.merged_semantics = False
    for box in boxes:
        region.insert(box)
    return region


def test_inside_agrees_with_a_subtraction_per_via():
    ground = kdb.Region(kdb.Box(0, 0, 10000, 10000)) - kdb.Region(kdb.Box(4000, 4000, 6000, 6000))
    ground.insert(kdb.Box(10000, 0, 12000, 2000))
    vias = [kdb.Box(x, y, x + 420, y + 420) for x in range(-500, 12500, 290) for y in range(-500, 10500, 310)]
    found = tiler._inside(vias, 420, ground)
    direct = {tiler._key(via) for via in vias
              if (kdb.Region(via.enlarged(420, 420)) - ground).is_empty()}
    assert found == direct
    assert 300 < len(found) < len(vias)


def test_via_touching_the_edge_from_inside_counts():
    ground = kdb.Region(kdb.Box(0, 0, 2000, 2000))
    flush = kdb.Box(420, 420, 840, 840)
    over = kdb.Box(415, 420, 835, 840)
    assert tiler._inside([flush, over], 420, ground) == {tiler._key(flush)}


def test_buckets_agree_with_region_interaction():
    placed = [kdb.Box(0, 0, 420, 420), kdb.Box(5000, 5000, 5420, 5420), kdb.Box(-3000, 800, -2580, 1220)]
    buckets = tiler._Buckets(1260)
    for box in placed:
        buckets.add(box)
    probes = [kdb.Box(x, y, x + 1260, y + 1260) for x in range(-5000, 7000, 70) for y in range(-2000, 7000, 210)]
    for probe in probes:
        expected = not loose(placed).interacting(kdb.Region(probe)).is_empty()
        assert buckets.touches(probe) == expected, probe


def test_buckets_count_edge_and_corner_touches():
    buckets = tiler._Buckets(1260)
    buckets.add(kdb.Box(0, 0, 420, 420))
    assert buckets.touches(kdb.Box(420, 0, 840, 420))
    assert buckets.touches(kdb.Box(420, 420, 840, 840))
    assert not buckets.touches(kdb.Box(421, 0, 841, 420))


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def test_square_rows_repeat_the_core_inside_a_ring():
    rows = bench.square_rows(load(ROOT / "cells" / "cap_array.toml").grids[0].rows, 8)
    assert rows[0] == rows[-1] == list("DDDDDDDD")
    assert [row[0] + row[-1] for row in rows] == ["DD"] * 8
    assert "".join(rows[1][1:-1]) == "ABCEAB"
    assert "".join(rows[5][1:-1]) == "ABCEAB"


def test_six_by_six_is_the_template_grid():
    template = load(ROOT / "cells" / "cap_array.toml").grids[0].rows
    assert bench.square_rows(template, 6) == template


def test_grid_without_core_fails():
    with pytest.raises(bench.BenchError, match="no core"):
        bench.square_rows([list("DDD"), list("DAD"), list("DDD")], 2)


def test_template_spacing_is_free(tmp_path):
    template = tmp_path / "cap_array.toml"
    text = (ROOT / "cells" / "cap_array.toml").read_text()
    template.write_text(text.replace('rows   = """', 'rows="""', 1).replace("name  = ", "name=", 1))
    assert 'name="cap_array_6"' in bench.square_description(6, template)


@pytest.mark.parametrize("old, new", [
    ("# ====", "#"),
    ('name  = "cap_array"', "name  = 'cap_array'"),
    ('"""', "'''"),
])
def test_template_the_generator_cannot_read_fails(tmp_path, old, new):
    template = tmp_path / "cap_array.toml"
    template.write_text((ROOT / "cells" / "cap_array.toml").read_text().replace(old, new))
    with pytest.raises(bench.BenchError, match="banner, cell name or grid rows not found"):
        bench.square_description(6, template)


@pytest.mark.parametrize("results", [
    [(6, 36, 0.36), (24, 576, 11.52)],
    [(24, 576, 11.52), (6, 36, 0.36)],
])
def test_per_site_ratio_takes_largest_over_smallest(results):
    ratio, smallest, largest = bench.per_site_ratio(results)
    assert (smallest[0], largest[0]) == (6, 24)
    assert ratio == pytest.approx(2.0)


def test_bench_command_rejects_a_bad_size(capsys):
    assert bench.main(["--sizes", "2"]) == 2
    assert "no core" in capsys.readouterr().err


def test_bench_rows_start_at_the_smallest_grid(capsys, tmp_path):
    assert bench.main(["--sizes", "8", "6", "8", "--work", str(tmp_path)]) == 0
    rows = [line.split() for line in capsys.readouterr().out.splitlines()[1:-1]]
    assert [row[0] for row in rows] == ["6", "8"]
    assert rows[0][4] == "1.00"
