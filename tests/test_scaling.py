# ==============================================================================
# test_scaling.py  Stage scaling and kT/C sizing
# ==============================================================================

import math
from dataclasses import replace
from pathlib import Path

import pytest

from alrune.design import scaling
from alrune.design.kit import ModelError, cmim_coefficient, corner
from alrune.design.scaling import Budget, check_stage, evaluate, plan

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "scaling"

# stage 1's 0.069 % mismatch term as a share of its 0.1 % gain tolerance
SPEC_SHARE = 0.69
TT_FACTS   = (300.15, 0.01, 1.5e-15, 1.5e-15)


@pytest.fixture(scope="module")
def tt():
    return corner("tt")


def chosen(result):
    return [row.chosen_farad for row in result.stages]


# ------------------------------------------------------------------------------
# Hand calculations
# ------------------------------------------------------------------------------

def test_ktc_of_two_picofarad():
    # 2 x 1.380649e-23 J/K x 300.15 K / 2e-12 F = 4.1440e-9 V2, root 64.37 uV
    hand = math.sqrt(2 * 1.380649e-23 * 300.15 / 2e-12) * 1e6
    assert hand == pytest.approx(64.37, abs=0.01)
    assert scaling.ktc_noise_uv(2e-12, 300.15) == pytest.approx(hand, rel=1e-3)


def test_mismatch_of_one_picofarad():
    # 1 pF at 1.5 fF/um2 is 666.7 um2, 1 %/root(666.7) = 0.0387 %, half of it is the gain
    area = 1e-12 / 1.5e-15
    sigma = 0.01 / math.sqrt(area)
    assert area == pytest.approx(666.67, abs=0.01)
    assert scaling.capacitor_sigma(1e-12, 0.01, 1.5e-15) == pytest.approx(sigma, rel=1e-9)
    assert 100 * sigma == pytest.approx(0.0387, abs=5e-5)
    assert 100 * scaling.gain_sigma(2e-12, 0.01, 1.5e-15) == pytest.approx(0.0194, abs=5e-5)
    assert 100 * scaling.mismatch_term(2e-12, 0.01, 1.5e-15) == pytest.approx(0.0686, abs=5e-5)


def test_gain_tolerance_and_quantization():
    assert scaling.gain_tolerance(1) == pytest.approx(0.001, rel=1e-12)
    assert scaling.gain_tolerance(8) == pytest.approx(0.128, rel=1e-12)
    assert scaling.quantization_noise_uv() == pytest.approx(2 / 1024 / math.sqrt(12) * 1e6, rel=1e-12)


# ------------------------------------------------------------------------------
# Kit
# ------------------------------------------------------------------------------

def test_coefficient_comes_from_the_kit():
    assert cmim_coefficient() == 0.01


@pytest.mark.parametrize("name, words", [
    ("no_agauss.lib", "root of its area"),
    ("no_subckt.lib", "no cap_cmim"),
    ("missing.lib", "not found"),
])
def test_bad_mismatch_library_fails(tt, name, words):
    with pytest.raises(ModelError, match=words):
        cmim_coefficient(CASES / name)
    with pytest.raises(ModelError, match=words):
        plan(tt, mismatch_lib=CASES / name)


def test_zero_coefficient_fails(tt):
    with pytest.raises(ModelError, match="not a positive number"):
        plan(tt, mismatch_lib=CASES / "zero_coefficient.lib")


@pytest.mark.parametrize("folder", ["", "nokit"])
def test_wrong_kit_fails(tt, monkeypatch, tmp_path, folder):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / folder))
    with pytest.raises(ModelError, match="not found"):
        plan(tt)


@pytest.mark.parametrize("name, words", [("mixed_units.toml", "differ"), ("missing.toml", "cannot read")])
def test_bad_description_fails(tt, name, words):
    with pytest.raises(ModelError, match=words):
        plan(tt, description=CASES / name)


@pytest.mark.parametrize("fields", [{"share": 0}, {"share": 1.01}, {"sampling_share_uv": float("nan")},
                                    {"floor_farad": -1e-15}, {"scale": 0.5}])
def test_bad_budget_fails(fields):
    with pytest.raises(ValueError, match="out of range"):
        Budget(**fields)


# ------------------------------------------------------------------------------
# Stage table
# ------------------------------------------------------------------------------

def test_unit_comes_from_the_cap_array():
    area, units = scaling.unit_size()
    assert area == pytest.approx(12.91 * 12.91, abs=1e-9)
    assert units == 4


