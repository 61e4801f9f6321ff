# ==============================================================================
# test_description.py  Placement description reader tests
# ==============================================================================

from pathlib import Path

import pytest

from alrune.compiler.description import DescriptionError, load

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "description"


def fails(name, line, word):
    path = CASES / name
    with pytest.raises(DescriptionError) as caught:
        load(path)
    error = caught.value
    assert error.path == str(path)
    assert error.line == line
    assert str(error).startswith(f"{path}:{line}: ")
    assert word in error.message
    return error


# ------------------------------------------------------------------------------
# Faults
# ------------------------------------------------------------------------------
# Each case is good_small.toml with one fault, and the line is the one that
# holds the faulty text.

BAD = [
    # file                            line  word
    ("bad_syntax.toml",                 13, "syntax"),
    ("bad_unknown_letter.toml",         34, "'?'"),
    ("bad_digit_letter.toml",           33, "'3'"),
    ("bad_rows_first_line.toml",        37, "'*'"),
    ("bad_legend_key.toml",             30, "single letter"),
    ("bad_ragged_rows.toml",            34, "ragged"),
    ("bad_second_grid.toml",            43, "ragged"),
    ("bad_no_legend.toml",              34, "no legend entry"),
    ("bad_unused_legend.toml",          30, "not used"),
    ("bad_unused_legend_table.toml",    41, "not used"),
    ("bad_unknown_device.toml",         30, "[device.NX]"),
    ("bad_negative_size.toml",          12, "positive"),
    ("bad_zero_size.toml",              12, "positive"),
    ("bad_text_size.toml",              13, "positive"),
    ("bad_bool_size.toml",              12, "positive"),
    ("bad_device_size.toml",            22, "positive"),
    ("bad_missing_name.toml",            5, "'name'"),
    ("bad_missing_ports.toml",           5, "'ports'"),
    ("bad_missing_unit_w.toml",         10, "'w'"),
    ("bad_missing_bottom.toml",         19, "'bottom'"),
    ("bad_missing_grid_name.toml",      28, "'name'"),
    ("bad_missing_legend.toml",         28, "legend"),
    ("bad_missing_rows.toml",           28, "'rows'"),
    ("bad_empty_grid.toml",             31, "empty"),
    ("bad_no_grid.toml",                 0, "[[grid]]"),
    ("bad_port_net.toml",               20, "'Y'"),
    ("bad_ground.toml",                  8, "'GND'"),
    ("bad_unknown_key.toml",            26, "'dumy'"),
    ("bad_mos_device.toml",             10, "'nokit_nmos'"),
    ("bad_mos_dummy.toml",              31, "one net"),
    ("bad_mos_net.toml",                16, "'GX'"),
    ("bad_mos_key.toml",                19, "'w'"),
    ("bad_ring_kind.toml",              41, "'deepwell'"),
    ("bad_ring_supply.toml",            42, "'VDD'"),
    ("bad_ring_well.toml",              48, "isolated p-well"),
    ("bad_ring_side.toml",              48, "'up'"),
    ("bad_ring_order.toml",             40, "after the well rings"),
    ("bad_ring_pmos.toml",              41, "sg13_hv_nmos"),
]


@pytest.mark.parametrize("name, line, word", BAD, ids=[case[0] for case in BAD])
def test_fault(name, line, word):
    fails(name, line, word)


def test_missing_file():
    fails("no_such_file.toml", 0, "cannot read")


def test_unreadable_file(tmp_path):
    with pytest.raises(DescriptionError) as caught:
        load(tmp_path)
    assert caught.value.line == 0
    assert str(caught.value).startswith(f"{tmp_path}:0: cannot read")


# ------------------------------------------------------------------------------
# Size limit
# ------------------------------------------------------------------------------

def test_size_limit():
    fails("bad_zero_size.toml", 12, "positive")
    description = load(CASES / "good_min_size.toml")
    assert description.unit_w == 0.005
    assert description.devices["P"].w == 0.005


# ------------------------------------------------------------------------------
# Good descriptions
# ------------------------------------------------------------------------------

def test_small():
    description = load(CASES / "good_small.toml")
    grid = description.grid("caps")
    assert (grid.nrows, grid.ncols, grid.line) == (4, 4, 28)
    assert grid.rows[1] == ["D", "A", "B", "D"]
    assert description.ports == ["X", "P", "N", "VSS"]
    assert description.ground == "VSS"
    assert description.unit_device == "cap_cmim"
    assert description.devices["DUMMY"].dummy
    assert not description.devices["P"].dummy
    assert (description.devices["N"].w, description.devices["N"].l) == (10.0, 10.0)
    assert description.expected_groups() == {"VSS": 12, "P": 2, "N": 2}


def test_legend_table():
    description = load(CASES / "good_legend_table.toml")
    assert description.grid("caps").legend == {"A": "P", "B": "N", "D": "DUMMY"}


def test_cap_array():
    description = load(ROOT / "cells" / "cap_array.toml")
    grid = description.grid("caps")
    sites = description.sites(grid)
    assert len(sites) == 36
    assert description.expected_groups() == {"VSSA": 20, "C1P": 4, "C2P": 4, "C1N": 4, "C2N": 4}

    # Hand calculation of the centroids: A sits at rows 1, 2, 3, 4 and
    # columns 1, 3, 2, 4, and B, C and E likewise take each inner row and
    # column once, so every mean is 10 / 4 = 2.5, the centre of the 6 by 6
    # grid at (0 + 5) / 2.
    for device in description.devices.values():
        if device.dummy:
            continue
        own = [site for site in sites if site.device is device]
        assert len(own) == 4
        assert sum(site.row for site in own) / 4 == 2.5
        assert sum(site.col for site in own) / 4 == 2.5


def test_mos_pair():
    description = load(CASES / "good_mos.toml")
    assert description.is_mos
    assert description.devices["MA"].terminals == {"d": "D1", "g": "G", "s": "S", "b": "VSSA"}
    assert description.expected_groups() == {"VSSA": 2, "D1": 2, "D2": 2}

    well, substrate = description.rings
    assert (well.kind, well.supply, well.well, well.line) == ("nwell", "VDDA", "VSSA", 40)
    assert (substrate.kind, substrate.supply, substrate.well) == ("psub", "VSUB", "")
    assert substrate.sides == ["north", "east", "south", "west"]
    assert substrate.encloses == ["pair"]
    assert description.guarded(substrate) == 6
