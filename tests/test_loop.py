# ==============================================================================
# test_loop.py  Double-injection loop gain and the loopgain post script
# ==============================================================================

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from alrune import loop
from alrune.spice import BenchError

ROOT  = Path(__file__).resolve().parents[1]
THREE = ROOT / "tests" / "cases" / "loop"
CASES = THREE / "tt"

NAMES = ["frequency"] + [f"{loop_}_{probe}_{part}" for loop_, probes in
                         (("dm", ("vx", "vy", "vs", "iy", "ix")), ("cm", ("vx", "vy", "iy", "ix")))
                         for probe in probes for part in ("re", "im")]
FREQUENCY = 100 * 10 ** (np.arange(161) / 20)

# Model of one loop broken at the probe: the OTA drives a*v(x) into node y,
# which has Yy = 1/R + jwCy, and node x has Yx = jwCx. a = -gm/(1 + jw/wp).
DM   = {"gm": 1e-3, "r": 10e6, "cx": 1.0e-12, "cy": 0.5e-12, "fp": 200e6}
CM   = {"gm": 2e-3, "r": 1e6,  "cx": 2.0e-12, "cy": 1.0e-12, "fp": 100e6}
BETA = 0.3


# ------------------------------------------------------------------------------
# Synthetic sweeps
# ------------------------------------------------------------------------------

def model(frequency, gm, r, cx, cy, fp, sign=-1):
    w = 2 * np.pi * frequency
    return sign * gm / (1 + 1j * frequency / fp), 1j * w * cx, 1 / r + 1j * w * cy


def probes(frequency, parameters, sign=-1):
    """Probe readings of both runs, with 2 V across the probe and 2 A into x."""
    a, yx, yy = model(frequency, **parameters, sign=sign)
    total = yx + yy - a
    vx, vy = 2 * yy / total, 2 * (a - yx) / total
    ix, iy = 2 * yx / total, 2 * (yy - a) / total
    return {"vx": vx, "vy": vy, "iy": iy, "ix": ix}


def true_gain(frequency, parameters, sign=-1):
    a, yx, yy = model(frequency, **parameters, sign=sign)
    return -a / (yx + yy)


def hand_crossing(gm, r, cx, cy, fp):
    """|T| = 1 solved as a quadratic in w^2, and the phase of the two poles there."""
    c, wp = cx + cy, 2 * math.pi * fp
    a, b, k = c ** 2 / wp ** 2, c ** 2 + 1 / (r * wp) ** 2, 1 / r ** 2 - gm ** 2
    w = math.sqrt((-b + math.sqrt(b * b - 4 * a * k)) / (2 * a))
    return w / (2 * math.pi), 180 - math.degrees(math.atan(w * r * c) + math.atan(w / wp))


def write_sweep(path, frequency=FREQUENCY, dm=DM, cm=CM, sign=-1):
    values = {"frequency": frequency}
    readings = {"dm": probes(frequency, dm, sign), "cm": probes(frequency, cm, sign)}
    readings["dm"]["vs"] = BETA * readings["dm"]["vx"]
    for loop_, probed in readings.items():
        for probe, phasor in probed.items():
            values[f"{loop_}_{probe}_re"], values[f"{loop_}_{probe}_im"] = phasor.real, phasor.imag
    rows = [" ".join(f"{values[name][i]: .9e}" for name in NAMES) for i in range(len(frequency))]
    path.write_text(" ".join(NAMES) + "\n" + "\n".join(rows) + "\n")
    return path


@pytest.fixture
def case(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASES, folder)
    return folder


def edit(path, old, new, count=1):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, count))


def set_figure(folder, name, value=None):
    """Rewrite one echoed figure of run.log, or drop its line when value is None."""
    path = folder / "run.log"
    line = "" if value is None else f"{name} = {value}\n"
    text, count = re.subn(rf"(?m)^{name} = \S+\n", line, path.read_text())
    assert count == 1
    path.write_text(text)


