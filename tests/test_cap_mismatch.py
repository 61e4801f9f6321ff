# ==============================================================================
# test_cap_mismatch.py  Monte Carlo bench of the cap array ratio
# ==============================================================================

import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "cap_mismatch"
sys.path.insert(0, str(ROOT / "benches"))

import cap_mismatch as bench  # noqa: E402

GOOD = "c1p_f = 1.01E-12\nc2p_f = 1.02E-12\nc1n_f = 1.03E-12\nc2n_f = 1.04E-12\n"


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def test_parse_reads_every_figure():
    assert bench.parse(GOOD, "case") == {"c1p_f": 1.01e-12, "c2p_f": 1.02e-12, "c1n_f": 1.03e-12, "c2n_f": 1.04e-12}


@pytest.mark.parametrize("text, words", [
    (GOOD.replace("c2n_f = 1.04E-12\n", ""), "printed no c2n_f"),
    (GOOD.replace("1.04E-12", "1.04E-12x"), "not a number"),
    (GOOD.replace("1.04E-12", "0"), "not a positive capacitance"),
    ("", "printed no c1p_f"),
])
def test_parse_refuses_bad_output(text, words):
    with pytest.raises(bench.BenchError, match=words):
        bench.parse(text, "case")


def test_area_coefficient_is_read_from_the_library():
    assert bench.cmim_coefficient(CASES / "scaled_mismatch.lib") == 0.02


def test_library_without_area_term_fails():
    with pytest.raises(bench.BenchError, match="root of its area"):
        bench.cmim_coefficient(CASES / "no_area_term.lib")


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(bench.BenchError, match="not found"):
        bench.models()


def test_unit_size_comes_from_the_description():
    area, units = bench.unit_size(ROOT / "cells" / "cap_array.toml")
    assert area == pytest.approx(12.91 * 12.91, abs=1e-9)
    assert units == 4


def test_missing_description_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="bad description"):
        bench.unit_size(tmp_path / "absent.toml")


# ------------------------------------------------------------------------------
# Statistics
# ------------------------------------------------------------------------------

def test_hand_figures():
    # 1 % / sqrt(166.67 um2) = 0.07746 % per unit, / sqrt(4) = 0.03873 % per
    # capacitor, x sqrt(2) = 0.05477 % for C1/C2, and the differential gain
    # 1 + C1/C2 averaged over two sides: 0.05477 / 2 / sqrt(2) = 0.01936 %.
    samples = [{"c1p_f": 1.0, "c2p_f": 1.0, "c1n_f": 1.0, "c2n_f": 1.0},
               {"c1p_f": 1.001, "c2p_f": 1.0, "c1n_f": 1.0, "c2n_f": 1.0}]
    _, hand = bench.summarise(samples, 0.01, 12.91 * 12.91, 4)
    assert hand["unit_sigma_pct"] == pytest.approx(0.07746, abs=1e-5)
    assert hand["cap_sigma_pct"] == pytest.approx(0.03873, abs=1e-5)
    assert hand["ratio_sigma_pct"] == pytest.approx(0.05477, abs=1e-5)
    assert hand["gain_sigma_pct"] == pytest.approx(0.01936, abs=1e-5)


def test_sample_sigma_of_two_points():
    # Ratios 1.000 and 1.001: sample sigma 0.000707, over a mean of 1.0005.
    samples = [{"c1p_f": 1.0, "c2p_f": 1.0, "c1n_f": 1.0, "c2n_f": 1.0},
               {"c1p_f": 1.001, "c2p_f": 1.0, "c1n_f": 1.0, "c2n_f": 1.0}]
    measured, _ = bench.summarise(samples, 0.01, 166.0, 4)
    assert measured["ratio_p_sigma_pct"] == pytest.approx(100 * 0.001 / math.sqrt(2) / 1.0005, rel=1e-6)
    assert measured["ratio_n_sigma_pct"] == 0


def test_one_sample_fails():
    with pytest.raises(bench.BenchError, match="two samples"):
        bench.summarise([{"c1p_f": 1.0, "c2p_f": 1.0, "c1n_f": 1.0, "c2n_f": 1.0}], 0.01, 166.0, 4)


@pytest.mark.parametrize("factor, passes", [(0.49, False), (0.51, True), (1.99, True), (2.01, False)])
def test_agreement_edges(factor, passes):
    hand = {"ratio_sigma_pct": 0.05, "gain_sigma_pct": 0.02}
    measured = {"ratio_p_sigma_pct": 0.05, "ratio_n_sigma_pct": 0.05 * factor, "gain_sigma_pct": 0.02}
    assert (bench.agreement(measured, hand) == []) is passes


# ------------------------------------------------------------------------------
# Extracted array
# ------------------------------------------------------------------------------

def test_forty_samples_of_the_extracted_array(tmp_path):
    for command in (["make", "build/gds/cap_array.gds"], ["signoff", "extract", "signoff/mdac.toml", "cap_array"]):
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)
        assert done.returncode == 0, done.stdout + done.stderr
    done = subprocess.run([sys.executable, "benches/cap_mismatch.py", "build/extracted/cap_array.spice",
                           "--folder", str(tmp_path)], cwd=ROOT, capture_output=True, text=True, timeout=600)
    print(done.stdout)
    assert done.returncode == 0, done.stdout + done.stderr
    assert done.stdout.strip().splitlines()[-1].startswith("cap_mismatch: PASS")

    # Hand calculation of C1P: area 4 x 166.67 um2 x 1.5 fF/um2 = 1000.01 fF,
    # sidewall 4 x 51.64 um x 0.04 fF/um = 8.26 fF, wiring to XP about 4.28 fF.
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    assert float(figures["c1p_mean_ff"]) == pytest.approx(1000.01 + 8.26 + 4.28, abs=1.0)
