# ==============================================================================
# test_netlist_variant.py  Couplings removed or equalised in a netlist copy
# ==============================================================================

import subprocess
import sys

import pytest

from check_helpers import ROOT

sys.path.insert(0, str(ROOT / "benches"))

import netlist_variant as variant  # noqa: E402

NETLIST = """* cell, extracted by Magic
.subckt cell OUTP OUTN CLK VDD
X0 OUTP CLK OUTN VDD sg13_hv_nmos w=1u l=0.45u m=1
Cw0 CLK OUTP 3e-15
Cw1 CLK OUTN 1e-15
Cw2 OUTP VDD 20f
Cw3 OUTN VDD 10f
Cw4 CLK VDD 5e-15
.ends cell
"""


def write(tmp_path, text=NETLIST):
    path = tmp_path / "cell.spice"
    path.write_text(text)
    return path


def couplings_of(path):
    return variant.read(path)[1]


def femto(couplings, first, second):
    return couplings[frozenset((first.lower(), second.lower()))] * 1e15


def test_remove_leaves_out_one_coupling(tmp_path):
    out = tmp_path / "out.spice"
    assert variant.main([str(write(tmp_path)), str(out), "--remove", "CLK:OUTP"]) == 0
    found = couplings_of(out)
    assert frozenset(("clk", "outp")) not in found
    assert femto(found, "CLK", "OUTN") == pytest.approx(1.0)
    assert "X0 OUTP CLK OUTN VDD" in out.read_text()


@pytest.mark.parametrize("positive, negative", [("OUTP", "OUTN"), ("OUTN", "OUTP")])
def test_equalize_sets_the_mean_in_either_order(tmp_path, positive, negative):
    out = tmp_path / "out.spice"
    assert variant.main([str(write(tmp_path)), str(out), "--equalize", f"{positive}:{negative}"]) == 0
    found = couplings_of(out)
    assert femto(found, "CLK", "OUTP") == femto(found, "CLK", "OUTN") == pytest.approx(2.0)
    assert femto(found, "VDD", "OUTP") == femto(found, "VDD", "OUTN") == pytest.approx(15.0)
    assert femto(found, "CLK", "VDD") == pytest.approx(5.0)


def test_equalize_one_net_only(tmp_path):
    out = tmp_path / "out.spice"
    assert variant.main([str(write(tmp_path)), str(out), "--equalize", "OUTP:OUTN:VDD"]) == 0
    found = couplings_of(out)
    assert femto(found, "VDD", "OUTP") == pytest.approx(15.0)
    assert femto(found, "CLK", "OUTP") == pytest.approx(3.0)


def test_total_wiring_is_kept_by_equalize(tmp_path):
    out = tmp_path / "out.spice"
    variant.main([str(write(tmp_path)), str(out), "--equalize", "OUTP:OUTN"])
    assert sum(couplings_of(out).values()) == pytest.approx(sum(couplings_of(write(tmp_path)).values()))


@pytest.mark.parametrize("text, argument", [
    (NETLIST, ["--remove", "OUTP:OUTN"]),
    (NETLIST, ["--remove", "CLK"]),
    (NETLIST, ["--equalize", "OUTP:OUTP"]),
    (NETLIST, ["--equalize", "OUTP:NONE"]),
    (NETLIST.replace("Cw2 OUTP VDD 20f", "Cw2 OUTP VDD twenty"), []),
    (NETLIST.replace("Cw2 OUTP VDD 20f", "Cw2 OUTP VDD"), []),
    (NETLIST.replace(".subckt cell OUTP OUTN CLK VDD", ""), []),
    ("".join(line + "\n" for line in NETLIST.splitlines() if not line.startswith("C")), []),
])
def test_bad_input_fails(tmp_path, text, argument):
    assert variant.main([str(write(tmp_path, text)), str(tmp_path / "out.spice"), *argument]) == 2
    assert not (tmp_path / "out.spice").exists()


def test_missing_netlist_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "netlist_variant.py"), str(tmp_path / "none.spice"),
                           str(tmp_path / "out.spice")], capture_output=True, text=True, timeout=60)
    assert done.returncode == 2
    assert "FAIL" in done.stdout
