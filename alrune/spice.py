# ==============================================================================
# spice.py  Batch ngspice runs and their printed figures
# ==============================================================================

import math
import re
import subprocess


class BenchError(Exception):
    pass


def numbers(fields, where, what="row"):
    """Finite floats of one row of text fields."""
    try:
        values = [float(field) for field in fields]
    except ValueError:
        raise BenchError(f"{where}: unreadable {what} {' '.join(fields)!r}") from None
    if not all(math.isfinite(value) for value in values):
        raise BenchError(f"{where}: {what} not finite")
    return values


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
