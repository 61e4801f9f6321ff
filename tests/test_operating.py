# ==============================================================================
# test_operating.py  Saturation margin picker of the ota_op bench
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

from alrune import operating
from alrune.design import stage1
from alrune.spice import BenchError

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "ota_op" / "run.log"
POST = ROOT / "benches" / "ota_op.py"


def log(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    return path


def pick(path):
    figures, lines = operating.read(path)
    return operating.smallest(operating.margins(figures, lines, str(path)))


# ------------------------------------------------------------------------------
# Recorded run
# ------------------------------------------------------------------------------
# The run is ss_hot at commit time; the PMOS source at the low swing sets it.

def test_recorded_run():
    worst = pick(CASE)
    assert worst.device == "xmsn"
    assert worst.swing == -0.5
    assert worst.headroom == pytest.approx(0.524334 - 0.272815, abs=1e-6)
    figures, _ = operating.read(CASE)
    assert operating.supply_ma(figures) == pytest.approx(1.36063, abs=1e-5)


def test_post_script_prints_figures():
    done = subprocess.run([sys.executable, str(POST), str(CASE.parent)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "headroom_v = 0.2515" in done.stdout
    assert "headroom set by xmsn at swing -0.5 V" in done.stdout


# ------------------------------------------------------------------------------
# Picker
# ------------------------------------------------------------------------------

HEAD = """swing_1 = -0.5
vod_1 = -1
supply_ma_1 = 1.30
swing_2 = 0
vod_2 = 0
supply_ma_2 = 1.40
swing_3 = 0.5
vod_3 = 1
supply_ma_3 = 1.35
"""


def body(first, last):
    lines = []
    for index in (1, 2, 3):
        lines.append(f"op {index} xmkp vds {first if index == 1 else 0.9} vdsat 0.2")
        lines.append(f"op {index} xmcn vds {last if index == 3 else 0.9} vdsat 0.2")
    return "\n".join(lines) + "\n"


def test_smallest_in_either_order(tmp_path):
    first = pick(log(tmp_path, HEAD + body(0.3, 0.4)))
    assert (first.device, first.swing) == ("xmkp", -0.5)
    assert first.headroom == pytest.approx(0.1)
    last = pick(log(tmp_path, HEAD + body(0.4, 0.3)))
    assert (last.device, last.swing) == ("xmcn", 0.5)


def test_supply_is_the_largest(tmp_path):
    figures, _ = operating.read(log(tmp_path, HEAD + body(0.3, 0.4)))
    assert operating.supply_ma(figures) == pytest.approx(1.40)


def test_negative_headroom_is_reported(tmp_path):
    worst = pick(log(tmp_path, HEAD + body(0.15, 0.4)))
    assert worst.headroom == pytest.approx(-0.05)


# ------------------------------------------------------------------------------
# Broken input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("change", [
    lambda text: text.replace("vod_2 = 0\n", ""),
    lambda text: text.replace("vod_3 = 1\n", "vod_3 = 1.006\n"),
    lambda text: text.replace("op 2 xmkp vds 0.9", "op 2 xmkp vds 0,9"),
    lambda text: text.replace("op 2 xmkp vds 0.9 vdsat 0.2", "op 2 xmkp vds 0.9"),
    lambda text: text.replace("op 3 xmcn", "op 4 xmcn"),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("op 2")),
    lambda text: text.replace("op 3 xmkp vds 0.9 vdsat 0.2\n", ""),
    lambda text: text.replace("vdsat 0.2", "vdsat nan", 1),
])
def test_broken_log_fails(tmp_path, change):
    with pytest.raises(BenchError):
        path = log(tmp_path, change(HEAD + body(0.3, 0.4)))
        figures, lines = operating.read(path)
        operating.smallest(operating.margins(figures, lines))
        operating.supply_ma(figures)


def test_missing_supply_fails(tmp_path):
    figures, _ = operating.read(log(tmp_path, HEAD.replace("supply_ma_2 = 1.40\n", "") + body(0.3, 0.4)))
    with pytest.raises(BenchError):
        operating.supply_ma(figures)


def test_missing_log_fails(tmp_path):
    with pytest.raises(BenchError):
        operating.read(tmp_path / "run.log")
    done = subprocess.run([sys.executable, str(POST), str(tmp_path)], capture_output=True, text=True)
    assert done.returncode != 0
    assert "headroom_v" not in done.stdout


# ------------------------------------------------------------------------------
# Hand comparison
# ------------------------------------------------------------------------------

def test_supply_of_the_recorded_run_by_hand():
    # two 650 uA sources and four bias feeds of about 21 uA, at ss_hot a few % low
    hand_ma = 2 * stage1.SOURCE_UA / 1e3 + 4 * 21e-3
    figures, _ = operating.read(CASE)
    assert operating.supply_ma(figures) == pytest.approx(hand_ma, rel=0.03)
