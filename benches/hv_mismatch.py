# ==============================================================================
# hv_mismatch.py  Monte Carlo of the HV MOS pairs and mirrors
# ==============================================================================

import argparse
import math
import re
import statistics
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from alrune.compiler.description import DescriptionError, load
from alrune.design.kit import MOS_LIB, MOS_MISMATCH_LIB, MOS_MISMATCH_MODELS, model_folder, mos_mismatch, osdi_files
from alrune.spice import BenchError, parse, run

ROOT      = Path(__file__).resolve().parents[1]
BENCHES   = ROOT / "benches"
SHIFT     = 0.005
TIMEOUT   = 120
AGREEMENT = (0.5, 2.0)

CELLS = {
    # cell             deck            side  bias
    "hv_pair_nmos":   ("hv_pair.sp",   "D1", {"drain": "2.5", "tail": "s vssa 520u"}),
    "hv_pair_pmos":   ("hv_pair.sp",   "D1", {"drain": "0.8", "tail": "vdda s 400u"}),
    "hv_mirror_nmos": ("hv_mirror.sp", "D2", {"reference": "vdda gate"}),
    "hv_mirror_pmos": ("hv_mirror.sp", "D2", {"reference": "gate 0"}),
}

FIGURES = {
    "hv_pair.sp":   ("i1_a", "i2_a", "di_a", "dip_a", "din_a", "vidp_v", "vidn_v"),
    "hv_mirror.sp": ("ig_a", "id2_a", "id3_a"),
}
NOMINAL = {
    "hv_pair.sp":   ("dil_a", "diw_a"),
    "hv_mirror.sp": ("gm_s", "id2l_a", "id2w_a"),
}

COMPARED = {
    "vos_sigma_mv":     "vos_sigma_mv",
    "ratio2_sigma_pct": "ratio_sigma_pct",
    "ratio3_sigma_pct": "ratio_sigma_pct",
}

NOTE = ("dl and dw are drawn once per instance, which is a finger in the extracted netlist "
        "and a whole device in the schematic, so only the extracted netlist averages them over fingers")


@dataclass
class Kit:
    corners:    Path
    parameters: Path
    models:     Path
    osdi:       list


@dataclass
class Geometry:
    device:  str
    width:   float
    length:  float
    fingers: int
    ports:   list
    scaled:  str


@dataclass
class Setup:
    cell:         str
    deck:         str
    geometry:     Geometry
    coefficients: dict
    netlists:     dict
    fields:       dict


# ------------------------------------------------------------------------------
# Kit
# ------------------------------------------------------------------------------

def models():
    folder = model_folder()
    kit = Kit(folder / MOS_LIB, folder / MOS_MISMATCH_LIB, folder / MOS_MISMATCH_MODELS, osdi_files())
    for path in (kit.corners, kit.parameters, kit.models):
        if not path.is_file():
            raise BenchError(f"model file not found: {path}")
    return kit


# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

def geometry(description, scaled):
    """Finger size and count, which must be alike for all devices."""
    try:
        cell = load(description)
    except DescriptionError as error:
        raise BenchError(f"bad description {error}") from None
    counts = cell.fingers()
    if len(set(counts.values())) != 1:
        raise BenchError(f"{description}: devices differ in finger count")
    names = [name for name, device in cell.devices.items() if device.d == scaled and not device.dummy]
    if len(names) != 1:
        raise BenchError(f"{description}: no single device drains into {scaled}")
    return Geometry(cell.unit_device, cell.unit_w, cell.unit_l, counts.popitem()[1], cell.ports, names[0])


def check_ports(netlist, cell, ports):
    path = Path(netlist)
    if not path.is_file():
        raise BenchError(f"netlist not found: {netlist}")
    found = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", path.read_text(), re.IGNORECASE | re.MULTILINE)
    if not found:
        raise BenchError(f"{netlist}: no subcircuit {cell}")
    if [port.upper() for port in found[1].split()] != [port.upper() for port in ports]:
        raise BenchError(f"{netlist}: ports {found[1].strip()} differ from the description")


