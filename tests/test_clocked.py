# ==============================================================================
# test_clocked.py  Clocked OTA post script on synthetic records
# ==============================================================================

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from alrune import clocked
from alrune.spice import BenchError

ROOT  = Path(__file__).resolve().parents[1]

PERIOD = 50e-9
FIRST  = 4
HOLD   = 3
TAU    = 1.0e-9
TAU_CM = 2.0e-9
CM_PHI1 = -0.030
CM_KICK = 0.004

# residue, converged end-of-PHI2 common mode, gap kick, each segment
GOOD = [(1.0, 0.012, -0.060), (-1.0, 0.009, -0.070), (0.48, 0.015, -0.065), (-0.48, 0.006, -0.063),
        (-0.48, 0.006, -0.063)]


# ------------------------------------------------------------------------------
# Synthetic records
# ------------------------------------------------------------------------------

def cycle_times(start):
    """A grid like the simulator's: coarse in PHI1, fine in the gap and PHI2."""
    coarse = np.linspace(0, 25e-9, 50, endpoint=False)
    gap = np.linspace(25e-9, 26e-9, 50, endpoint=False)
    fine = np.linspace(26e-9, PERIOD, 2400, endpoint=False)
    return start + np.concatenate((coarse, gap, fine))


def waveform(times, start, residue, cm_end, kick, dm_offset=0.0):
    """Outputs of one cycle: shorted in PHI1, a linear kick in the gap, exponential settling in PHI2."""
    local = times - start
    vd = np.zeros_like(local)
    cm = np.full_like(local, CM_PHI1)
    gap = (local >= 25e-9) & (local < 26e-9)
    vd[gap] = kick * (local[gap] - 25e-9) / 1e-9
    phase2 = local >= 26e-9
    after = local[phase2] - 26e-9
    target = residue + dm_offset
    vd[phase2] = target + (kick - target) * np.exp(-after / TAU)
    cm[phase2] = cm_end + CM_KICK * np.exp(-after / TAU_CM)
    return clocked.VCM + cm + vd / 2, clocked.VCM + cm - vd / 2


def trajectory(cycles, final, start=-0.010, ratio=0.01):
    """End-of-PHI2 common mode converging geometrically onto its final value."""
    return final + (start - final) * ratio ** np.arange(1, cycles + 1)


def write_case(folder, segments=GOOD, first=FIRST, hold=HOLD, ends=None, dm_offsets=None, cycles_echo=None,
               seconds="12.5", stop=None):
    """clocked.txt and run.log as the deck writes them. ends overrides each segment's end-of-PHI2 series."""
    folder.mkdir(parents=True, exist_ok=True)
    times, vops, vons, cycle = [], [], [], 0
    for index, (residue, cm_end, kick) in enumerate(segments):
        count = first if index == 0 else hold
        series = ends[index] if ends is not None else trajectory(count, cm_end)
        offset = dm_offsets[index] if dm_offsets is not None else 0.0
        for step in range(count):
            start = (cycle + step) * PERIOD
            grid = cycle_times(start)
            vop, von = waveform(grid, start, residue, series[step] - CM_KICK * math.exp(-22.9e-9 / TAU_CM), kick,
                                offset)
            times.append(grid), vops.append(vop), vons.append(von)
        cycle += count
    time, vop, von = (np.concatenate(parts) for parts in (times, vops, vons))
    time = np.append(time, cycle * PERIOD)
    vop, von = np.append(vop, vop[-1]), np.append(von, von[-1])
    if stop is not None:
        keep = time <= stop
        time, vop, von = time[keep], vop[keep], von[keep]
    rows = "\n".join(f" {t:.12e}  {p:.12e}  {n:.12e}" for t, p, n in zip(time, vop, von))
    (folder / "clocked.txt").write_text(" time  vop  von\n" + rows + "\n")
    total = first + (len(segments) - 1) * hold if cycles_echo is None else cycles_echo
    log = [f"Total analysis time (seconds) = {seconds}"] if seconds is not None else []
    log += ["clocked_period_ns = 50", f"clocked_first = {first}", f"clocked_hold = {hold}",
            f"clocked_segments = {len(segments)}", f"clocked_cycles = {total}", "clocked_reference = 0"]
    (folder / "run.log").write_text("\n".join(log) + "\n")
    return folder


