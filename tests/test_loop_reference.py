# ==============================================================================
# test_loop_reference.py  Probe gain against ideal DC feedback at tt
# ==============================================================================

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parents[1]
CONFIG = "signoff/mdac.toml"
SWINGS = (("m050", 1), ("000", 2), ("p050", 3))
AGREE_DB = 0.5


def simulate(bench):
    """Figures that signoff sim prints for one bench at tt on the schematic."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on the path")
    done = subprocess.run(["signoff", "sim", CONFIG, bench, "--schematic", "--corner", "tt"], cwd=ROOT,
                          capture_output=True, text=True, timeout=600)
    found = re.search(rf"^{bench} tt: (.*)$", done.stdout, re.MULTILINE)
    assert done.returncode == 0 and found, done.stdout + done.stderr
    return {name: float(value) for name, value in re.findall(r"(\w+)=([-+0-9.eE]+)", found[1])}


def test_probe_gain_agrees_with_ideal_feedback():
    probe = simulate("loopgain")
    reference = simulate("ota_openloop")
    for label, index in SWINGS:
        assert reference[f"swing_{index}"] == {"m050": -0.5, "000": 0.0, "p050": 0.5}[label]
        difference = probe[f"ota_gain_{label}_db"] - reference[f"openloop_gain_db_{index}"]
        assert abs(difference) <= AGREE_DB, f"swing {label}: probe and reference differ by {difference:.3f} dB"