def prepare(cell, extracted, schematic, kit):
    deck, scaled, bias = CELLS[cell]
    shape = geometry(Path(schematic) / f"{cell}.toml", scaled)
    netlists = {"extracted": Path(extracted) / f"{cell}.spice", "schematic": Path(schematic) / f"{cell}.spice"}
    for netlist in netlists.values():
        check_ports(netlist, cell, shape.ports)
    instance = "xpair" if deck == "hv_pair.sp" else "xmirror"
    fields = {
        "models": kit.corners,
        "cell":   cell,
        "ports":  " ".join(port.lower() for port in shape.ports),
        "device": f"n.{instance}.x{shape.scaled.lower()}.n{shape.device}",
        "scale":  1 + SHIFT,
        **bias,
    }
    return Setup(cell, deck, shape, mos_mismatch(shape.device, kit.parameters, kit.models), netlists, fields)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def fill(deck, fields):
    text = (BENCHES / deck).read_text()
    for key, value in fields.items():
        text = text.replace("{" + key + "}", str(value))
    left = sorted(set(re.findall(r"\{\w+\}", text)))
    if left:
        raise BenchError(f"{deck}: no value for {', '.join(left)}")
    return text


def characterise(setup, kit, seeds, folder):
    base = Path(folder) / setup.cell
    nominal_fields = {**setup.fields, "corner": "mos_tt", "netlist": setup.netlists["schematic"].resolve(),
                      "seed": seeds[0], "nominal": 1}
    values = run(base / "nominal", "nominal", fill(setup.deck, nominal_fields),
                 FIGURES[setup.deck] + NOMINAL[setup.deck], kit.osdi, TIMEOUT)
    pair = setup.deck == "hv_pair.sp"
    nominal = nominal_pair(values) if pair else nominal_mirror(values)

    views = {}
    for view, netlist in setup.netlists.items():
        samples = []
        for seed in seeds:
            fields = {**setup.fields, "corner": "mos_tt_mismatch", "netlist": netlist.resolve(), "seed": seed,
                      "nominal": 0}
            samples.append(run(base / view, f"seed{seed}", fill(setup.deck, fields), FIGURES[setup.deck], kit.osdi, TIMEOUT))
        instances = setup.geometry.fingers if view == "extracted" else 1
        if pair:
            views[view] = (instances, summarise_pair(samples),
                           hand_pair(setup.coefficients, setup.geometry, nominal, instances))
        else:
            views[view] = (instances, summarise_mirror(samples),
                           hand_mirror(setup.coefficients, setup.geometry, nominal, instances))
    return nominal, views


# ------------------------------------------------------------------------------
# Statistics
# ------------------------------------------------------------------------------

def pair_point(values):
    """Offset in V and differential gm in S of one run."""
    step = values["vidp_v"] - values["vidn_v"]
    if not step > 0:
        raise BenchError("no differential step between the two gate settings")
    gm = (values["dip_a"] - values["din_a"]) / step
    if not gm > 0:
        raise BenchError(f"pair gm is not positive: {gm:g} S")
    return -values["di_a"] / gm, gm


def mirror_point(values):
    """Output ratio errors of D2 and D3 in percent of one run."""
    if values["ig_a"] == 0:
        raise BenchError("no reference current into G")
    return tuple(100 * (values[name] / values["ig_a"] - 1) for name in ("id2_a", "id3_a"))


def summarise_pair(samples):
    if len(samples) < 2:
        raise BenchError("at least two samples are needed for a sigma")
    points = [pair_point(values) for values in samples]
    offsets = [1e3 * offset for offset, _ in points]
    gms = [gm for _, gm in points]
    return {
        "vos_mean_mv":  statistics.fmean(offsets),
        "vos_sigma_mv": statistics.stdev(offsets),
        "gm_mean_ms":   1e3 * statistics.fmean(gms),
        "gm_sigma_us":  1e6 * statistics.stdev(gms),
    }


