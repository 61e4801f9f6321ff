# ==============================================================================
# test_gmid.py  gm/Id tables, their sweep and the kit files
# ==============================================================================

import math
from dataclasses import astuple, fields
from pathlib import Path

import pytest

from alrune import spice
from alrune.design import gmid, kit
from alrune.design.gmid import COLUMNS, QUANTITIES, Point
from alrune.design.kit import ModelError
from alrune.spice import BenchError

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "gmid"

NMOS = "sg13_hv_nmos"
PMOS = "sg13_hv_pmos"
STEP = 1e-3


@pytest.fixture(scope="module")
def tt():
    return kit.corner("tt")


@pytest.fixture(scope="module")
def small():
    return gmid.load(NMOS, "small", CASES)


def mix(low, high, share):
    return {name: getattr(low, name) + share * (getattr(high, name) - getattr(low, name)) for name in COLUMNS}


def sweep_text(rows, device=NMOS):
    """wrdata columns of a sweep, with the gate voltage in front of every length's quantities."""
    count = len(gmid.LENGTHS[device])
    header = ["v-sweep"] + [f"{name}{index}" for index in range(count) for name in QUANTITIES]
    return "\n".join(" ".join(map(str, row)) for row in [header] + rows) + "\n"


# ids, gm, gds, cgg, cgsol, cgdol, cdd, cjd, vth, vdss, sid of one length
GOOD = [1e-5, 1.2e-4, 2e-6, 1e-14, 1e-15, 2e-15, 3e-15, 4e-15, 0.63, 0.15, 1.6e-24]


# ------------------------------------------------------------------------------
# Operating point against the table
# ------------------------------------------------------------------------------

