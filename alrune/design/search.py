# ==============================================================================
# search.py  Full-OTA grid search of cascode sizes at ss_hot
# ==============================================================================

import argparse
import csv
import itertools
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

from alrune.design import fullota, gmid, halfcircuit, kit, stage1
from alrune.spice import BenchError

ROOT      = Path(__file__).resolve().parents[2]
RESULTS   = ROOT / "alrune" / "design" / "ota_search.csv"
GENERATOR = "python -m alrune.design.search"
TARGET    = "make ota-search"

# environment variable that names the uncommitted changes a run is made with
CHANGES = "RUN_CHANGES"
OUTPUTS = ("alrune/design/ota_search.csv", "alrune/design/stage1.json", "doc/sizing.rst")

# a point is usable with these margins at the sizing corner
GAIN_MIN     = 83.0
PHASE_MIN    = 65.0
HEADROOM_MIN = 0.22

# slewing of the own load and the precharged next stage at ss_hot, from the sizing study
SLEWING_NS = 6.0

# branch, field, candidates
GRID = (
    ("input",    "gm_id", (14, 16, 18)),
    ("source",   "l_um",  (2.0, 3.0)),
    ("pcascode", "l_um",  (0.6, 0.8, 1.0)),
    ("pcascode", "gm_id", (6, 8, 10)),
    ("ncascode", "l_um",  (1.5, 2.0, 3.0)),
    ("ncascode", "gm_id", (5, 6, 8)),
)
FIGURES = ("residue_error_pct", "ota_gain_m050_db", "ota_gain_000_db", "ota_gain_p050_db", "ota_gain_db", "loop_gain_db", "beta_dc",
           "dm_ugf_mhz", "phase_margin_deg", "cm_gain_db", "cm_ugf_mhz", "cm_phase_margin_deg", "headroom_v",
           "supply_ma")
COLUMNS = tuple(f"{branch}_{name}" for branch, name, _ in GRID) + FIGURES + ("usable", "drawn", "reason")