def summarise_mirror(samples):
    if len(samples) < 2:
        raise BenchError("at least two samples are needed for a sigma")
    points = [mirror_point(values) for values in samples]
    second = [ratio for ratio, _ in points]
    third = [ratio for _, ratio in points]
    return {
        "ratio2_mean_pct":  statistics.fmean(second),
        "ratio2_sigma_pct": statistics.stdev(second),
        "ratio3_mean_pct":  statistics.fmean(third),
        "ratio3_sigma_pct": statistics.stdev(third),
    }


def nominal_pair(values):
    _, gm = pair_point(values)
    current = (values["i1_a"] + values["i2_a"]) / 2
    if current == 0:
        raise BenchError("nominal pair carries no current")
    return {
        "id_ua":  1e6 * abs(current),
        "gm_ms":  1e3 * gm,
        "sens_l": (values["dil_a"] - values["di_a"]) / (current * SHIFT),
        "sens_w": (values["diw_a"] - values["di_a"]) / (current * SHIFT),
    }


def nominal_mirror(values):
    current = values["id2_a"]
    if current == 0 or not values["gm_s"] > 0:
        raise BenchError("nominal mirror output carries no current or has no gm")
    return {
        "id_ua":      1e6 * abs(current),
        "gm_ms":      1e3 * values["gm_s"],
        "gm_over_id": values["gm_s"] / abs(current),
        "sens_l":     (values["id2l_a"] - current) / (current * SHIFT),
        "sens_w":     (values["id2w_a"] - current) / (current * SHIFT),
    }


# ------------------------------------------------------------------------------
# Hand calculation
# ------------------------------------------------------------------------------
# The kit draws delvto, factuo, w and l once per instance. delvto and factuo
# have sigmas A_vt/sqrt(W L) and A_beta/sqrt(W L) of the instance's own area,
# so n fingers average to the sigma of the whole device. w and l have the fixed
# sigmas dw and dl, which shrink by sqrt(n) over n finger instances only.
#
# One side at fixed bias:  dId/Id = -(gm/Id) dVt + dbeta/beta + S_L dL/L + S_W dW/W_f
# Both sides independent:  Vos = -(dI1 - dI2)/gm and ratio = dI2/Id - dI1/Id, so
#   sigma(Vos)^2   = 2 [A_vt^2/(W L) + (Id/gm)^2 (A_beta^2/(W L) + S_L^2 (dl/L)^2/n + S_W^2 (dw/W_f)^2/n)]
#   sigma(ratio)^2 = 2 [(gm/Id)^2 A_vt^2/(W L) + A_beta^2/(W L) + S_L^2 (dl/L)^2/n + S_W^2 (dw/W_f)^2/n]
#
# S_L = (L/Id) dId/dL and S_W = (W/Id) dId/dW are taken from the nominal run
# with gm. The square law gives -1 and 1, but the threshold rolls off with L at
# 0.5 um, and S_L of the NMOS pair is near -4.

def side_spread(coefficients, geometry, nominal, instances):
    """Per-side sigma of Vt in V, then of beta, L and W as fractions."""
    area = geometry.width * geometry.fingers * geometry.length
    instance_width = geometry.width * geometry.fingers / instances
    return (coefficients["delvto"] / math.sqrt(area),
            coefficients["factuo"] / math.sqrt(area),
            abs(nominal["sens_l"]) * coefficients["dl"] / (1e-6 * geometry.length) / math.sqrt(instances),
            abs(nominal["sens_w"]) * coefficients["dw"] / (1e-6 * instance_width) / math.sqrt(instances))