def figure(folder, name):
    return float(re.search(rf"(?m)^{name} = (\S+)$", (folder / "run.log").read_text())[1])


def run_script(*args, env=None):
    return subprocess.run([sys.executable, "benches/loopgain.py", *map(str, args)], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)


# ------------------------------------------------------------------------------
# Hand comparison on the model
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("parameters", [DM, CM])
def test_formula_gives_the_true_return_ratio(parameters):
    readings = probes(FREQUENCY, parameters)
    tv, ti = -readings["vy"] / readings["vx"], readings["iy"] / readings["ix"]
    expected = true_gain(FREQUENCY, parameters)
    assert np.allclose(loop.loop_gain(tv, ti), expected, rtol=1e-9, atol=0)

    # gm R at low frequency, positive real for negative feedback
    gain = loop.loop_gain(tv, ti)[0]
    assert gain.real == pytest.approx(parameters["gm"] * parameters["r"], rel=1e-4)
    assert abs(math.degrees(np.angle(gain))) < 1


def test_hand_crossing_is_unity():
    ugf, margin = hand_crossing(**DM)
    assert abs(true_gain(np.array([ugf]), DM)[0]) == pytest.approx(1, rel=1e-12)
    assert 180 + math.degrees(np.angle(true_gain(np.array([ugf]), DM)[0])) == pytest.approx(margin, abs=1e-9)


def test_synthetic_sweep_matches_the_hand_values(tmp_path):
    columns = loop.read_sweep(write_sweep(tmp_path / "loop_1.txt"))
    point = loop.analyse(columns, 0.0, "model")

    # DC loop gain gm R = 1e4, 80 dB, and OTA gain 1e4 / 0.3, 90.46 dB
    assert point.beta == pytest.approx(BETA, rel=1e-6)
    assert point.loop_gain_db == pytest.approx(20 * math.log10(1e4), abs=0.001)
    assert point.ota_gain_db == pytest.approx(20 * math.log10(1e4 / BETA), abs=0.001)
    assert point.cm.gain_db == pytest.approx(20 * math.log10(2e3), abs=0.001)

    # 20 points a decade leave the interpolation within 0.1 % and 0.05 deg
    for found, parameters in ((point.dm, DM), (point.cm, CM)):
        ugf, margin = hand_crossing(**parameters)
        assert found.ugf_hz == pytest.approx(ugf, rel=0.001)
        assert found.margin_deg == pytest.approx(margin, abs=0.05)


def test_hand_values_of_the_model():
    # gm/(2 pi C) = 106.10 MHz without the second pole. With it,
    # f^2 (1 + f^2/200^2) = 106.10^2 gives f = 95.71 MHz, and the margin is
    # 180 - atan(2 pi f R C) - atan(f/200 MHz) = 180 - 89.99 - 25.57 deg.
    ugf, margin = hand_crossing(**DM)
    assert ugf == pytest.approx(95.71e6, rel=1e-4)
    assert margin == pytest.approx(64.43, abs=0.01)


@pytest.mark.parametrize("ugf, margin", [(1e6, 0.0), (1e7, -45.0)])
def test_crossing_is_exact_on_a_power_law(ugf, margin):
    # |T| = ugf/f and the phase falls by 45 deg a decade from 100 Hz, which
    # log-log and log-linear interpolation reproduce exactly between points.
    # The phase passes -180 deg below 1e7 Hz, so only unwrapping gives -45.
    frequency = 103.7 * 10 ** (np.arange(161) / 20)
    phase = np.radians(-45 * np.log10(frequency / 100))
    found = loop.unity_crossing(frequency, ugf / frequency * np.exp(1j * phase))
    assert found[0] == pytest.approx(ugf, rel=1e-9)
    assert found[1] == pytest.approx(margin, abs=1e-9)


