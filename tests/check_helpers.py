# ==============================================================================
# check_helpers.py  Shared runs and inputs for the check tests
# ==============================================================================

import os
import random
import subprocess
import sys
from pathlib import Path

from alrune.pdk import rule

ROOT = Path(__file__).resolve().parents[1]

# Drawn test layouts are on a 1 nm grid, with contacts and vias at rule size
DBU     = 0.001
CONTACT = round(rule("Cnt.a") / DBU)
VIA     = round(rule("V1.a") / DBU)

# Start of a check's failure for each kind of bad GDS file
BAD_GDS = {"absent": "GDS file not found", "garbled": "unreadable GDS"}


def environment(extra=None):
    return dict(os.environ, PYTHONPATH=str(ROOT) + os.pathsep + os.environ.get("PYTHONPATH", ""), **(extra or {}))


def run_module(module, *args, env=None):
    """Exit code and printed output of a module run from the shell in the tree."""
    done = subprocess.run([sys.executable, "-m", module, *map(str, args)],
                          cwd=ROOT, env=environment(env), capture_output=True, text=True, timeout=120)
    return done.returncode, done.stdout


def last_line(text):
    return text.strip().splitlines()[-1]


def bad_gds(folder, kind, seed):
    """An absent GDS file, or a garbled one of random bytes."""
    path = folder / f"{kind}.gds"
    if kind == "garbled":
        path.write_bytes(random.Random(seed).randbytes(4096))
    return path
