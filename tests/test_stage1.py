# ==============================================================================
# test_stage1.py  Stage-1 hand formulas, budget check and half circuit
# ==============================================================================

import math
from pathlib import Path

import pytest

from alrune.design import gmid, halfcircuit, kit, stage1
from alrune.design.halfcircuit import Branch
from alrune.design.kit import ModelError
from alrune.spice import BenchError

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "gmid"

LEVEL  = 1.65
LOAD_F = 2.3e-12


@pytest.fixture(scope="module")
def branches():
    return halfcircuit.size_all(stage1.BRANCHES)


@pytest.fixture(scope="module")
def centre(tmp_path_factory, branches):
    folder = tmp_path_factory.mktemp("half")
    return halfcircuit.simulate(folder, branches, kit.corner("tt"), LEVEL, LOAD_F)


def parallel(first, second):
    return first * second / (first + second)


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

def test_slewing_by_hand():
    linear = 1 / (0.42 * 14)
    assert linear == pytest.approx(0.17007, abs=1e-5)
    own = (0.5 - linear) * 2.3e-12 / 260e-6
    extra = 1e-12 * 0.5 / 260e-6
    assert own == pytest.approx(2.9186e-9, rel=1e-4)
    assert extra == pytest.approx(1.9231e-9, rel=1e-4)

    found = stage1.slewing_ns(0.5, 14, 0.42, 2.3e-12, 260e-6, 1e-12, 0.5)
    assert found == pytest.approx((own * 1e9, extra * 1e9), rel=1e-12)


def test_step_inside_the_linear_range_does_not_slew():
    linear = 1 / (0.42 * 14)
    assert stage1.slewing_ns(0.1, 14, 0.42, 2.3e-12, 260e-6) == (0.0, 0.0)
    assert stage1.slewing_ns(linear, 14, 0.42, 2.3e-12, 260e-6)[0] == pytest.approx(0.0, abs=1e-15)
    assert stage1.slewing_ns(linear + 0.001, 14, 0.42, 2.3e-12, 260e-6)[0] > 0


def test_linear_settling_to_half_a_thousandth():
    assert math.log(2000) == pytest.approx(7.6009, abs=1e-4)
    assert stage1.linear_ns(1e-9) == pytest.approx(math.log(2000), rel=1e-12)
    assert stage1.linear_ns(2.5e-9) == pytest.approx(2.5 * math.log(2000), rel=1e-12)


# ------------------------------------------------------------------------------
# Loop, noise and gain
# ------------------------------------------------------------------------------

def test_feedback_factor_and_load():
    beta = stage1.feedback_factor(1e-12, 1e-12, 0.4e-12)
    assert beta == pytest.approx(1 / 2.4, rel=1e-12)
    load = stage1.effective_load(1e-12, 100e-15, 0.3e-12, 1e-12, beta)
    assert load == pytest.approx(1e-12 + 0.1e-12 + 0.3e-12 + 1e-12 * 1.4 / 2.4, rel=1e-12)
    assert load == pytest.approx(1.9833e-12, rel=1e-4)


def test_ota_noise_by_hand():
    # 5 nV/rtHz per half, root 2 for the pair, 1/beta of noise gain over 1/(4 tau), halved by the gain
    hand = math.sqrt(2) * 5e-9 / 0.4 * math.sqrt(1 / (4 * 1e-9)) / 2
    assert hand == pytest.approx(139.75e-6, rel=1e-4)
    assert stage1.ota_noise_uv(5e-9, 0.4, 1e-9) == pytest.approx(hand * 1e6, rel=1e-12)
    assert stage1.ota_noise_uv(5e-9, 0.4, 1e-9, gain=4) == pytest.approx(hand * 1e6 / 2, rel=1e-12)


def test_clock_current_by_hand():
    switches = stage1.Switches("tt", 30.0, 40.0, 90.0, 35.0, 80e-15, 800e-15, 100.0, 101.0, 1.0)
    # 5 boosted gates at 1.5 times 80 fF, 10 plain gates at 3 times 80 fF
    charge = 5 * 1.5 * 80e-15 + 10 * 3 * 80e-15
    hand = 20e6 * 3.3 * charge * 1.3 * 1e3
    assert hand == pytest.approx(0.2574, rel=1e-9)
    assert stage1.clock_current_ma(switches, 3.3) == pytest.approx(hand, rel=1e-12)


# ------------------------------------------------------------------------------
# Budget check
# ------------------------------------------------------------------------------

