# ==============================================================================
# kit.py  Corners, model sections and coefficients from the kit
# ==============================================================================

import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from alrune.pdk import KitError, kit_root
from alrune.spice import BenchError

ROOT      = Path(__file__).resolve().parents[2]
LIMITS    = ROOT / "signoff" / "mdac.limits.toml"
MODEL_DIR = ("libs.tech", "ngspice", "models")
OSDI_DIR  = ("libs.tech", "ngspice", "osdi")
OSDI      = ("psp103.osdi", "psp103_nqs.osdi")
MOS_LIB   = "cornerMOShv.lib"
CAP_LIB   = "cornerCAP.lib"
CAP_MISMATCH_LIB = "capacitors_mod_mismatch.lib"
MOS_MISMATCH_LIB = "sg13g2_moshv_mismatch.lib"
MOS_MISMATCH_MODELS = "sg13g2_moshv_mod_mismatch.lib"

BOLTZMANN = 1.380649e-23
KELVIN    = 273.15


class ModelError(BenchError):
    pass


@dataclass(frozen=True)
class Corner:
    name:    str
    process: str
    cap:     str
    vdd:     float
    temp:    float

    @property
    def kelvin(self):
        return self.temp + KELVIN


# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

def corners(limits=LIMITS):
    """The corners of the specification, in its order."""
    path = Path(limits)
    if not path.is_file():
        raise ModelError(f"limits file not found: {path}")
    try:
        data = tomllib.loads(path.read_text())
        found = [Corner(entry["name"], entry["process"], entry["cap"], float(entry["vdd"]), float(entry["temp"]))
                 for entry in data["corner"]]
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise ModelError(f"{path}: unreadable corner table ({error})") from None
    if not found:
        raise ModelError(f"{path}: no corners")
    return found


def spec_row(name, limits=LIMITS):
    """One row of the specification as its table."""
    path = Path(limits)
    if not path.is_file():
        raise ModelError(f"limits file not found: {path}")
    try:
        rows = tomllib.loads(path.read_text()).get("spec", [])
    except tomllib.TOMLDecodeError as error:
        raise ModelError(f"{path}: unreadable ({error})") from None
    for row in rows:
        if not isinstance(row, dict):
            raise ModelError(f"{path}: a spec entry is not a table")
        if row.get("name") == name:
            return row
    raise ModelError(f"{path}: no spec row {name}")


def gain_tolerance(limits=LIMITS):
    """Relative residue-gain tolerance of stage 1, from the corner row's band around 2."""
    row = spec_row("residue_gain_corners", limits)
    try:
        low, high = float(row["min"]), float(row["max"])
    except (KeyError, TypeError, ValueError):
        raise ModelError(f"{limits}: residue_gain_corners has no numeric min and max") from None
    if not low < 2 < high:
        raise ModelError(f"{limits}: residue_gain_corners band {low} to {high} does not hold 2")
    return min(2 - low, high - 2) / 2


def corner(name, limits=LIMITS):
    for entry in corners(limits):
        if entry.name == name:
            return entry
    raise ModelError(f"no corner {name!r} in {limits}")


# ------------------------------------------------------------------------------
# Model files
# ------------------------------------------------------------------------------

def model_folder():
    try:
        return kit_root().joinpath(*MODEL_DIR)
    except KitError as error:
        raise ModelError(str(error)) from None


def osdi_files():
    try:
        root = kit_root()
    except KitError as error:
        raise ModelError(str(error)) from None
    paths = [root.joinpath(*OSDI_DIR, name) for name in OSDI]
    for path in paths:
        if not path.is_file():
            raise ModelError(f"model file not found: {path}")
    return paths