def hand_pair(coefficients, geometry, nominal, instances):
    vt, beta, length, width = side_spread(coefficients, geometry, nominal, instances)
    scale = 1e-6 * nominal["id_ua"] / (1e-3 * nominal["gm_ms"])
    parts = {"vt": vt, "beta": scale * beta, "length": scale * length, "width": scale * width}
    hand = {f"{name}_part_mv": 1e3 * math.sqrt(2) * value for name, value in parts.items()}
    hand["vos_sigma_mv"] = math.hypot(*hand.values())
    return hand


def hand_mirror(coefficients, geometry, nominal, instances):
    vt, beta, length, width = side_spread(coefficients, geometry, nominal, instances)
    parts = {"vt": nominal["gm_over_id"] * vt, "beta": beta, "length": length, "width": width}
    hand = {f"{name}_part_pct": 100 * math.sqrt(2) * value for name, value in parts.items()}
    hand["ratio_sigma_pct"] = math.hypot(*hand.values())
    return hand


def agreement(measured, hand):
    low, high = AGREEMENT
    problems = []
    compared = [(name, reference) for name, reference in COMPARED.items() if name in measured]
    if not compared:
        return ["no sigma to compare with the hand calculation"]
    for name, reference in compared:
        factor = measured[name] / hand[reference]
        if not low <= factor <= high:
            problems.append(f"{name} is {factor:.2f} times the hand calculation")
    return problems


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def show(name, value):
    print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.5f}")


def report(setup, nominal, views):
    cell = setup.cell
    show(f"{cell}.kit.avt_mv_um", 1e3 * setup.coefficients["delvto"])
    show(f"{cell}.kit.abeta_pct_um", 100 * setup.coefficients["factuo"])
    show(f"{cell}.kit.dl_nm", 1e9 * setup.coefficients["dl"])
    show(f"{cell}.kit.dw_nm", 1e9 * setup.coefficients["dw"])
    for name, value in nominal.items():
        show(f"{cell}.nominal.{name}", value)
    problems = []
    for view, (instances, measured, hand) in views.items():
        show(f"{cell}.{view}.instances", instances)
        for name, value in measured.items():
            show(f"{cell}.{view}.{name}", value)
        for name, value in hand.items():
            show(f"hand_{cell}.{view}.{name}", value)
        problems += [f"{cell} {view} {problem}" for problem in agreement(measured, hand)]
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 benches/hv_mismatch.py")
    parser.add_argument("cells", nargs="+", choices=sorted(CELLS), metavar="cell", help=", ".join(CELLS))
    parser.add_argument("--extracted", default="build/extracted", help="folder of the extracted netlists")
    parser.add_argument("--schematic", default="cells", help="folder of the descriptions and committed netlists")
    parser.add_argument("--samples", type=int, default=40)
    parser.add_argument("--first-seed", type=int, default=1)
    parser.add_argument("--folder", default="build/bench/hv_mismatch")
    args = parser.parse_args(argv)
    seeds = range(args.first_seed, args.first_seed + args.samples)

    try:
        if args.samples < 2:
            raise BenchError("at least two samples are needed for a sigma")
        kit = models()
        setups = [prepare(cell, args.extracted, args.schematic, kit) for cell in args.cells]
        results = [(setup, *characterise(setup, kit, seeds, args.folder)) for setup in setups]
    except (BenchError, OSError, subprocess.TimeoutExpired) as error:
        print(f"hv_mismatch: FAIL {error}")
        return 1

    print(f"samples = {args.samples}")
    print(f"seeds = {seeds[0]} to {seeds[-1]}")
    print(NOTE)
    problems = []
    for setup, nominal, views in results:
        problems += report(setup, nominal, views)
    if problems:
        print("hv_mismatch: FAIL " + "; ".join(problems))
        return 1
    print(f"hv_mismatch: PASS sigmas of {len(results)} cells, extracted and schematic, within "
          f"{AGREEMENT[0]:g} to {AGREEMENT[1]:g} times the hand calculation")
    return 0


if __name__ == "__main__":
    sys.exit(main())