def test_swapped_sign_is_not_negative_feedback(tmp_path):
    columns = loop.read_sweep(write_sweep(tmp_path / "loop_1.txt", sign=1))
    with pytest.raises(BenchError, match="not negative"):
        loop.analyse(columns, 0.0, "model")


def test_loop_that_never_crosses_unity_fails():
    frequency = FREQUENCY[:81]
    with pytest.raises(BenchError, match="stays above unity"):
        loop.unity_crossing(frequency, true_gain(frequency, DM))


@pytest.mark.parametrize("peak, passes", [(0.99, True), (1.01, False)])
def test_loop_that_comes_back_above_unity_fails(peak, passes):
    """A single pole at 1 kHz crossing near 1 MHz, with one point ten times later lifted to peak."""
    gain = 1e3 / (1 + 1j * FREQUENCY / 1e3)
    later = np.flatnonzero(FREQUENCY >= 1e7)[0]
    gain[later] *= peak / abs(gain[later])
    if passes:
        assert loop.unity_crossing(FREQUENCY, gain)[0] == pytest.approx(1e6, rel=1e-3)
    else:
        with pytest.raises(BenchError, match="above it again"):
            loop.unity_crossing(FREQUENCY, gain)


def test_loop_below_unity_from_the_start_fails():
    with pytest.raises(BenchError, match="below unity"):
        loop.unity_crossing(FREQUENCY, 0.5 / (1 + 1j * FREQUENCY / 1e3))


# ------------------------------------------------------------------------------
# Sample run at tt
# ------------------------------------------------------------------------------

LABELS = ["m050", "000", "p050", "cm20_m050", "cm20_000", "cm20_p050"]


def test_sample_run_gives_sensible_figures():
    swings, figures = loop.measure(CASES)
    assert [point.swing for point in swings] == [-0.5, 0.0, 0.5] * 2
    assert [point.held for point in swings] == [False] * 3 + [True] * 3
    for point in swings:
        assert 80 < point.ota_gain_db < 95
        assert 0.2 < point.beta < 0.45
        assert 45 < point.dm.margin_deg < 90
        assert point.cm.ugf_hz < point.dm.ugf_hz
    assert figures["ota_gain_db"] == min(figures[f"ota_gain_{label}_db"] for label in LABELS)


def test_sample_run_holds_the_output_common_mode():
    for index in (4, 5, 6):
        for name in ("voc", "cm_voc"):
            assert abs(figure(CASES, f"{name}_{index}") - 1.67) < 1e-4
    for index in (1, 2, 3):
        assert figure(CASES, f"voc_{index}") < 1.65


def test_script_prints_every_figure(case):
    done = run_script(case)
    assert done.returncode == 0, done.stdout + done.stderr
    lines = done.stdout.splitlines()
    figures = {name: float(value) for name, value in (line.split(" = ") for line in lines if "=" in line)}
    assert list(figures) == [f"ota_gain_{label}_db" for label in LABELS] + [
        "ota_gain_db", "loop_gain_db", "beta_dc", "dm_ugf_mhz", "phase_margin_deg", "cm_gain_db",
        "cm_ugf_mhz", "cm_phase_margin_deg"]
    assert figures["ota_gain_db"] == pytest.approx(92.21, abs=0.01)
    assert figures["ota_gain_cm20_m050_db"] == pytest.approx(92.28, abs=0.01)
    assert figures["dm_ugf_mhz"] == pytest.approx(87.09, abs=0.01)
    assert figures["phase_margin_deg"] == pytest.approx(68.61, abs=0.01)
    assert [line.split(":")[0] for line in lines if "=" not in line] == [
        "swing -0.5 V", "swing 0 V", "swing 0.5 V",
        "swing -0.5 V at VCM + 20 mV", "swing 0 V at VCM + 20 mV", "swing 0.5 V at VCM + 20 mV"]