def section(path, name):
    """A .LIB section of a corner library, which must open and close."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"model file not found: {path}")
    text = path.read_text(errors="replace")
    found = re.search(rf"^\s*\.lib\s+{re.escape(name)}\s*$", text, re.IGNORECASE | re.MULTILINE)
    if not found:
        raise ModelError(f"{path}: no section {name}")

    # the next .LIB or .ENDL line must close this section
    following = re.search(r"^\s*\.(lib|endl)\b[ \t]*(\S*)", text[found.end():], re.IGNORECASE | re.MULTILINE)
    if (not following or following[1].lower() != "endl"
            or (following[2] and following[2].lower() != name.lower())):
        raise ModelError(f"{path}: section {name} is not closed by .ENDL")
    return text[found.end():found.end() + following.start()]


def mos_library(entry, folder=None):
    """Path and section of the HV MOS models at a corner."""
    path = Path(folder or model_folder()) / MOS_LIB
    name = f"mos_{entry.process}"
    section(path, name)
    return path, name


def cap_library(entry, folder=None):
    path = Path(folder or model_folder()) / CAP_LIB
    name = f"cap_{entry.cap}"
    section(path, name)
    return path, name


# ------------------------------------------------------------------------------
# Coefficients
# ------------------------------------------------------------------------------

def _product(expression, where):
    factors = expression.split("*")
    value = 1.0
    for factor in factors:
        try:
            value *= float(factor)
        except ValueError:
            raise ModelError(f"{where}: unreadable value {expression!r}") from None
    return value


def cap_density(entry, folder=None):
    """MIM area capacitance in F/um2 at a corner, from cap_carea of its section."""
    path, name = cap_library(entry, folder)
    found = re.search(r"^\s*\.param\s+cap_carea\s*=\s*(\S+)", section(path, name), re.IGNORECASE | re.MULTILINE)
    if not found:
        raise ModelError(f"{path}: section {name} sets no cap_carea")
    return _product(found[1], f"{path} {name}")


def cmim_coefficient(mismatch_lib=None):
    """Relative sigma of a 1 um2 MIM, from the agauss term of cap_cmim."""
    path = Path(mismatch_lib or model_folder() / CAP_MISMATCH_LIB)
    if not path.is_file():
        raise ModelError(f"model file not found: {path}")
    text = path.read_text(errors="replace")
    block = re.search(r"^\.subckt\s+cap_cmim\b(.*?)^\.ends\s+cap_cmim", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not block:
        raise ModelError(f"{path}: no cap_cmim subcircuit")
    found = re.search(r"agauss\(\s*1\s*,\s*([0-9.eE+-]+)\s*,", block[1])
    if not found or "sqrt(l*w*1e12)" not in re.sub(r"\s", "", block[1]).lower():
        raise ModelError(f"{path}: cap_cmim has no agauss term scaled by the root of its area")
    try:
        return float(found[1])
    except ValueError:
        raise ModelError(f"{path}: cap_cmim spread is not a number: {found[1]}") from None


def mos_mismatch(device, parameters=None, models=None):
    """Mismatch coefficients of one device, once the model is seen to draw them per instance."""
    parameters = Path(parameters or model_folder() / MOS_MISMATCH_LIB)
    models = Path(models or model_folder() / MOS_MISMATCH_MODELS)
    for path in (parameters, models):
        if not path.is_file():
            raise ModelError(f"model file not found: {path}")
    prefix = device.lower().replace("sg13_", "sg13g2_", 1)
    text = Path(models).read_text()
    block = re.search(rf"^\.subckt\s+{device}\b[^\n]*\n(?:\+[^\n]*\n)*(.*?)^\.ends", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not block:
        raise ModelError(f"{models}: no {device} subcircuit")
    body = re.sub(r"\s", "", block[1]).lower()

    # agauss(mean, sigma, 1) has sigma as its standard deviation
    ones = r",\(mm_ok!=1\?0:1\)\)'"
    terms = {
        "delvto": (r"delvto=", rf"delvto='agauss\(0,{prefix}_delvto_mm/sqrt\(m\*l\*w\*1e12\){ones}"),
        "factuo": (r"factuo=", rf"factuo='agauss\(1,{prefix}_factuo_mm/sqrt\(m\*l\*w\*1e12\){ones}"),
        "w":      (r"\+w=",    rf"\+w='agauss\(w,{prefix}_dw_mm{ones}"),
        "l":      (r"\+l=",    rf"\+l='agauss\(l,{prefix}_dl_mm{ones}"),
    }
    for name, (assignment, term) in terms.items():
        count = len(re.findall(term, body))
        if count == 0 or count != len(re.findall(assignment, body)):
            raise ModelError(f"{models}: {device} does not draw {name} by the agauss term of the hand calculation")

    text = Path(parameters).read_text()
    values = {}
    for name in ("delvto", "factuo", "dl", "dw"):
        found = re.search(rf"^\s*\.param\s+{prefix}_{name}_mm\s*=\s*(\S+)\s*$", text, re.IGNORECASE | re.MULTILINE)
        if not found:
            raise ModelError(f"{parameters}: no {prefix}_{name}_mm")
        try:
            values[name] = float(found[1])
        except ValueError:
            raise ModelError(f"{parameters}: {prefix}_{name}_mm is not a number: {found[1]}") from None
    return values