def revision():
    """Commit of the tree a run is made on, with a note when the tree has changes."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError):
        return "no git revision"
    # the files the sizing targets write do not make the tree dirty
    changed = [line[3:] for line in dirty.splitlines() if line.strip() and line[3:] not in OUTPUTS]
    if not changed:
        return commit
    changes = os.environ.get(CHANGES, "").strip()
    return f"{commit} with the working-tree changes of {changes}" if changes else f"{commit} with uncommitted changes"


def candidates():
    for values in itertools.product(*(choices for _, _, choices in GRID)):
        branches = {branch.name: branch for branch in stage1.BRANCHES}
        for (name, attribute, _), value in zip(GRID, values):
            branches[name] = replace(branches[name], **{attribute: value})
        yield values, tuple(branches.values())


def residue_error_pct(figures):
    """Finite-gain and settling share of the residue error at ss_hot, in percent.

    The finite-gain share is one over the loop gain at the swing of the lowest OTA gain. The
    settling share is what a single pole at the loop's unity-gain frequency leaves of the
    window after the decision and the slewing of the sizing study.
    """
    tau_ns = 1e3 / (2 * math.pi * figures["dm_ugf_mhz"])
    linear_ns = stage1.WINDOW_NS - stage1.DECISION_NS - SLEWING_NS
    return 100 * (10 ** (-figures["loop_gain_db"] / 20) + math.exp(-linear_ns / tau_ns))


def usable(row):
    return int(row["ota_gain_db"] >= GAIN_MIN and row["phase_margin_deg"] >= PHASE_MIN
               and row["cm_phase_margin_deg"] >= PHASE_MIN and row["headroom_v"] >= HEADROOM_MIN)


def evaluate(folder, values, branches, entry):
    """The full OTA at the point's sizes on the drawn rows, with its real tail, bias and CMFB.

    A point whose widths the drawn rows cannot hold gets no figures, only the reason.
    """
    row = dict(zip(COLUMNS, values))
    sized = halfcircuit.size_all(branches, entry.name)
    try:
        sizes = fullota.on_rows(fullota.amp_sizes(sized, entry.name))
    except fullota.RowError as error:
        row.update({name: None for name in FIGURES}, usable=0, drawn=0, reason=str(error))
        return row

    figures = fullota.evaluate(folder, entry, sizes)
    figures["residue_error_pct"] = residue_error_pct(figures)
    row.update({name: figures[name] for name in FIGURES})
    row.update(usable=usable(row), drawn=1, reason="")
    return row


def search(folder, workers=4):
    entry = kit.corner(stage1.SIZING_CORNER)
    jobs = list(candidates())

    def job(indexed):
        index, (values, branches) = indexed
        return evaluate(Path(folder) / f"worker{index % workers}", values, branches, entry)

    # one folder a worker: jobs of one index class never overlap in time
    rows = []
    with ThreadPoolExecutor(max_workers=workers) as pool:
        for start in range(0, len(jobs), workers):
            rows += pool.map(job, enumerate(jobs[start:start + workers], start))
    return rank(rows)


def rank(rows):
    """Usable points first, each group by its finite-gain and settling error, lowest first.

    Points that cannot be drawn have no error and come last, in grid order.
    """
    def key(row):
        error = row["residue_error_pct"]
        return -row["usable"], error is None, 0.0 if error is None else error

    return sorted(rows, key=key)


def write(rows, path=RESULTS, run=None):
    run = revision() if run is None else run
    comments = (f"{Path(path).name}  full-OTA loop figures of every grid point at {stage1.SIZING_CORNER}",
                f"generated by {GENERATOR} ({TARGET}) on revision {run}",
                f"usable = OTA gain of {GAIN_MIN:g} dB, differential and common-mode phase margins of "
                f"{PHASE_MIN:g} deg and {HEADROOM_MIN:g} V of headroom; drawn = the widths fit the finger "
                "counts of the drawn rows, and reason names each device that does not")
    gmid.write_view(path, comments, COLUMNS, [[row[name] for name in COLUMNS] for row in rows])


def _number(text, blank):
    if text == "" and blank:
        return None
    return float(text)


def read(path=RESULTS):
    """Rows of the committed search, figures of an undrawn point as None."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"search results not found: {path} (make ota-search)")
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    if not rows or tuple(rows[0]) != COLUMNS:
        raise BenchError(f"{path}: no rows or columns are not {', '.join(COLUMNS)}")

    found = []
    for row in rows:
        try:
            drawn = int(row["drawn"])
            values = {name: _number(row[name], drawn == 0 and name in FIGURES) for name in COLUMNS[:-1]}
        except (TypeError, ValueError):
            raise BenchError(f"{path}: unreadable row") from None
        values["reason"] = row["reason"]
        blank = sum(values[name] is None for name in FIGURES)
        agree = (drawn == 1 and not row["reason"]) or (
            drawn == 0 and row["reason"] and not values["usable"] and blank == len(FIGURES))
        if not agree:
            raise BenchError(f"{path}: drawn, reason and figures of a row do not agree")
        found.append(values)
    return found


def run_revision(path=RESULTS):
    """The revision that the committed search names in its header."""
    path = Path(path)
    marker = f"# generated by {GENERATOR} ({TARGET}) on revision "
    for line in path.read_text().splitlines() if path.is_file() else ():
        if line.startswith(marker):
            return line[len(marker):]
    raise BenchError(f"{path}: no line naming the revision of its run")


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("--folder", default="build/ota-search")
    parser.add_argument("--results", default=str(RESULTS))
    parser.add_argument("--workers", type=int, default=4)
    args = parser.parse_args(argv)
    try:
        rows = search(args.folder, args.workers)
    except (BenchError, OSError) as error:
        print(f"search: FAIL {error}")
        return 1
    write(rows, args.results)
    drawn = [row for row in rows if row["drawn"]]
    for row in rows:
        if not row["drawn"]:
            print(f"not drawn: {', '.join(f'{name} {row[name]:g}' for name in COLUMNS[:len(GRID)])}: {row['reason']}")
    print(f"points = {len(rows)}")
    print(f"drawn = {len(drawn)}")
    print(f"usable = {sum(row['usable'] for row in rows)}")
    if drawn:
        best = rows[0]
        print(f"best_residue_error_pct = {best['residue_error_pct']:.4f}")
        print(f"best_dm_ugf_mhz = {best['dm_ugf_mhz']:.3f}")
        print(f"best_ota_gain_db = {best['ota_gain_db']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
