# ==============================================================================
# test_hv_mismatch.py  Monte Carlo bench of the HV pairs and mirrors
# ==============================================================================

import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "hv_mismatch"
HV    = ["hv_pair_nmos", "hv_pair_pmos", "hv_mirror_nmos", "hv_mirror_pmos"]
sys.path.insert(0, str(ROOT / "benches"))

import hv_mismatch as bench  # noqa: E402

PAIR  = bench.FIGURES["hv_pair.sp"]
GOOD  = ("i1_a = 0.000260002\ni2_a = 0.000259998\ndi_a = 4.0E-09\ndip_a = 4.25673E-06\n"
         "din_a = -4.24873E-06\nvidp_v = 0.001\nvidn_v = -0.001\n")
KIT   = {"delvto": 0.007, "factuo": 0.005, "dl": 3e-9, "dw": 3e-9}
PAIRS = bench.Geometry("sg13_hv_nmos", 6.25, 0.5, 40, [], "MA")
TRIO  = bench.Geometry("sg13_hv_nmos", 5.0, 2.0, 4, [], "MB")


def pair_run(di, gm=4e-3):
    return {"i1_a": 260e-6, "i2_a": 260e-6, "di_a": di, "dip_a": di + gm * 1e-3, "din_a": di - gm * 1e-3,
            "vidp_v": 1e-3, "vidn_v": -1e-3}


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def test_parse_reads_every_figure():
    values = bench.parse(GOOD, "case", PAIR)
    assert values["di_a"] == 4.0e-9
    assert values["dip_a"] == 4.25673e-6
    assert set(values) == set(PAIR)


@pytest.mark.parametrize("text, words", [
    (GOOD.replace("din_a = -4.24873E-06\n", ""), "printed no din_a"),
    (GOOD.replace("4.0E-09", "4.0E-09x"), "not a number"),
    (GOOD.replace("4.0E-09", "nan"), "not finite"),
    ("", "printed no i1_a"),
])
def test_parse_refuses_bad_output(text, words):
    with pytest.raises(bench.BenchError, match=words):
        bench.parse(text, "case", PAIR)


def test_coefficients_are_read_from_the_library():
    values = bench.mos_mismatch("sg13_hv_nmos", CASES / "parameters.lib", CASES / "drawn_mismatch.lib")
    assert values == {"delvto": 0.01, "factuo": 0.002, "dl": 4e-9, "dw": 5e-9}


def test_library_without_mismatch_term_fails():
    with pytest.raises(bench.BenchError, match="does not draw delvto"):
        bench.mos_mismatch("sg13_hv_nmos", CASES / "parameters.lib", CASES / "no_mismatch_term.lib")


def test_library_without_coefficient_fails():
    with pytest.raises(bench.BenchError, match="no sg13g2_hv_nmos_dl_mm"):
        bench.mos_mismatch("sg13_hv_nmos", CASES / "no_length_parameter.lib", CASES / "drawn_mismatch.lib")


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(bench.BenchError, match="not found"):
        bench.models()


def test_missing_netlist_fails(tmp_path, capsys):
    arguments = ["hv_mirror_pmos", "--extracted", str(tmp_path), "--schematic", str(ROOT / "cells"),
                 "--folder", str(tmp_path / "runs")]
    assert bench.main(arguments) == 1
    assert capsys.readouterr().out.strip().splitlines()[-1].startswith("hv_mismatch: FAIL netlist not found")


def test_geometry_comes_from_the_description():
    shape = bench.geometry(ROOT / "cells" / "hv_pair_nmos.toml", "D1")
    assert (shape.device, shape.width, shape.length, shape.fingers, shape.scaled) == ("sg13_hv_nmos", 6.25, 0.5, 40, "MA")


# ------------------------------------------------------------------------------
# Hand calculation
# ------------------------------------------------------------------------------

def test_nominal_sensitivities():
    # 0.5 % longer L on one side moves I1 - I2 by -5.2 uA at 260 uA, so
    # S_L = -5.2 / (260 x 0.005) = -4, and 1.3 uA for W gives S_W = 1.
    values = {**pair_run(0.0), "dil_a": -5.2e-6, "diw_a": 1.3e-6}
    nominal = bench.nominal_pair(values)
    assert nominal["gm_ms"] == pytest.approx(4.0)
    assert nominal["sens_l"] == pytest.approx(-4.0)
    assert nominal["sens_w"] == pytest.approx(1.0)


