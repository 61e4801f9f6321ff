# ==============================================================================
# signoff_runs.py  signoff sim runs shared by the bench tests
# ==============================================================================

import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parents[1]
CONFIG = "signoff/mdac.toml"
OUT    = ROOT / "build" / "tests"

# guard against a hung run only, far above the longest one
HANG   = 3600


@dataclass
class Run:
    name:   str
    bench:  str
    args:   tuple = ()


@dataclass
class Done:
    run:    Run
    text:   str
    values: dict
    folder: Path


def simulate(run):
    """One signoff sim of one bench at one point, in its own output folder."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on the path")
    out = OUT / run.name
    done = subprocess.run(["signoff", "sim", CONFIG, run.bench, "--out", str(out), *run.args], cwd=ROOT,
                          capture_output=True, text=True, timeout=HANG)
    text = done.stdout + done.stderr
    folders = sorted((out / "spec" / run.bench).glob("*")) if (out / "spec" / run.bench).is_dir() else []
    if len(folders) != 1:
        pytest.fail(f"signoff sim of {run.name} left {len(folders)} run folders:\n{text}")
    return Done(run, text, read_values(folders[0]), folders[0])


def read_values(folder):
    """The deck's echoed values and the post script's figures, the latter winning.

    signoff sim prints only the first values of a bench on its summary line,
    so they are read from the run folder's logs instead.
    """
    values = {}
    for log in ("run.log", "post.log"):
        path = folder / log
        if path.is_file():
            for name, value in re.findall(r"^(\w+) = ([-+0-9.eE]+)$", path.read_text(), re.MULTILINE):
                values[name] = float(value)
    return values


def simulate_all(runs):
    """Runs side by side, one a core."""
    workers = max(1, min(len(runs), len(os.sched_getaffinity(0))))
    with ThreadPoolExecutor(workers) as pool:
        return {done.run.name: done for done in pool.map(simulate, runs)}