def test_stage_one_at_the_specification_share(tt):
    result = plan(tt, Budget(share=SPEC_SHARE))
    first = result.stages[0]
    assert result.units == 4
    assert first.chosen_farad == pytest.approx(2e-12, rel=1e-4)
    hand = math.sqrt(2 * 1.380649e-23 * 300.15 / first.chosen_farad) * 1e6
    assert first.noise_uv == pytest.approx(hand, rel=1e-3)
    assert scaling.check_plan(result) == []


def test_stage_one_just_past_the_share(tt):
    # 0.68 x 0.1 % = 0.068 % is under the 0.0686 % of 1 pF, so C1 takes a fifth unit
    result = plan(tt, Budget(share=0.68))
    assert result.stages[0].mismatch_farad == pytest.approx(2.0363e-12, rel=1e-3)
    assert result.units == 5
    assert result.stages[0].chosen_farad == pytest.approx(2.5e-12, rel=1e-4)


def test_stages_never_grow(tt):
    for budget in (Budget(), Budget(share=SPEC_SHARE), Budget(scale=8)):
        sizes = chosen(plan(tt, budget))
        assert all(later <= earlier for earlier, later in zip(sizes, sizes[1:]))


def test_cumulative_noise_adds_in_quadrature(tt):
    result = plan(tt)
    total = math.sqrt(sum(row.input_noise_uv ** 2 for row in result.stages))
    assert result.sampling_uv == pytest.approx(total, rel=1e-12)
    assert result.stages[-1].cumulative_uv == result.sampling_uv


def test_corner_density_sets_the_sampled_capacitance():
    result = plan(corner("ss_hot"), Budget(share=SPEC_SHARE))
    first = result.stages[0]
    assert result.drawn_density == 1.5e-15
    assert result.density == pytest.approx(1.65e-15, rel=1e-12)
    assert first.noise_uv == pytest.approx(scaling.ktc_noise_uv(1.1 * first.chosen_farad, 358.15), rel=1e-9)


# ------------------------------------------------------------------------------
# Greatest and least
# ------------------------------------------------------------------------------

def test_stage_one_takes_the_larger_limit(tt):
    mismatch = plan(tt)
    first = mismatch.stages[0]
    assert first.mismatch_farad > first.ktc_farad
    assert mismatch.units == math.ceil(first.mismatch_farad / 2 / 250e-15)

    noise = plan(tt, Budget(sampling_share_uv=50))
    first = noise.stages[0]
    assert first.ktc_farad > first.mismatch_farad
    assert noise.units == math.ceil(first.ktc_farad / 2 / 250e-15) == 7


def test_later_stages_take_the_largest_of_scaled_floor_and_mismatch(tt):
    rows = plan(tt).stages
    assert rows[4].chosen_farad == pytest.approx(rows[0].chosen_farad / 16, rel=1e-12)
    assert rows[4].chosen_farad > 0.1e-12
    assert rows[5].chosen_farad == 0.1e-12
    assert rows[0].chosen_farad / 32 < 0.1e-12

    rows = plan(tt, Budget(scale=8)).stages
    assert rows[1].chosen_farad == rows[1].mismatch_farad
    assert rows[1].mismatch_farad > rows[0].chosen_farad / 8


def test_floor_rounds_up_to_whole_units(tt):
    unit = scaling.unit_size()[0] * 1.5e-15
    assert plan(tt, Budget(share=SPEC_SHARE, floor_farad=8 * unit)).units == 4
    assert plan(tt, Budget(share=SPEC_SHARE, floor_farad=8.08 * unit)).units == 5


# ------------------------------------------------------------------------------
# Budget check
# ------------------------------------------------------------------------------

def test_mismatch_limit():
    limit = evaluate(1, 1.0, *TT_FACTS).mismatch_farad
    assert check_stage(evaluate(1, limit, *TT_FACTS)) == []
    failures = check_stage(evaluate(1, 0.99 * limit, *TT_FACTS))
    assert len(failures) == 1 and "mismatch" in failures[0]


def test_noise_limit():
    limit = evaluate(2, 1.0, *TT_FACTS).ktc_farad
    assert check_stage(evaluate(2, limit, *TT_FACTS)) == []
    failures = check_stage(evaluate(2, 0.99 * limit, *TT_FACTS))
    assert len(failures) == 1 and "noise" in failures[0]


def test_garbled_stage_fails():
    row = evaluate(1, 2.5e-12, *TT_FACTS)
    assert check_stage(row) == []
    for name in ("mismatch_pct", "noise_budget_uv"):
        assert "cannot be checked" in check_stage(replace(row, **{name: float("nan")}))[0]
    assert "cannot be checked" in check_stage(replace(row, input_noise_uv=None))[0]
    assert "not a stage" in check_stage(None)[0]