def settle_by_hand(residue, kick, offset=0.0):
    """Time from PHI2 until the exponential stays in the band of its value at the end of PHI2."""
    target = residue + offset
    tail = math.exp(-(clocked.PHI2_END - clocked.PHI2_START) / TAU)
    final = target + (kick - target) * tail
    return -TAU * math.log(clocked.BAND * abs(final) / abs(kick - target) + tail)


# ------------------------------------------------------------------------------
# Figures against hand values
# ------------------------------------------------------------------------------

def test_figures_of_a_converged_record(tmp_path):
    found, values = clocked.measure(write_case(tmp_path))
    assert [part.residue for part in found] == [1.0, -1.0, 0.48, -0.48, -0.48]
    assert [part.shift for part in found] == [0.0, 0.0, 0.0, 0.0, 0.05]

    ends = [trajectory(FIRST if index == 0 else HOLD, cm)[-1] for index, (_, cm, _) in enumerate(GOOD)]
    assert values["cm_end_p100_mv"] == pytest.approx(ends[0] * 1e3, abs=1e-6)
    assert values["cm_end_m048_mv"] == pytest.approx(ends[3] * 1e3, abs=1e-6)
    assert values["cm_end_mv"] == pytest.approx(max(map(abs, ends[:4])) * 1e3, abs=1e-6)
    assert values["cm_spread_mv"] == pytest.approx((max(ends[:4]) - min(ends[:4])) * 1e3, abs=1e-6)

    # 20 ns into PHI2 the common mode is still CM_KICK e^(-20/2) above its end value
    at20 = [end + CM_KICK * (math.exp(-20e-9 / TAU_CM) - math.exp(-22.9e-9 / TAU_CM)) for end in ends[:4]]
    assert values["cm_20ns_mv"] == pytest.approx(max(map(abs, at20)) * 1e3, abs=1e-5)

    assert values["kick_mv"] == pytest.approx(70.0, abs=1e-6)
    expected = max(settle_by_hand(residue, kick) for residue, _, kick in GOOD[:4])
    assert values["settle_ns"] == pytest.approx(expected * 1e9, abs=0.002)
    assert values["cm_to_dm_uv"] == pytest.approx(0.0, abs=1e-3)
    assert values["seconds_per_cycle"] == pytest.approx(12.5 / (FIRST + 4 * HOLD))


def test_settling_of_one_step_against_seven_point_six_time_constants(tmp_path):
    """From 0 to 1 V the band is 0.5 mV, reached after tau ln(2000) = 7.60 tau."""
    segments = [(1.0, 0.01, 0.0)] + GOOD[1:]
    found, _ = clocked.measure(write_case(tmp_path, segments))
    assert found[0].settle == pytest.approx(TAU * math.log(2000), rel=2e-3)


def test_common_mode_step_gives_the_differential_shift(tmp_path):
    offsets = [0.0, 0.0, 0.0, 0.0, 270e-6]
    _, values = clocked.measure(write_case(tmp_path, dm_offsets=offsets))
    assert values["cm_to_dm_uv"] == pytest.approx(270.0, abs=0.05)
    assert values["cm_to_dm_signed_uv"] == pytest.approx(270.0, abs=0.05)

    _, values = clocked.measure(write_case(tmp_path / "down", dm_offsets=[0.0, 0.0, 0.0, 0.0, -270e-6]))
    assert values["cm_to_dm_uv"] == pytest.approx(270.0, abs=0.05)
    assert values["cm_to_dm_signed_uv"] == pytest.approx(-270.0, abs=0.05)


# ------------------------------------------------------------------------------
# Largest and spread in both orders
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", ["first", "last"])
def test_largest_common_mode_in_either_place(tmp_path, order):
    segments = [list(part) for part in GOOD]
    place = 0 if order == "first" else 3
    segments[place][1] = -0.025
    _, values = clocked.measure(write_case(tmp_path, [tuple(part) for part in segments]))
    assert values["cm_end_mv"] == pytest.approx(25.0, abs=0.01)
    others = [part[1] for index, part in enumerate(segments[:4]) if index != place]
    assert values["cm_spread_mv"] == pytest.approx((max(others) + 0.025) * 1e3, abs=0.01)