PAST = {
    "settling_ns":    20.001,
    "noise_uv":       200.01,
    "current_ma":     2.0001,
    "psrr_db":        49.99,
    "cm_phase_deg":   59.99,
    "gain_error_pct": 0.10001,
    "rc_match_pct":   10.001,
    "source_ratio":   1.2499,
}


def test_limits_of_the_study():
    assert stage1.LIMITS == {"settling_ns": 20.0, "noise_uv": 200.0, "current_ma": 2.0, "psrr_db": 50.0,
                             "cm_phase_deg": 60.0, "gain_error_pct": 0.1, "rc_match_pct": 10.0,
                             "source_ratio": 1.25}
    assert set(PAST) == set(stage1.LIMITS)
    assert stage1.LIMITS["settling_ns"] == kit.spec_row("settling")["max"]
    assert stage1.LIMITS["noise_uv"] == kit.spec_row("input_noise")["max"]
    assert stage1.LIMITS["current_ma"] == kit.spec_row("supply_current")["max"]
    assert stage1.LIMITS["psrr_db"] == kit.spec_row("psrr")["min"]
    assert stage1.LIMITS["rc_match_pct"] == kit.spec_row("rc_match")["max"]
    assert stage1.LIMITS["gain_error_pct"] == pytest.approx(100 * kit.gain_tolerance(), rel=1e-9)


def test_figures_at_their_limits_pass():
    assert stage1.check(dict(stage1.LIMITS)) == []
    assert stage1.check({**stage1.LIMITS, "worst_region": "outer"}) == []


@pytest.mark.parametrize("name", list(PAST))
def test_figure_just_past_its_limit_fails(name):
    failures = stage1.check({**stage1.LIMITS, name: PAST[name]})
    assert len(failures) == 1 and failures[0].startswith(f"{name}: ")


@pytest.mark.parametrize("name", list(PAST))
@pytest.mark.parametrize("value", [None, float("nan"), float("inf"), "20"])
def test_figure_missing_or_not_a_number_fails(name, value):
    figures = {**stage1.LIMITS, name: value}
    if value is None:
        del figures[name]
    assert stage1.check(figures) == [f"{name}: no figure"]


# ------------------------------------------------------------------------------
# Worst and furthest
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("slopes, name", [
    ({"centre": 1.9990, "outer": 1.9985}, "outer"),
    ({"outer": 1.9985, "centre": 1.9990}, "outer"),
    ({"centre": 2.0012, "outer": 1.9990}, "centre"),
    ({"outer": 1.9990, "centre": 2.0012}, "centre"),
])
def test_furthest_from_two_in_both_orders(slopes, name):
    assert stage1.furthest_from_two(slopes) == (name, slopes[name])


@pytest.mark.parametrize("slopes, words", [
    ({}, "no region slopes"),
    ({"centre": 1.999, "outer": "1.998"}, "outer is not a number"),
    ({"centre": float("nan"), "outer": 1.998}, "centre is not a number"),
    ({"centre": None}, "centre is not a number"),
])
def test_bad_slopes_fail(slopes, words):
    with pytest.raises(BenchError, match=words):
        stage1.furthest_from_two(slopes)


@pytest.mark.parametrize("items", [[("tt", 15.1), ("ss_hot", 17.1)], [("ss_hot", 17.1), ("tt", 15.1)]])
def test_worst_in_both_orders(items):
    assert stage1.worst(items, key=lambda item: item[1]) == ("ss_hot", 17.1)
    assert stage1.worst(items, key=lambda item: item[1], higher_is_worse=False) == ("tt", 15.1)
    assert stage1.worst(iter(items), key=lambda item: item[1]) == ("ss_hot", 17.1)


def test_worst_takes_the_first_on_a_tie():
    items = [("tt", 17.1), ("ss_hot", 17.1)]
    assert stage1.worst(items, key=lambda item: item[1])[0] == "tt"
    assert stage1.worst(items, key=lambda item: item[1], higher_is_worse=False)[0] == "tt"


@pytest.mark.parametrize("higher_is_worse", [True, False])
def test_worst_of_nothing_fails(higher_is_worse):
    with pytest.raises(BenchError, match="nothing to pick"):
        stage1.worst([], key=abs, higher_is_worse=higher_is_worse)


# ------------------------------------------------------------------------------
# Supply rejection
# ------------------------------------------------------------------------------

