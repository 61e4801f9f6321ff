# ==============================================================================
# test_coupling.py  Summing-node coupling check on extracted netlists
# ==============================================================================

import subprocess
import sys

import pytest

from alrune.checks.coupling import InputError, measure, report, spice_number
from check_helpers import ROOT, environment, last_line, run_module

CASES = ROOT / "tests" / "cases" / "coupling"

ARRAY = CASES / "array.toml"
PAIR  = CASES / "pair.toml"


def run(extracted, description=ARRAY, reference=PAIR, reference_extracted=CASES / "pair.spice"):
    return run_module("alrune.checks.coupling", description, extracted, reference, reference_extracted)


def small(name):
    return measure(ARRAY, CASES / name, PAIR, CASES / "pair.spice")


# ------------------------------------------------------------------------------
# Numbers
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("text, value", [
    ("1.2f",        1.2e-15),
    ("1.2F",        1.2e-15),
    ("1.2e-15",     1.2e-15),
    ("4.27811e-15", 4.27811e-15),
    ("12.91u",      12.91e-6),
    ("1m",          1e-3),
    ("2meg",        2e6),
    ("1e15",        1e15),
    (".5p",         0.5e-12),
])
def test_spice_numbers(text, value):
    assert spice_number(text, "here") == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["2.0.2e-15", "1.2x", "1.2fF", "nan", "inf", "e-15", ""])
def test_bad_numbers(text):
    with pytest.raises(InputError):
        spice_number(text, "here")


# ------------------------------------------------------------------------------
# Limit
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case, excess, code, verdict", [
    ("array_pass.spice", 0.099, 0, "PASS"),
    ("array_fail.spice", 0.101, 1, "FAIL"),
])
def test_limit_edges(case, excess, code, verdict):
    result = small(case)
    assert result.passed is (code == 0), result.problems
    assert (result.worst.summing, result.worst.bottom) == ("XP", "C2N")
    assert result.worst.excess == pytest.approx(excess, abs=1e-9)

    returned, output = run(CASES / case)
    assert returned == code, output
    assert last_line(output).startswith(f"coupling: {verdict} worst pair XP C2N excess {excess:.4f} fF")


def test_share_is_taken_per_side():
    # XN carries 1.2 fF per unit in the reference, so two C1N units own 2.4 fF
    # of the 2.501 fF. The XP share of 1.0 fF would leave 0.501 fF.
    result = small("array_own_fail.spice")
    worst = result.worst
    assert (worst.summing, worst.bottom, worst.units) == ("XN", "C1N", 2)
    assert worst.own == pytest.approx(2.4, abs=1e-9)
    assert worst.excess == pytest.approx(0.101, abs=1e-9)

    code, output = run(CASES / "array_own_fail.spice")
    assert code == 1, output
    assert last_line(output).startswith("coupling: FAIL worst pair XN C1N excess 0.1010 fF")


@pytest.mark.parametrize("case", ["array_order_a.spice", "array_order_b.spice"])
def test_worst_pair_ignores_order(case):
    # XP to C1N carries 0.03 fF and XN to C2P 0.08 fF, both without units
    result = small(case)
    assert (result.worst.summing, result.worst.bottom) == ("XN", "C2P")
    assert result.worst.excess == pytest.approx(0.08, abs=1e-9)

    code, output = run(CASES / case)
    assert code == 0, output
    assert last_line(output).startswith("coupling: PASS worst pair XN C2P excess 0.0800 fF")


