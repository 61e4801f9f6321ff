# ==============================================================================
# test_clocked_reference.py  Clocked OTA against its reference run at tt
# ==============================================================================
# The first residue is held for 30 cycles on the merged netlist, once as the
# bench runs and once at the reference setting (5 ps maximum step), so the
# common mode is compared cycle by cycle while it converges. The settling of
# the last cycle is then held against a single-pole estimate from the
# unity-gain frequency of the extracted loop, with the slewing share taken
# from the record's slew rate between 20 and 60 % of the step.

import pytest

from alrune import clocked
from signoff_runs import Run, simulate_all

TT        = ("--corner", "tt")
SHORT     = ("--at", "first=30", "--at", "segments=1")
PARTIAL   = "1 segments run, the figures need all 5"

CM_MV     = 0.5
SETTLE_NS = 0.05
FACTOR    = 1.5


@pytest.fixture(scope="module")
def runs():
    found = simulate_all([
        Run("clocked_bench", "ota_clocked", (*TT, *SHORT)),
        Run("clocked_reference", "ota_clocked", (*TT, *SHORT, "--at", "reference=1")),
        Run("loopgain_bench", "loopgain", TT),
    ])
    segments = {}
    for name in ("clocked_bench", "clocked_reference"):
        assert PARTIAL in found[name].text, found[name].text
        schedule, parts = clocked.read_segments(found[name].folder)
        assert (schedule.cycles, len(parts)) == (30, 1)
        segments[name] = parts[0]
    assert "dm_ugf_mhz" in found["loopgain_bench"].values, found["loopgain_bench"].text
    return segments, found["loopgain_bench"].values


def test_common_mode_agrees_with_the_reference(runs):
    segments, _ = runs
    bench, reference = segments["clocked_bench"], segments["clocked_reference"]
    differences = (bench.ends - reference.ends) * 1e3
    worst = int(abs(differences).argmax())
    assert abs(differences[worst]) <= CM_MV, f"cycle {worst}: {differences[worst]:.3f} mV from the reference"
    assert bench.last_change < clocked.CONVERGED and reference.last_change < clocked.CONVERGED
    for name in ("cm_20ns", "kick"):
        difference = (getattr(bench, name) - getattr(reference, name)) * 1e3
        assert abs(difference) <= CM_MV, f"{name}: {difference:.3f} mV from the reference"
    difference = (bench.settle - reference.settle) * 1e9
    assert abs(difference) <= SETTLE_NS, f"settling: {difference:.3f} ns from the reference"


def test_settling_against_a_single_pole_estimate(runs):
    segments, loop = runs
    part = segments["clocked_reference"]
    slewing, linear = clocked.single_pole(loop["dm_ugf_mhz"] * 1e6, part.step, part.slew, part.dm_end)
    estimate = slewing + linear
    assert estimate / FACTOR <= part.settle <= estimate * FACTOR, (
        f"settling {part.settle * 1e9:.2f} ns against {estimate * 1e9:.2f} ns estimated "
        f"({slewing * 1e9:.2f} ns slewing, {linear * 1e9:.2f} ns linear)")