def operating_deck(device, entry, library, vgs):
    """Three op points of one device at |VDS| 1 V, the gate stepped by 1 mV either side."""
    path, section = library
    nmos = device == NMOS
    source = 0.0 if nmos else entry.vdd
    drain = gmid.VDS if nmos else entry.vdd - gmid.VDS
    gates = [vgs + offset if nmos else entry.vdd - vgs - offset for offset in (-STEP, 0.0, STEP)]
    lines = [f"operating point of {device} at {entry.name}",
             f".lib {path} {section}",
             f".temp {entry.temp:g}",
             f"vs s 0 {source:g}",
             f"vg g 0 {gates[1]:.6f}",
             f"vd d 0 {drain:g}",
             f"xm d g s s {device} w={gmid.WIDTH:g}u l=0.5u ng={gmid.FINGERS}",
             ".control"]
    for label, gate in zip(("low_a", "mid_a", "high_a"), gates):
        lines += [f"alter vg dc = {gate:.6f}", "op", f"let {label} = abs(i(vd))", f"echo {label} = $&{label}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


@pytest.mark.parametrize("device", [NMOS, PMOS])
def test_table_agrees_with_a_separate_operating_point(tmp_path, tt, device):
    curve = gmid.load(device, "tt").curve(0.5)
    row = min(curve, key=lambda point: abs(point.vgs_v - 0.75))
    assert row.vgs_v == pytest.approx(0.75, abs=1e-9)

    deck = operating_deck(device, tt, kit.mos_library(tt), row.vgs_v)
    values = spice.run(tmp_path / device, "operating", deck, ("low_a", "mid_a", "high_a"), kit.osdi_files())
    gm = (values["high_a"] - values["low_a"]) / (2 * STEP)
    current = values["mid_a"]

    assert gm / current == pytest.approx(row.gm_id, rel=0.01)
    assert current / gmid.WIDTH * 1e6 == pytest.approx(row.id_ua_um, rel=0.01)


# ------------------------------------------------------------------------------
# Table files
# ------------------------------------------------------------------------------

def test_small_table_reads(small):
    assert small.lengths() == [0.5, 1.0]
    assert len(small.points) == 9
    assert [point.vgs_v for point in small.curve(1.0)] == [0.5, 0.6, 0.7, 0.8]


def test_written_table_reads_back(tmp_path, tt, small):
    gmid.write_table(gmid.table_path(NMOS, "tt", tmp_path), NMOS, tt, small.points)
    again = gmid.load(NMOS, "tt", tmp_path)
    assert [astuple(point) for point in again.points] == [astuple(point) for point in small.points]


@pytest.mark.parametrize("name, words", [
    ("absent",         "not found"),
    ("wrong_columns",  "columns are not"),
    ("text_row",       "unreadable row 3"),
    ("short_row",      "bad row 3"),
    ("nan_row",        "bad row 2"),
    ("header_only",    "no rows"),
    ("comments_only",  "empty table"),
])
def test_bad_table_fails(name, words):
    with pytest.raises(BenchError, match=words):
        gmid.load(NMOS, name, CASES)


# ------------------------------------------------------------------------------
# Interpolation
# ------------------------------------------------------------------------------

def test_gm_id_between_two_rows(small):
    low, high = small.curve(0.5)[2:4]
    point = small.at(0.5, 19)
    assert point.vgs_v == pytest.approx(0.625)
    assert point.id_ua_um == pytest.approx(3.0)
    for name, value in mix(low, high, 0.25).items():
        assert getattr(point, name) == pytest.approx(value), name


def test_gm_id_takes_the_strong_side_of_the_peak(small):
    # 20 is on both sides of the 24 peak of L 0.5 um
    assert small.at(0.5, 20).vgs_v == pytest.approx(0.6)
    assert small.at(1.0, 20).vgs_v == pytest.approx(0.55)


@pytest.mark.parametrize("gm_id, vgs", [(24, 0.5), (10, 0.8)])
def test_gm_id_at_the_ends(small, gm_id, vgs):
    assert small.at(0.5, gm_id).vgs_v == pytest.approx(vgs)


@pytest.mark.parametrize("gm_id", [24.001, 9.999])
def test_gm_id_just_outside_fails(small, gm_id):
    with pytest.raises(BenchError, match="outside"):
        small.at(0.5, gm_id)


def test_density_between_two_rows(small):
    low, high = small.curve(0.5)[2:4]
    point = gmid.at_density(small, 0.5, 4)
    assert point.vgs_v == pytest.approx(0.65)
    assert point.gm_id == pytest.approx(18)
    for name, value in mix(low, high, 0.5).items():
        assert getattr(point, name) == pytest.approx(value), name


@pytest.mark.parametrize("density, vgs", [(0.1, 0.4), (14, 0.8)])
def test_density_at_the_ends(small, density, vgs):
    assert gmid.at_density(small, 0.5, density).vgs_v == pytest.approx(vgs)


@pytest.mark.parametrize("density", [0.0999, 14.001])
def test_density_just_outside_fails(small, density):
    with pytest.raises(BenchError, match="outside the sweep"):
        gmid.at_density(small, 0.5, density)


def test_unknown_length_fails(small):
    with pytest.raises(BenchError, match="no L 0.8 um"):
        small.at(0.8, 15)
    with pytest.raises(BenchError, match="no L 0.8 um"):
        gmid.at_density(small, 0.8, 1)


def test_committed_tables_cover_the_lengths():
    for device in gmid.DEVICES:
        for entry in kit.corners():
            table = gmid.load(device, entry.name)
            assert table.lengths() == list(gmid.LENGTHS[device])
            assert table.at(0.5, 10).gm_id == pytest.approx(10)


# ------------------------------------------------------------------------------
# Sweep output
# ------------------------------------------------------------------------------

def test_sweep_reads_every_length(tt):
    count = len(gmid.LENGTHS[NMOS])
    points = gmid.read_sweep(sweep_text([[0.8] + GOOD * count]), NMOS, tt)
    assert [point.l_um for point in points] == list(gmid.LENGTHS[NMOS])

    point = points[0]
    assert point.vgs_v == 0.8
    assert point.id_ua_um == pytest.approx(1.0)
    assert point.gm_id == pytest.approx(12)
    assert point.gm_gds == pytest.approx(60)
    assert point.cgg_ff_um == pytest.approx(1.3)
    assert point.cdd_ff_um == pytest.approx(0.9)
    assert point.ft_ghz == pytest.approx(1.2e-4 / (2 * math.pi * 1.3e-14) / 1e9)
    assert point.gamma == pytest.approx(1.6e-24 / (4 * kit.BOLTZMANN * 300.15 * 1.2e-4))


def test_sweep_of_a_pmos_keeps_magnitudes(tt):
    count = len(gmid.LENGTHS[PMOS])
    row = [-1e-5, 1.2e-4, 2e-6, 1e-14, 1e-15, 2e-15, 3e-15, 4e-15, -0.63, -0.15, 1.6e-24]
    point = gmid.read_sweep(sweep_text([[0.8] + row * count], PMOS), PMOS, tt)[0]
    assert (point.id_ua_um, point.vth_v, point.vdsat_v) == pytest.approx((1.0, 0.63, 0.15))


def garbled(count):
    good = [0.8] + GOOD * count
    text = [0.8] + GOOD * (count - 1) + GOOD[:-1] + ["nan?"]
    return {
        "short row":       ([good, good[:-1]], "short sweep row"),
        "non-numeric":     ([good, text], "unreadable sweep row"),
        "not finite":      ([good, good[:-1] + ["inf"]], "not finite"),
        "header only":     ([], "empty"),
    }


@pytest.mark.parametrize("case", ["short row", "non-numeric", "not finite", "header only"])
def test_garbled_sweep_fails(tt, case):
    rows, words = garbled(len(gmid.LENGTHS[NMOS]))[case]
    with pytest.raises(BenchError, match=words):
        gmid.read_sweep(sweep_text(rows), NMOS, tt)


def test_sweep_with_the_wrong_column_count_fails(tt):
    count = len(gmid.LENGTHS[NMOS])
    text = sweep_text([[0.8] + GOOD * count]).splitlines()
    short = "\n".join(" ".join(line.split()[:-len(QUANTITIES)]) for line in text)
    with pytest.raises(BenchError, match=f"{1 + (count - 1) * len(QUANTITIES)} columns"):
        gmid.read_sweep(short, NMOS, tt)


def test_sweep_with_a_dead_device_fails(tt):
    count = len(gmid.LENGTHS[NMOS])
    row = [0.8] + GOOD * (count - 1) + [0.0] + GOOD[1:]
    with pytest.raises(BenchError, match="non-positive current"):
        gmid.read_sweep(sweep_text([row]), NMOS, tt)


# ------------------------------------------------------------------------------
# Sweep deck
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("device", [NMOS, PMOS])
def test_deck_holds_every_length_at_the_corner(device):
    entry = kit.corner("ss_hot")
    library = kit.mos_library(entry)
    rows = gmid.deck(device, entry, library).splitlines()
    instances = [row for row in rows if row.startswith("xm")]
    assert len(instances) == len(gmid.LENGTHS[device])
    for instance, length in zip(instances, gmid.LENGTHS[device]):
        assert instance.endswith(f" {device} w=10u l={length:g}u ng=2")
    assert f".lib {library[0]} mos_ss" in rows
    assert ".temp 85" in rows
    assert "dc vgate 0.2 2.5 0.05" in rows

    written = next(row for row in rows if row.startswith("wrdata"))
    assert len(written.split()) == 2 + len(gmid.LENGTHS[device]) * len(QUANTITIES)


def test_pmos_deck_has_its_source_at_vdd():
    entry = kit.corner("ff_cold")
    rows = gmid.deck(PMOS, entry, kit.mos_library(entry)).splitlines()
    assert "vdd s 0 3.3" in rows and "vgate s g 0.2" in rows and "vd0 s d0 1" in rows
    assert ".temp -40" in rows


def test_sweep_with_no_kit_fails(monkeypatch, tmp_path, tt):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(ModelError, match="not found"):
        gmid.sweep(tmp_path / "runs", NMOS, tt)


# ------------------------------------------------------------------------------
# Kit files
# ------------------------------------------------------------------------------

def test_section_is_read_to_its_end():
    body = kit.section(CASES / "no_tt" / "cornerMOShv.lib", "mos_ss")
    assert ".include sg13g2_moshv_mod.lib" in body
    assert "mos_tt_stat" not in body


def test_corner_library_without_the_section_fails(tmp_path, tt):
    copy = tmp_path / "cornerMOShv.lib"
    copy.write_text((CASES / "no_tt" / "cornerMOShv.lib").read_text())
    with pytest.raises(ModelError, match="no section mos_tt"):
        kit.section(copy, "mos_tt")
    with pytest.raises(ModelError, match="no section mos_tt"):
        kit.mos_library(tt, folder=tmp_path)


def test_open_section_fails():
    with pytest.raises(ModelError, match="section mos_tt is not closed"):
        kit.section(CASES / "unclosed" / "cornerMOShv.lib", "mos_tt")


def test_missing_model_file_fails(tmp_path, tt):
    with pytest.raises(ModelError, match="model file not found"):
        kit.mos_library(tt, folder=tmp_path)
    with pytest.raises(ModelError, match="model file not found"):
        kit.section(tmp_path / "cornerMOShv.lib", "mos_tt")


def test_garbled_coefficient_fails():
    with pytest.raises(ModelError):
        kit.cmim_coefficient(CASES / "garbled_coefficient.lib")


def test_missing_coefficient_file_fails(tmp_path):
    with pytest.raises(ModelError, match="not found"):
        kit.cmim_coefficient(tmp_path / "capacitors_mod_mismatch.lib")


def test_gain_tolerance_takes_the_narrower_side():
    assert kit.gain_tolerance() == pytest.approx(0.001, rel=1e-9)
    assert kit.gain_tolerance(CASES / "limits_low_side.toml") == pytest.approx(0.00075, rel=1e-9)
    assert kit.gain_tolerance(CASES / "limits_high_side.toml") == pytest.approx(0.00075, rel=1e-9)


@pytest.mark.parametrize("name, words", [
    ("limits_no_row.toml",   "no spec row residue_gain_corners"),
    ("limits_text_min.toml", "no numeric min and max"),
    ("limits_garbled.toml",  "unreadable"),
    ("missing.toml",         "not found"),
])
def test_bad_gain_row_fails(name, words):
    with pytest.raises(ModelError, match=words):
        kit.gain_tolerance(CASES / name)


def test_spec_row_without_the_row_fails():
    assert kit.spec_row("settling", CASES / "limits_no_row.toml")["max"] == 20
    with pytest.raises(ModelError, match="no spec row psrr"):
        kit.spec_row("psrr", CASES / "limits_no_row.toml")


@pytest.mark.parametrize("name, words", [
    ("missing.toml",           "not found"),
    ("limits_garbled.toml",    "unreadable corner table"),
    ("limits_text_vdd.toml",   "unreadable corner table"),
    ("limits_no_temp.toml",    "unreadable corner table"),
    ("limits_low_side.toml",   "unreadable corner table"),
    ("limits_no_corners.toml", "no corners"),
])
def test_bad_corner_table_fails(name, words):
    with pytest.raises(ModelError, match=words):
        kit.corners(CASES / name)


def test_unknown_corner_fails():
    assert kit.corner("tt", CASES / "limits_no_row.toml").temp == 27
    with pytest.raises(ModelError, match="no corner 'ss_hot'"):
        kit.corner("ss_hot", CASES / "limits_no_row.toml")


def test_model_error_is_a_bench_error():
    assert issubclass(ModelError, BenchError)
    assert [field.name for field in fields(Point)] == list(COLUMNS)
