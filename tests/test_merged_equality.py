# ==============================================================================
# test_merged_equality.py  Merged against per-finger netlist at tt
# ==============================================================================
# Both netlists come from the same layout: the per-finger one is Magic's
# (-D merged=), the merged one is make merged's. Every run is at the reference
# setting. The clocked record is two cycles of the first residue, because the
# per-finger netlist takes minutes a cycle there, so its figures are those of
# that record and no convergence is asked of them.

import pytest

from alrune import clocked
from signoff_runs import Run, simulate_all

REFERENCE = ("--corner", "tt", "--at", "reference=1")
SHORT     = ("--at", "first=2", "--at", "segments=1")
PARTIAL   = "1 segments run, the figures need all 5"

GAIN_DB   = 0.01
CM_MV     = 0.5
SETTLE_NS = 0.05


@pytest.fixture(scope="module")
def runs():
    return simulate_all([
        Run("loopgain_merged", "loopgain", REFERENCE),
        Run("loopgain_fingers", "loopgain", (*REFERENCE, "-D", "merged=")),
        Run("clocked_merged", "ota_clocked", (*REFERENCE, *SHORT)),
        Run("clocked_fingers", "ota_clocked", (*REFERENCE, *SHORT, "-D", "merged=")),
    ])


def test_loop_figures_agree(runs):
    merged, fingers = runs["loopgain_merged"], runs["loopgain_fingers"]
    assert "ota_gain_db" in merged.values, merged.text
    assert "ota_gain_db" in fingers.values, fingers.text
    # six cases, their lowest, and the loop gains of both loops
    decibels = [name for name in merged.values if name.endswith("_db")]
    assert len(decibels) == 9
    for name in decibels:
        difference = merged.values[name] - fingers.values[name]
        assert abs(difference) <= GAIN_DB, f"{name}: merged and per-finger differ by {difference:.4f} dB"
    for name, tolerance in (("dm_ugf_mhz", 0.1), ("cm_ugf_mhz", 0.1), ("phase_margin_deg", 0.1),
                            ("cm_phase_margin_deg", 0.1), ("beta_dc", 1e-4)):
        assert merged.values[name] == pytest.approx(fingers.values[name], abs=tolerance), name


def test_clocked_figures_agree(runs):
    found = {}
    for name in ("clocked_merged", "clocked_fingers"):
        done = runs[name]
        assert PARTIAL in done.text, done.text
        schedule, segments = clocked.read_segments(done.folder)
        assert (schedule.cycles, len(segments)) == (2, 1)
        found[name] = segments[0]
    merged, fingers = found["clocked_merged"], found["clocked_fingers"]

    for cycle, (a, b) in enumerate(zip(merged.ends, fingers.ends)):
        assert abs(a - b) * 1e3 <= CM_MV, f"cycle {cycle}: end-of-PHI2 common mode differs by {(a - b) * 1e3:.3f} mV"
    for name in ("cm_20ns", "kick"):
        difference = (getattr(merged, name) - getattr(fingers, name)) * 1e3
        assert abs(difference) <= CM_MV, f"{name} differs by {difference:.3f} mV"
    difference = (merged.settle - fingers.settle) * 1e9
    assert abs(difference) <= SETTLE_NS, f"settling differs by {difference:.3f} ns"