def test_hand_calculation():
    # Units are 10 um squares at 1.5 fF/um2, two per device.
    #   C1P device  2 x 10 um x 10 um x 1.5 fF/um2 = 300 fF, wiring 2.00 fF
    #   C2P device  300 fF, wiring 2.02 fF
    #   XP ratio    302.00 / 302.02 = 0.9999338
    #   XP C2P      own share 2 x 1.0 fF = 2.0 fF, excess 0.02 fF
    result = small("array_pass.spice")
    print(report(result))
    assert result.carea == pytest.approx(1.5)
    assert result.shares["XP"].per_unit == pytest.approx(1.0)
    assert result.shares["XN"].per_unit == pytest.approx(1.2)

    side = {side.net: side for side in result.sides}["XP"]
    c1, c2 = side.plates
    assert (c1.net, c2.net) == ("C1P", "C2P")
    assert c1.device == pytest.approx(300.0, abs=1e-9)
    assert c1.wiring == pytest.approx(2.0, abs=1e-9)
    assert c2.wiring == pytest.approx(2.02, abs=1e-9)
    assert side.ratio == pytest.approx(302.0 / 302.02, abs=1e-9)

    pairs = {(pair.summing, pair.bottom): pair for pair in result.pairs}
    assert len(pairs) == 8
    assert pairs[("XP", "C2P")].excess == pytest.approx(0.02, abs=1e-9)
    assert pairs[("XP", "C1N")].coupling == 0.0


# ------------------------------------------------------------------------------
# Inputs that cannot be read
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case, words", [
    ("array_garbled.spice",   "'2.0.2e-15' is not a number"),
    ("array_unknown.spice",   "line not understood: D0"),
    ("array_no_device.spice", "no cap_cmim device"),
    ("array_no_ends.spice",   "has no .ends"),
    ("absent.spice",          "extracted netlist not found"),
])
def test_unreadable_netlist_exits_2(case, words):
    code, output = run(CASES / case)
    assert code == 2, output
    assert last_line(output).startswith("coupling: FAIL cannot read input")
    assert words in last_line(output)


def test_unreadable_reference_exits_2(tmp_path):
    code, output = run(CASES / "array_pass.spice", reference_extracted=tmp_path / "absent.spice")
    assert code == 2, output
    assert "extracted netlist not found" in last_line(output)


def test_missing_unit_fails():
    code, output = run(CASES / "array_missing_unit.spice")
    assert code == 1, output
    assert last_line(output).startswith("coupling: FAIL")
    assert "has 1 cap_cmim from XP to C1P, the description places 2" in last_line(output)


# ------------------------------------------------------------------------------
# Drawn cells
# ------------------------------------------------------------------------------

def test_cap_array():
    for cell in ("cap_array", "cap_pair"):
        done = subprocess.run([sys.executable, "-m", "alrune.compiler", "build", f"cells/{cell}.toml",
                               "--gds", f"build/gds/{cell}.gds", "--netlist", f"build/netlist/{cell}.spice"],
                              cwd=ROOT, env=environment(), capture_output=True, text=True, timeout=300)
        assert done.returncode == 0, done.stdout + done.stderr
    done = subprocess.run(["signoff", "extract", "signoff/mdac.toml", "cap_array", "cap_pair"],
                          cwd=ROOT, env=environment(), capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr

    result = measure(ROOT / "cells" / "cap_array.toml", ROOT / "build" / "extracted" / "cap_array.spice",
                     ROOT / "cells" / "cap_pair.toml", ROOT / "build" / "extracted" / "cap_pair.spice")
    print(report(result))
    assert result.passed, result.error or result.problems

    # Four identical 12.91 um units per device.
    #   C1P device  4 x 12.91 um x 12.91 um x 1.5 fF/um2 = 1000.0 fF
    #   C1P wiring  about 4 x 1.07 fF = 4.3 fF, one lead per unit
    #   C1/C2 ratio 1 on both sides
    sides = {side.net: side for side in result.sides}
    plate = sides["XP"].plates[0]
    assert plate.net == "C1P"
    assert plate.device == pytest.approx(1000.0, abs=0.1)
    assert 2.0 < plate.wiring < 8.0
    for net in ("XP", "XN"):
        assert sides[net].ratio == pytest.approx(1.0, abs=1e-4)