@pytest.mark.parametrize("order", ["first", "last"])
def test_largest_kick_in_either_place(tmp_path, order):
    segments = [(residue, cm, -0.010) for residue, cm, _ in GOOD]
    place = 0 if order == "first" else 3
    segments[place] = (segments[place][0], segments[place][1], 0.040)
    _, values = clocked.measure(write_case(tmp_path, segments))
    assert values["kick_mv"] == pytest.approx(40.0, abs=1e-6)


@pytest.mark.parametrize("order", ["first", "last"])
def test_slowest_settling_in_either_place(tmp_path, order):
    segments = [(residue, cm, 0.0) for residue, cm, _ in GOOD]
    place = 0 if order == "first" else 3
    segments[place] = (segments[place][0], segments[place][1], -0.5 * segments[place][0])
    found, values = clocked.measure(write_case(tmp_path, segments))
    slowest = max(part.settle for part in found[:4])
    assert found[place].settle == slowest
    assert values["settle_ns"] == pytest.approx(slowest * 1e9)


def test_largest_is_by_size_and_keeps_the_first_of_equals():
    assert clocked.largest([0.002, -0.003, 0.001]) == -0.003
    assert clocked.largest([-0.003, 0.002, 0.001]) == -0.003
    assert clocked.largest([0.003, -0.003]) == 0.003
    with pytest.raises(BenchError):
        clocked.largest([])


# ------------------------------------------------------------------------------
# Convergence
# ------------------------------------------------------------------------------

def ends_with_last_change(change, place=0):
    """End-of-PHI2 series whose segment at place moves by change in its last cycle."""
    ends = [np.full(FIRST if index == 0 else HOLD, cm) for index, (_, cm, _) in enumerate(GOOD)]
    ends[place][-1] = ends[place][-2] + change
    return ends


@pytest.mark.parametrize("place", [0, 4])
def test_a_change_just_under_the_limit_passes(tmp_path, place):
    found, values = clocked.measure(write_case(tmp_path, ends=ends_with_last_change(0.099e-3, place)))
    assert found[place].last_change == pytest.approx(0.099e-3, abs=1e-9)
    assert values["last_change_mv"] == pytest.approx(0.099, abs=1e-6)


@pytest.mark.parametrize("place", [0, 4])
@pytest.mark.parametrize("sign", [1, -1])
def test_a_change_just_over_the_limit_fails(tmp_path, place, sign):
    with pytest.raises(BenchError, match="still moved 0.1010 mV"):
        clocked.measure(write_case(tmp_path, ends=ends_with_last_change(sign * 0.101e-3, place)))


def test_an_unconverged_climb_from_the_passing_side_fails(tmp_path):
    """A common mode 30 mV above VCM read while it still climbs 20 % of its error a cycle."""
    ends = [trajectory(FIRST if index == 0 else HOLD, 0.030, start=-0.010, ratio=0.8) for index in range(5)]
    with pytest.raises(BenchError, match="still moved"):
        clocked.measure(write_case(tmp_path, ends=ends))


def test_the_cycle_of_convergence_is_reported(tmp_path):
    ends = ends_with_last_change(0.0)
    ends[0] = np.array([0.010, 0.0105, 0.01055, 0.01055])
    found, _ = clocked.measure(write_case(tmp_path, ends=ends))
    assert found[0].converged == 3


# ------------------------------------------------------------------------------
# Broken inputs
# ------------------------------------------------------------------------------

def garble(folder):
    lines = (folder / "clocked.txt").read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    (folder / "clocked.txt").write_text("\n".join(lines) + "\n")


def drop_column(folder):
    lines = (folder / "clocked.txt").read_text().splitlines()
    (folder / "clocked.txt").write_text("\n".join(" ".join(line.split()[:2]) for line in lines) + "\n")


def remove(name):
    return lambda folder: (folder / name).unlink()


def edit_log(old, new):
    def edit(folder):
        log = folder / "run.log"
        log.write_text(log.read_text().replace(old, new))
    return edit