def test_psrr_by_hand():
    output = 1.3e-6 / (0.4 * 4e-3)
    hand = 20 * math.log10(2 / output)
    assert hand == pytest.approx(67.824, abs=1e-3)
    assert stage1.psrr_db({"a": 1e-6, "b": 3e-7}, 0.4, 4e-3) == (pytest.approx(hand, rel=1e-12), "a")
    assert stage1.psrr_db({"b": 3e-7, "a": 1e-6}, 0.4, 4e-3) == (pytest.approx(hand, rel=1e-12), "a")


def test_psrr_of_terms_that_cancel_is_the_sum():
    # +1 and -1 cancel to an infinite rejection, but the mismatch sign is unknown
    hand = 20 * math.log10(2 / (2e-6 / (0.4 * 4e-3)))
    lowest, biggest = stage1.psrr_db({"a": 1e-6, "b": -1e-6}, 0.4, 4e-3)
    assert math.isfinite(lowest)
    assert lowest == pytest.approx(hand, rel=1e-12)
    assert biggest == "a"
    assert stage1.psrr_db({"a": 1e-6, "b": 1e-6}, 0.4, 4e-3)[0] == pytest.approx(hand, rel=1e-12)


def test_psrr_names_the_biggest_magnitude():
    assert stage1.psrr_db({"a": 3e-7, "b": -1e-6}, 0.4, 4e-3)[1] == "b"
    assert stage1.psrr_db({"b": -1e-6, "a": 3e-7}, 0.4, 4e-3)[1] == "b"


def test_psrr_adds_the_capacitor_term():
    output = 1.3e-6 / (0.4 * 4e-3) + 1e-4
    lowest, _ = stage1.psrr_db({"a": 1e-6, "b": 3e-7}, 0.4, 4e-3, capacitor_v=1e-4)
    assert lowest == pytest.approx(20 * math.log10(2 / output), rel=1e-12)


# ------------------------------------------------------------------------------
# Branch sizing
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def small():
    return gmid.load("sg13_hv_nmos", "small", CASES)


@pytest.mark.parametrize("current, width, fingers", [
    (100.0,  33.36, 4),
    (30.0,   10.0,  1),
    (30.003, 10.02, 2),
])
def test_width_in_whole_fingers(small, current, width, fingers):
    # gm/Id 19 at L 0.5 um is 3 uA/um in the small table
    branch = halfcircuit.sized(Branch("input", "sg13_hv_nmos", 0.5, 19, current), small)
    assert (branch.w_um, branch.ng) == (pytest.approx(width, abs=1e-9), fingers)
    assert branch.w_um / branch.ng <= halfcircuit.FINGER_MAX + 1e-9


def test_scaled_branch_keeps_its_fingers(branches):
    shrunk = halfcircuit.scaled(branches["input"], 0.25)
    assert shrunk.ng == branches["input"].ng
    assert shrunk.w_um == pytest.approx(branches["input"].w_um / 4, abs=1e-4)


def test_sized_branches_meet_their_density(branches):
    for name, branch in branches.items():
        table = gmid.load(branch.device, stage1.SIZING_CORNER)
        exact = branch.current_ua / table.at(branch.l_um, branch.gm_id).id_ua_um
        assert 0 <= branch.w_um - exact < halfcircuit.FINGER_GRID * branch.ng, name
        assert branch.ng == math.ceil(exact / halfcircuit.FINGER_MAX), name


def test_size_all_with_no_table_fails(monkeypatch, tmp_path):
    original = gmid.load
    monkeypatch.setattr(gmid, "load", lambda device, corner_name: original(device, corner_name, tmp_path))
    with pytest.raises(BenchError, match="gm/Id table not found"):
        halfcircuit.size_all(stage1.BRANCHES)


# ------------------------------------------------------------------------------
# Half circuit
# ------------------------------------------------------------------------------

def test_half_circuit_sits_at_its_level(centre):
    assert centre["out_v"] == pytest.approx(LEVEL, abs=0.01)


def test_half_circuit_currents_add_up(centre):
    assert centre["in_id"] == pytest.approx(stage1.INPUT_UA * 1e-6, rel=1e-3)
    assert centre["pcas_id"] == pytest.approx(centre["ncas_id"], rel=1e-3)
    assert centre["sink_id"] == pytest.approx(centre["ncas_id"], rel=1e-3)
    assert centre["src_id"] == pytest.approx(centre["in_id"] + centre["pcas_id"], rel=1e-3)
    for label in ("in", "src", "pcas", "ncas", "sink"):
        assert centre[f"{label}_vds"] > centre[f"{label}_vdsat"], label


