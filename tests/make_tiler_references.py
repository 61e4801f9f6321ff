# ==============================================================================
# make_tiler_references.py  Writes the tiler's reference layout fingerprints
# ==============================================================================
# Run from the tree whose tiler sets the reference. The output records the
# commit of that tree and whether its tracked alrune files had changes.

import json
import subprocess
import sys
import tempfile
from pathlib import Path

import alrune
from alrune.compiler.description import load
from alrune.compiler.fingerprint import fingerprint
from alrune.compiler.tiler import tile_mim_array

ROOT   = Path(__file__).resolve().parents[1]
OUTPUT = ROOT / "tests" / "cases" / "tiler" / "references.json"
CASES  = ("cells/cap_array.toml", "cells/cap_pair.toml", "tests/cases/tiler/cap_array_10.toml")


def source_commit():
    tree = Path(alrune.__file__).resolve().parents[1]
    commit = subprocess.run(["git", "-C", str(tree), "rev-parse", "--short", "HEAD"],
                            capture_output=True, text=True, check=True).stdout.strip()
    changed = subprocess.run(["git", "-C", str(tree), "status", "--porcelain", "--untracked-files=no", "alrune"],
                             capture_output=True, text=True, check=True).stdout.strip()
    return commit + (" with uncommitted changes" if changed else "")


def main():
    references = {
        "generated": "by tests/make_tiler_references.py; do not edit",
        "tiler": source_commit(),
        "cases": {},
    }
    with tempfile.TemporaryDirectory() as scratch:
        for case in CASES:
            description = load(ROOT / case)
            gds = Path(scratch) / f"{description.name}.gds"
            tile_mim_array(description).layout.write(str(gds))
            references["cases"][case] = fingerprint(gds, description.name)
    OUTPUT.write_text(json.dumps(references, indent=2, sort_keys=True) + "\n")
    print(f"wrote {OUTPUT.relative_to(ROOT)} from the tiler at {references['tiler']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
