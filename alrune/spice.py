# ==============================================================================
# spice.py  Batch ngspice runs and their printed figures
# ==============================================================================

import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np


SCALES = {
    "t":   1e12,
    "g":   1e9,
    "meg": 1e6,
    "k":   1e3,
    "m":   1e-3,
    "mil": 25.4e-6,
    "u":   1e-6,
    "n":   1e-9,
    "p":   1e-12,
    "f":   1e-15,
    "a":   1e-18,
}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?", re.IGNORECASE)


class BenchError(Exception):
    pass


def scaled(text):
    """A SPICE number with its scale suffix, or None where the text is none."""
    match = NUMBER.fullmatch(text)
    if not match:
        return None
    return float(match[1]) * (SCALES[match[2].lower()] if match[2] else 1.0)


def numbers(fields, where, what="row"):
    """Finite floats of one row of text fields."""
    try:
        values = [float(field) for field in fields]
    except ValueError:
        raise BenchError(f"{where}: unreadable {what} {' '.join(fields)!r}") from None
    if not all(math.isfinite(value) for value in values):
        raise BenchError(f"{where}: {what} not finite")
    return values


def read_columns(path, scale, what="data file", repeats=False):
    """Columns of an ngspice wrdata file by header name, with the scale column rising.

    With repeats, a scale value may stand on several rows in turn, as ngspice
    writes a transient's breakpoints, and the last of them is kept.
    """
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{what} not found: {path}")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].split():
        raise BenchError(f"{path}: no header row")
    names = lines[0].split()
    doubled = sorted({name for name in names if names.count(name) > 1})
    if doubled:
        raise BenchError(f"{path}: column {', '.join(doubled)} appears twice")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise BenchError(f"{path}:{number}: {len(fields)} values under {len(names)} names")
        rows.append(numbers(fields, f"{path}:{number}", "data row"))
    if len(rows) < 2:
        raise BenchError(f"{path}: {len(rows)} data rows, a sweep needs at least two")

    table = np.array(rows)
    columns = {name: table[:, index] for index, name in enumerate(names)}
    if scale not in columns:
        raise BenchError(f"{path}: no column {scale}")
    steps = np.diff(columns[scale])
    if repeats:
        keep = np.append(steps > 0, True)
        columns = {name: values[keep] for name, values in columns.items()}
        steps = steps[steps != 0]
    if not np.all(steps > 0):
        raise BenchError(f"{path}: {scale} is not rising")
    return columns


def parse(text, where, names):
    """The figures a deck echoes as 'name = value', every one present and finite."""
    values = {}
    for line in text.splitlines():
        found = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if found and found[1] in names:
            try:
                values[found[1]] = float(found[2])
            except ValueError:
                raise BenchError(f"{where}: {found[1]} is not a number: {found[2]}") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"{where}: ngspice printed no {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(values[name])]
    if bad:
        raise BenchError(f"{where}: {', '.join(bad)} not finite")
    return values


def run(folder, name, deck, names, osdi=(), timeout=600):
    """One batch run on one thread, its log kept beside the deck."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    (folder / ".spiceinit").write_text("set num_threads=1\n" + "".join(f"osdi {path}\n" for path in osdi))
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice ran past {timeout} s on {folder / name}.sp") from None
    log = folder / f"{name}.out"
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"^\s*error", done.stdout + done.stderr, re.IGNORECASE | re.MULTILINE):
        raise BenchError(f"ngspice failed, see {log}")
    return parse(done.stdout, str(log), names)


def post(name, measure, describe, argv):
    """A bench's post script: read its run folder, print what it found and its figures, 0 on success."""
    usage = f"usage: python3 benches/{name}.py [FOLDER], FOLDER defaulting to $SIGNOFF_DIR"
    if len(argv) > 1 or (argv and argv[0].startswith("-")):
        print(usage)
        return 2
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{name}: FAIL no folder given and SIGNOFF_DIR is not set\n{usage}")
        return 1

    try:
        found, figures = measure(Path(folder))
    except (BenchError, OSError, ValueError) as error:
        print(f"{name}: FAIL {error}")
        return 1

    for part in found:
        print(describe(part))
    for figure, value in figures.items():
        print(f"{figure} = {value:.4f}")
    return 0