def test_half_circuit_gain_by_hand(centre):
    # body effect of the cascodes is left out, so the hand figure is a little low
    upper = (centre["pcas_gm"] / centre["pcas_gds"]) / (centre["in_gds"] + centre["src_gds"])
    lower = (centre["ncas_gm"] / centre["ncas_gds"]) / centre["sink_gds"]
    hand = 20 * math.log10(centre["in_gm"] * parallel(upper, lower))
    assert centre["gain_db"] == pytest.approx(hand, abs=3.0)


def test_half_circuit_with_no_kit_fails(monkeypatch, tmp_path, branches):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(ModelError, match="not found"):
        halfcircuit.simulate(tmp_path / "runs", branches, kit.corner("tt"), LEVEL, LOAD_F)


# ------------------------------------------------------------------------------
# Sampling switches
# ------------------------------------------------------------------------------

def test_switch_resistance_scales_with_width(tmp_path):
    entry = kit.corner("tt")
    narrow = stage1.sampling_switches(tmp_path / "narrow", entry, widths=(20.0, 60.0))
    wide = stage1.sampling_switches(tmp_path / "wide", entry, widths=(40.0, 180.0))
    assert narrow.main_ohm == pytest.approx(2 * wide.main_ohm, rel=1e-9)
    assert narrow.top_ohm == pytest.approx(3 * wide.top_ohm, rel=1e-9)
    assert wide.main_gate_f == pytest.approx(2 * narrow.main_gate_f, rel=1e-9)
    assert wide.boost_f == pytest.approx(stage1.BOOST_RATIO * wide.main_gate_f, rel=1e-12)


def test_replica_differs_by_its_wiring_term(tmp_path):
    switches = stage1.sampling_switches(tmp_path, kit.corner("tt"), widths=(36.0, 108.0))
    main, top = switches.main_ohm, switches.top_ohm
    mdac = main * (1e-12 + stage1.NODE_WIRING_F) + top * 2e-12
    wiring = main * stage1.NODE_WIRING_F * (1 / (2 * stage1.REPLICA_SCALE) - 1)
    assert switches.tau_mdac_ps == pytest.approx(mdac * 1e12, rel=1e-9)
    assert switches.tau_replica_ps == pytest.approx((mdac + wiring) * 1e12, rel=1e-9)
    assert switches.mismatch_pct == pytest.approx(100 * wiring / mdac, rel=1e-9)


def test_main_switch_is_sized_at_ss_hot(tmp_path):
    switches = stage1.sampling_switches(tmp_path, kit.corner("ss_hot"))
    assert switches.main_ohm == pytest.approx(stage1.SWITCH_OHM, rel=1e-9)
    assert switches.top_ohm == pytest.approx(stage1.TOP_OHM, rel=1e-9)
    assert switches.main_w_um < switches.top_w_um


# ------------------------------------------------------------------------------
# Residue regions
# ------------------------------------------------------------------------------

class Plan:
    class Stage:
        chosen_farad = 2e-12
    stages = [Stage()]
    coefficient = 0.01
    drawn_density = 1.5e-15


@pytest.mark.parametrize("low, high", [(72.0, 73.0), (73.0, 72.0)])
def test_outer_region_takes_the_lower_loop_gain(low, high):
    loops = {"-0.50": low, "+0.00": 75.0, "+0.50": high}
    regions = stage1.residue_regions(loops, Plan(), 1e-9, 5.0)
    assert regions["outer"]["finite_gain_pct"] == pytest.approx(100 / 10 ** (72.0 / 20), rel=1e-12)
    assert regions["centre"]["finite_gain_pct"] == pytest.approx(100 / 10 ** (75.0 / 20), rel=1e-12)


def test_region_total_adds_every_term_by_hand():
    loops = {"-0.50": 74.0, "+0.00": 74.0, "+0.50": 74.0}
    region = stage1.residue_regions(loops, Plan(), 1.5e-9, 5.0)["outer"]
    finite = 1 / 10 ** (74 / 20)
    settle = math.exp(-(stage1.WINDOW_NS - stage1.DECISION_NS - 5.0) / 1.5)
    total = region["mismatch_pct"] / 100 + finite + settle + stage1.COUPLING_PCT / 100
    assert finite == pytest.approx(1.9953e-4, rel=1e-4)
    assert region["total_pct"] == pytest.approx(100 * total, rel=1e-12)
    assert region["slope"] == pytest.approx(2 * (1 - total), rel=1e-12)