BROKEN = {
    "missing record":     (remove("clocked.txt"), "clocked record not found"),
    "missing log":        (remove("run.log"), "log not found"),
    "garbled line":       (garble, "unreadable data row"),
    "missing column":     (drop_column, "no column von"),
    "no schedule":        (edit_log("clocked_hold = 3", ""), "printed no clocked_hold"),
    "bad schedule":       (edit_log("clocked_cycles = 16", "clocked_cycles = 15"), "is not 4 \\+ 4 x 3"),
    "too many segments":  (edit_log("clocked_segments = 5", "clocked_segments = 6"), "6 segments, the deck holds 5"),
    "fractional count":   (edit_log("clocked_hold = 3", "clocked_hold = 3.5"), "whole cycle counts"),
    "no analysis time":   (edit_log("Total analysis time (seconds) = 12.5", ""), "no total analysis time"),
}


@pytest.mark.parametrize("case", sorted(BROKEN))
def test_broken_run_fails(tmp_path, case):
    breaker, message = BROKEN[case]
    folder = write_case(tmp_path)
    breaker(folder)
    with pytest.raises(BenchError, match=message):
        clocked.measure(folder)


def edit_record(folder, edit):
    lines = (folder / "clocked.txt").read_text().splitlines()
    edit(lines)
    (folder / "clocked.txt").write_text("\n".join(lines) + "\n")


def test_repeated_time_keeps_the_last_row(tmp_path):
    """ngspice writes a breakpoint more than once; the last row is the one it kept."""
    folder = write_case(tmp_path)
    _, plain = clocked.measure(folder)
    at = next(index for index, line in enumerate((folder / "clocked.txt").read_text().splitlines())
              if line.split()[0].startswith("2.5"))

    def repeat(lines):
        time, vop, von = lines[at].split()
        lines.insert(at, f" {time}  {float(vop) + 0.5:.12e}  {float(von) - 0.5:.12e}")

    edit_record(folder, repeat)
    _, repeated = clocked.measure(folder)
    assert repeated == pytest.approx(plain)


def test_time_running_back_fails(tmp_path):
    folder = write_case(tmp_path)
    edit_record(folder, lambda lines: lines.insert(60, lines[58]))
    with pytest.raises(BenchError, match="time is not rising"):
        clocked.measure(folder)


def test_a_short_schedule_reads_but_gives_no_figures(tmp_path):
    folder = write_case(tmp_path, GOOD[:1], first=6)
    schedule, found = clocked.read_segments(folder)
    assert (schedule.segments, schedule.cycles, len(found)) == (1, 6, 1)
    assert found[0].cm_end == pytest.approx(trajectory(6, GOOD[0][1])[-1], abs=1e-9)
    assert len(found[0].ends) == 6
    with pytest.raises(BenchError, match="1 segments run, the figures need all 5"):
        clocked.measure(folder)


def test_short_record_fails(tmp_path):
    folder = write_case(tmp_path, stop=(FIRST + 4 * HOLD - 1) * PERIOD + 30e-9)
    with pytest.raises(BenchError, match="before cycle 16 ends"):
        clocked.measure(folder)


def test_empty_record_fails(tmp_path):
    folder = write_case(tmp_path)
    (folder / "clocked.txt").write_text(" time  vop  von\n")
    with pytest.raises(BenchError, match="0 data rows"):
        clocked.measure(folder)


@pytest.mark.parametrize("order", ["swapped", "halved"])
def test_record_off_its_schedule_fails(tmp_path, order):
    segments = list(GOOD)
    if order == "swapped":
        segments[0], segments[1] = segments[1], segments[0]
    else:
        segments[2] = (0.48 * 0.94, *segments[2][1:])
    with pytest.raises(BenchError, match="does not follow the schedule"):
        clocked.measure(write_case(tmp_path, segments))


def test_record_just_inside_its_schedule_passes(tmp_path):
    segments = list(GOOD)
    segments[2] = (0.48 * 0.96, *segments[2][1:])
    clocked.measure(write_case(tmp_path, segments))


def test_record_ending_at_zero_fails(tmp_path):
    segments = [(0.0, 0.01, 0.0)] + GOOD[1:]
    with pytest.raises(BenchError, match="no band"):
        clocked.measure(write_case(tmp_path, segments))


# ------------------------------------------------------------------------------
# Post script
# ------------------------------------------------------------------------------

def post(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "ota_clocked.py"), str(folder)],
                          capture_output=True, text=True, timeout=120)