def test_hand_pair():
    # W L = 250 x 0.5 = 125 um2 and Id/gm = 260 uA / 4 mS = 65 mV. Per side:
    # Vt 7 / sqrt(125) = 0.62610 mV, beta 65 x 0.005 / sqrt(125) = 0.02907 mV,
    # L 65 x 4 x 3 nm / 0.5 um / sqrt(40) = 0.24666 mV, W 65 x 3 nm / 6.25 um
    # / sqrt(40) = 0.00493 mV. Times sqrt(2): 0.88544, 0.04111, 0.34883,
    # 0.00698, so 0.95259 mV. One instance a side: L 1.56 x sqrt(2) = 2.20617,
    # W 65 x 3 nm / 250 um x sqrt(2) = 0.00110, so 2.37758 mV.
    nominal = {"id_ua": 260.0, "gm_ms": 4.0, "sens_l": -4.0, "sens_w": 1.0}
    fingers = bench.hand_pair(KIT, PAIRS, nominal, 40)
    assert fingers["vt_part_mv"] == pytest.approx(0.88544, abs=1e-5)
    assert fingers["beta_part_mv"] == pytest.approx(0.04111, abs=1e-5)
    assert fingers["length_part_mv"] == pytest.approx(0.34883, abs=1e-5)
    assert fingers["width_part_mv"] == pytest.approx(0.00698, abs=1e-5)
    assert fingers["vos_sigma_mv"] == pytest.approx(0.95259, abs=1e-5)
    device = bench.hand_pair(KIT, PAIRS, nominal, 1)
    assert device["length_part_mv"] == pytest.approx(2.20617, abs=1e-5)
    assert device["vos_sigma_mv"] == pytest.approx(2.37758, abs=1e-5)


def test_hand_mirror():
    # W L = 20 x 2 = 40 um2 and gm/Id = 5 /V. Per side: Vt 5 x 7 mV / sqrt(40)
    # = 0.55340 %, beta 0.5 / sqrt(40) = 0.07906 %, L 3 nm / 2 um / sqrt(4) =
    # 0.075 %, W 3 nm / 5 um / sqrt(4) = 0.03 %, root sum of squares 0.56482 %,
    # times sqrt(2) 0.79878 %.
    nominal = {"gm_over_id": 5.0, "sens_l": -1.0, "sens_w": 1.0}
    hand = bench.hand_mirror(KIT, TRIO, nominal, 4)
    assert hand["vt_part_pct"] == pytest.approx(0.78262, abs=1e-5)
    assert hand["ratio_sigma_pct"] == pytest.approx(0.79878, abs=1e-5)


# ------------------------------------------------------------------------------
# Statistics
# ------------------------------------------------------------------------------

def test_sample_sigma_of_two_points():
    # Offsets 0 and 1 mV at gm 4 mS: sample sigma 1 / sqrt(2) = 0.70711 mV.
    measured = bench.summarise_pair([pair_run(0.0), pair_run(-4e-6)])
    assert measured["vos_mean_mv"] == pytest.approx(0.5)
    assert measured["vos_sigma_mv"] == pytest.approx(1 / math.sqrt(2))
    assert measured["gm_mean_ms"] == pytest.approx(4.0)

    # D2 ratios 1.000 and 1.010: sample sigma 0.70711 %, D3 equal in both.
    runs = [{"ig_a": 1e-4, "id2_a": 1e-4, "id3_a": 1e-4}, {"ig_a": 1e-4, "id2_a": 1.01e-4, "id3_a": 1e-4}]
    measured = bench.summarise_mirror(runs)
    assert measured["ratio2_sigma_pct"] == pytest.approx(1 / math.sqrt(2))
    assert measured["ratio3_sigma_pct"] == 0


def test_one_sample_fails():
    with pytest.raises(bench.BenchError, match="two samples"):
        bench.summarise_pair([pair_run(0.0)])


@pytest.mark.parametrize("factor, passes", [(0.49, False), (0.51, True), (1.99, True), (2.01, False)])
def test_agreement_edges(factor, passes):
    assert (bench.agreement({"vos_sigma_mv": 2.0 * factor}, {"vos_sigma_mv": 2.0}) == []) is passes
    mirror = {"ratio2_sigma_pct": 0.7, "ratio3_sigma_pct": 0.7 * factor}
    assert (bench.agreement(mirror, {"ratio_sigma_pct": 0.7}) == []) is passes


def test_nothing_to_compare_fails():
    assert bench.agreement({"gm_sigma_us": 1.0}, {"vos_sigma_mv": 1.0}) != []


# ------------------------------------------------------------------------------
# Extracted and schematic cells
# ------------------------------------------------------------------------------

def test_twenty_samples_of_every_cell(tmp_path):
    commands = (["make", *[f"build/gds/{cell}.gds" for cell in HV]], ["signoff", "extract", "signoff/mdac.toml", *HV, "-D", "merged="])
    for command in commands:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)
        assert done.returncode == 0, done.stdout + done.stderr
    done = subprocess.run([sys.executable, "benches/hv_mismatch.py", *HV, "--samples", "20", "--folder", str(tmp_path)],
                          cwd=ROOT, capture_output=True, text=True, timeout=600)
    print(done.stdout)
    assert done.returncode == 0, done.stdout + done.stderr
    assert done.stdout.strip().splitlines()[-1].startswith("hv_mismatch: PASS")

    # The per-instance dl draw averages over 40 fingers only when extracted.
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    extracted = float(figures["hv_pair_nmos.extracted.vos_sigma_mv"])
    assert extracted < float(figures["hv_pair_nmos.schematic.vos_sigma_mv"])
    assert float(figures["hv_pair_nmos.nominal.sens_l"]) < -2