def test_script_reads_the_signoff_folder(case):
    done = run_script(env={"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(case)})
    assert done.returncode == 0, done.stdout + done.stderr
    assert "ota_gain_db = 92.2088" in done.stdout.splitlines()


def test_script_without_a_folder_fails():
    done = run_script(env={"PATH": "/usr/bin:/bin"})
    assert done.returncode != 0
    assert "SIGNOFF_DIR" in done.stdout


# ------------------------------------------------------------------------------
# Pickers
# ------------------------------------------------------------------------------

def swing(value, gain, ugf, margin, cm_gain=70.0, cm_ugf=30e6, cm_margin=80.0, held=False):
    beta = 0.3 + value / 10 + 0.01 * held
    return loop.Swing(value, gain, gain - 10, beta,
                      loop.Loop(gain - 10, ugf, margin), loop.Loop(cm_gain, cm_ugf, cm_margin), held)


def six(changes):
    """All six cases at 85 dB, 110 MHz and 65 deg, but for those changed by case label."""
    points = []
    for held in loop.HOLDS:
        for value in loop.SWINGS:
            given = {"gain": 85.0, "ugf": 110e6, "margin": 65.0} | changes.get(loop.case_label(value, held), {})
            points.append(swing(value, held=held, **given))
    return points


@pytest.mark.parametrize("order", [(-0.5, 0.0, 0.5), (0.5, 0.0, -0.5)])
def test_lowest_gain_picks_its_own_loop_gain_and_beta(order):
    weak, middle, strong = order
    figures = loop.figures(six({loop.swing_label(weak):   {"gain": 81.0, "ugf": 120e6, "margin": 70.0},
                                loop.swing_label(middle): {"gain": 86.0, "margin": 60.0},
                                loop.swing_label(strong): {"ugf": 100e6}}))
    assert figures["ota_gain_db"] == 81.0
    assert figures["loop_gain_db"] == 71.0
    assert figures["beta_dc"] == pytest.approx(0.3 + weak / 10)
    assert figures[f"ota_gain_{loop.swing_label(weak)}_db"] == 81.0
    assert figures[f"ota_gain_{loop.swing_label(strong)}_db"] == 85.0
    assert figures["dm_ugf_mhz"] == pytest.approx(100.0)
    assert figures["phase_margin_deg"] == 60.0


@pytest.mark.parametrize("weak, other", [("cm20_p050", "p050"), ("p050", "cm20_p050"),
                                         ("cm20_m050", "000"), ("000", "cm20_m050")])
def test_lowest_of_six_in_either_order(weak, other):
    points = six({weak:  {"gain": 81.2, "ugf": 95e6, "margin": 61.0},
                  other: {"gain": 81.3, "ugf": 96e6, "margin": 62.0}})
    picked = next(point for point in points if loop.case_label(point.swing, point.held) == weak)
    figures = loop.figures(points)
    assert figures["ota_gain_db"] == 81.2
    assert figures["loop_gain_db"] == pytest.approx(71.2)
    assert figures["beta_dc"] == picked.beta
    assert figures[f"ota_gain_{weak}_db"] == 81.2
    assert figures[f"ota_gain_{other}_db"] == 81.3
    assert figures["dm_ugf_mhz"] == pytest.approx(95.0)
    assert figures["phase_margin_deg"] == 61.0


@pytest.mark.parametrize("weak", ["m050", "cm20_000"])
def test_lowest_common_mode_figures_of_six(weak):
    points = six({})
    for point in points:
        if loop.case_label(point.swing, point.held) == weak:
            point.cm = loop.Loop(51.0, 25e6, 75.0)
    figures = loop.figures(points)
    assert figures["cm_gain_db"] == 51.0
    assert figures["cm_ugf_mhz"] == pytest.approx(25.0)
    assert figures["cm_phase_margin_deg"] == 75.0


@pytest.mark.parametrize("margins, lowest", [((55.0, 70.0, 65.0), 55.0), ((70.0, 65.0, 52.0), 52.0)])
def test_lowest_margins_in_either_order(margins, lowest):
    points = [swing(value, 85.0, 110e6, margin, cm_gain=72 - i, cm_ugf=(40 - 5 * i) * 1e6, cm_margin=margin + 20)
              for i, (value, margin) in enumerate(zip(loop.SWINGS, margins))]
    points += [swing(value, 85.0, 110e6, 75.0, held=True) for value in loop.SWINGS]
    figures = loop.figures(points)
    assert figures["phase_margin_deg"] == lowest
    assert figures["cm_phase_margin_deg"] == lowest + 20
    assert figures["cm_gain_db"] == 70
    assert figures["cm_ugf_mhz"] == pytest.approx(30.0)
    assert figures["dm_ugf_mhz"] == pytest.approx(110.0)


def test_wrong_set_of_swings_fails():
    with pytest.raises(BenchError, match="are not"):
        loop.figures([swing(value, 85.0, 110e6, 60.0, held=held)
                      for held in loop.HOLDS for value in (-0.5, 0.0, 0.0)])


def test_three_refresh_cases_alone_fail():
    with pytest.raises(BenchError, match="are not"):
        loop.figures([swing(value, 85.0, 110e6, 60.0) for value in loop.SWINGS])


def test_case_held_twice_fails():
    points = six({})
    points[0].held = True
    with pytest.raises(BenchError, match="are not"):
        loop.figures(points)


def test_swing_labels():
    assert [loop.swing_label(value) for value in loop.SWINGS] == ["m050", "000", "p050"]
    assert [loop.case_label(value, held) for held in loop.HOLDS for value in loop.SWINGS] == LABELS


# ------------------------------------------------------------------------------
# Held output common mode
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["voc_5", "cm_voc_4"])
@pytest.mark.parametrize("error_mv, passes", [(0.99, True), (1.01, False), (-0.99, True), (-1.01, False)])
def test_held_common_mode_within_1_mv(case, name, error_mv, passes):
    set_figure(case, name, f"{1.67 + error_mv / 1e3:.6f}")
    if passes:
        loop.measure(case)
    else:
        with pytest.raises(BenchError, match=f"{name} is .* {error_mv:.2f} mV from 1.67 V"):
            loop.measure(case)


def test_refresh_common_mode_moves_within_its_band(case):
    set_figure(case, "voc_2", "1.6")
    set_figure(case, "cm_voc_3", "1.7")
    loop.measure(case)


@pytest.mark.parametrize("name, voc, passes", [
    ("voc_1", 1.749, True), ("voc_1", 1.751, False), ("cm_voc_3", 1.551, True), ("cm_voc_3", 1.549, False),
    ("voc_3", 3.177, False),
])
def test_refresh_common_mode_off_vcm_fails(case, name, voc, passes):
    set_figure(case, name, f"{voc:.6f}")
    if passes:
        loop.measure(case)
    else:
        with pytest.raises(BenchError, match=f"{name} is .* from 1.65 V"):
            loop.measure(case)


@pytest.mark.parametrize("error_mv, passes", [(0.99, True), (1.01, False), (-0.99, True), (-1.01, False)])
def test_operating_point_check_on_its_own(error_mv, passes):
    figures = {"swing_1": 0.5, "held_1": 1, "vod_1": 1.0, "cm_vod_1": 1.0,
               "voc_1": 1.67, "cm_voc_1": 1.67 + error_mv / 1e3}
    if passes:
        loop.check_operating_point(figures, 1)
    else:
        with pytest.raises(BenchError, match="cm_voc_1 is"):
            loop.check_operating_point(figures, 1)


def test_held_flag_must_be_0_or_1(case):
    set_figure(case, "held_4", "0.5")
    with pytest.raises(BenchError, match="held_4 is 0.5, not 0 or 1"):
        loop.measure(case)


def test_three_case_run_of_the_old_deck_fails():
    with pytest.raises(BenchError, match="printed no held_1"):
        loop.measure(THREE)


# ------------------------------------------------------------------------------
# Runs that must fail
# ------------------------------------------------------------------------------

def first_value(path, name):
    lines = path.read_text().splitlines()
    return lines[1].split()[lines[0].split().index(name)]


def drop_column(path, name):
    lines = path.read_text().splitlines()
    index = lines[0].split().index(name)
    path.write_text("\n".join(" ".join(f for j, f in enumerate(line.split()) if j != index) for line in lines) + "\n")


def header_only(path):
    path.write_text(path.read_text().splitlines()[0] + "\n")


def cut_at(path, frequency):
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:1] + [line for line in lines[1:] if float(line.split()[0]) < frequency]) + "\n")