def test_post_script_prints_figures(tmp_path):
    done = post(write_case(tmp_path))
    assert done.returncode == 0, done.stdout
    for name in ("cm_end_mv", "cm_spread_mv", "cm_20ns_mv", "kick_mv", "cm_to_dm_uv", "settle_ns",
                 "last_change_mv", "seconds_per_cycle"):
        assert f"\n{name} = " in "\n" + done.stdout


def test_post_script_fails_on_an_unconverged_record(tmp_path):
    done = post(write_case(tmp_path, ends=ends_with_last_change(0.2e-3)))
    assert done.returncode == 1
    assert "ota_clocked: FAIL" in done.stdout and "cm_end_mv" not in done.stdout


def test_post_script_fails_on_an_empty_folder(tmp_path):
    done = post(tmp_path)
    assert done.returncode == 1 and "FAIL" in done.stdout


# ------------------------------------------------------------------------------
# Single-pole estimate
# ------------------------------------------------------------------------------

def test_slew_rate_of_an_exponential_step(tmp_path):
    """A 1 V exponential step crosses 20 % at tau ln 1.25 and 60 % at tau ln 2.5: 0.577 V/ns for tau = 1 ns."""
    segments = [(1.0, 0.01, 0.0)] + GOOD[1:]
    found, _ = clocked.measure(write_case(tmp_path, segments))
    assert found[0].slew == pytest.approx(0.4 / (TAU * math.log(2)), rel=1e-3)
    assert found[0].step == pytest.approx(1.0 - math.exp(-22.9), abs=1e-6)


def test_slew_rate_of_a_ramp():
    """A 0.2 V/ns ramp from -0.1 V that reaches 1 V and stays there."""
    time = np.linspace(0, 50e-9, 5001)
    vd = np.clip(-0.1 + 0.2e9 * np.clip(time - 26e-9, 0, None), None, 1.0)
    vd[time < 26e-9] = -0.1
    assert clocked.slew_rate(time, vd / 2, -vd / 2, 0.0) == pytest.approx(0.2e9, rel=1e-6)
    assert clocked.slew_rate(time, -vd / 2, vd / 2, 0.0) == pytest.approx(0.2e9, rel=1e-6)


def test_slew_rate_of_a_flat_record_fails():
    time = np.linspace(0, 50e-9, 501)
    flat = np.full_like(time, 1.65)
    with pytest.raises(BenchError, match="does not move"):
        clocked.slew_rate(time, flat, flat, 0.0)


def test_single_pole_on_an_exponential_is_within_three_percent(tmp_path):
    """The slew window's 0.58 step/tau adds 0.2 tau of apparent slewing to the 7.60 tau."""
    segments = [(1.0, 0.01, 0.0)] + GOOD[1:]
    found, _ = clocked.measure(write_case(tmp_path, segments))
    slewing, linear = clocked.single_pole(1 / (2 * math.pi * TAU), found[0].step, found[0].slew, found[0].dm_end)
    assert slewing + linear == pytest.approx(found[0].settle, rel=0.03)


def test_single_pole_without_slewing():
    """A loop faster than its step needs: 7.60 time constants for 0.05 %."""
    ugf = 1 / (2 * math.pi * TAU)
    slewing, linear = clocked.single_pole(ugf, 1.0, 2.0 / TAU, 1.0)
    assert slewing == 0.0
    assert linear == pytest.approx(TAU * math.log(2000))


def test_single_pole_with_slewing():
    """At 0.25 V/ns a 1 V step slews for 4 - 1 = 3 ns, then settles 0.25 V into a 0.5 mV band."""
    ugf = 1 / (2 * math.pi * TAU)
    slewing, linear = clocked.single_pole(ugf, -1.0, 0.25 / TAU, -1.0)
    assert slewing == pytest.approx(3 * TAU)
    assert linear == pytest.approx(TAU * math.log(500))


@pytest.mark.parametrize("ugf, step, slope, final", [(0, 1, 1e9, 1), (1e8, 0, 1e9, 1), (1e8, 1, 0, 1),
                                                     (1e8, 1, 1e9, 0), (-1e8, 1, 1e9, 1)])
def test_single_pole_refuses_a_degenerate_input(ugf, step, slope, final):
    with pytest.raises(BenchError):
        clocked.single_pole(ugf, step, slope, final)