BROKEN = {
    "missing loop file": (lambda folder: (folder / "loop_2.txt").unlink(), "loop file not found"),
    "missing held file": (lambda folder: (folder / "loop_6.txt").unlink(), "loop file not found"),
    "missing log":       (lambda folder: (folder / "run.log").unlink(), "log not found"),
    "missing column":    (lambda folder: drop_column(folder / "loop_1.txt", "cm_ix_im"), "no column cm_ix_im"),
    "garbled number":    (lambda folder: edit(folder / "loop_3.txt", first_value(folder / "loop_3.txt", "dm_vy_re"),
                                              "-1.99960x4612e+00"), "unreadable data row"),
    "nan":               (lambda folder: edit(folder / "loop_3.txt", first_value(folder / "loop_3.txt", "dm_vx_im"),
                                              "nan"), "not finite"),
    "short row":         (lambda folder: edit(folder / "loop_2.txt", first_value(folder / "loop_2.txt", "cm_ix_im") + " \n",
                                              "\n"), "values under"),
    "header only":       (lambda folder: header_only(folder / "loop_2.txt"), "0 data rows"),
    "no vod_2":          (lambda folder: set_figure(folder, "vod_2"), "printed no vod_2"),
    "no held_4":         (lambda folder: set_figure(folder, "held_4"), "printed no held_4"),
    "no cm_voc_6":       (lambda folder: set_figure(folder, "cm_voc_6"), "printed no cm_voc_6"),
    "vod 5 mV off":      (lambda folder: set_figure(folder, "vod_3", "1.005"), "vod_3 is"),
    "cm_vod 5 mV off":   (lambda folder: set_figure(folder, "cm_vod_1", "-0.995"), "cm_vod_1 is"),
    "held vod 5 mV off": (lambda folder: set_figure(folder, "vod_6", "0.995"), "vod_6 is"),
    "voc 1.01 mV off":   (lambda folder: set_figure(folder, "voc_4", "1.67101"), "voc_4 is"),
    "garbled figure":    (lambda folder: set_figure(folder, "swing_2", "0,0"), "not a number"),
    "no unity crossing": (lambda folder: cut_at(folder / "loop_2.txt", 1e7), "stays above unity"),
}


@pytest.mark.parametrize("fault", BROKEN)
def test_broken_run_raises(case, fault):
    damage, words = BROKEN[fault]
    damage(case)
    with pytest.raises(BenchError, match=words):
        loop.measure(case)


@pytest.mark.parametrize("fault", ["missing loop file", "missing held file", "vod 5 mV off", "voc 1.01 mV off",
                                   "no unity crossing"])
def test_broken_run_exits_non_zero(case, fault):
    damage, words = BROKEN[fault]
    damage(case)
    done = run_script(case)
    assert done.returncode == 1
    assert done.stdout.startswith("loopgain: FAIL")
    assert words in done.stdout
    assert not any(" = " in line for line in done.stdout.splitlines())


def test_doubled_column_fails(tmp_path):
    path = write_sweep(tmp_path / "loop_1.txt")
    edit(path, "cm_ix_im", "cm_ix_re")
    with pytest.raises(BenchError, match="appears twice"):
        loop.read_sweep(path)
