# ==============================================================================
# cap_mismatch.py  Monte Carlo of the cap array C1/C2 ratio
# ==============================================================================

import argparse
import math
import statistics
import subprocess
import sys
from pathlib import Path

from alrune import spice
from alrune.design.kit import cmim_coefficient, model_folder
from alrune.design.scaling import unit_size
from alrune.spice import BenchError

ROOT      = Path(__file__).resolve().parents[1]
DECK      = ROOT / "benches" / "cap_mismatch.sp"
FIGURES   = ("c1p_f", "c2p_f", "c1n_f", "c2n_f")
BUDGET    = 0.069
AGREEMENT = (0.5, 2.0)


# ------------------------------------------------------------------------------
# Kit
# ------------------------------------------------------------------------------

def models():
    folder = model_folder()
    corners = folder / "cornerCAP.lib"
    mismatch = folder / "capacitors_mod_mismatch.lib"
    for path in (corners, mismatch):
        if not path.is_file():
            raise BenchError(f"model file not found: {path}")
    return corners, mismatch


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def positive(values, where):
    bad = [name for name in FIGURES if not values[name] > 0]
    if bad:
        raise BenchError(f"{where}: {', '.join(bad)} not a positive capacitance")
    return values


def parse(text, where):
    return positive(spice.parse(text, where, FIGURES), where)


def run_sample(folder, netlist, corners, seed):
    deck = DECK.read_text().replace("{models}", str(corners)).replace("{netlist}", str(Path(netlist).resolve()))
    deck = deck.replace("{seed}", str(seed))
    return positive(spice.run(Path(folder), f"seed{seed}", deck, FIGURES), f"seed {seed}")


# ------------------------------------------------------------------------------
# Statistics
# ------------------------------------------------------------------------------

def summarise(samples, coefficient, unit_area, units):
    if len(samples) < 2:
        raise BenchError("at least two samples are needed for a sigma")
    ratio_p = [s["c1p_f"] / s["c2p_f"] for s in samples]
    ratio_n = [s["c1n_f"] / s["c2n_f"] for s in samples]
    gain = [(2 + rp + rn) / 2 for rp, rn in zip(ratio_p, ratio_n)]

    def sigma_pct(values):
        return 100 * statistics.stdev(values) / statistics.fmean(values)

    unit = 100 * coefficient / math.sqrt(unit_area)
    capacitor = unit / math.sqrt(units)
    hand = {
        "unit_sigma_pct":  unit,
        "cap_sigma_pct":   capacitor,
        "ratio_sigma_pct": capacitor * math.sqrt(2),
        "gain_sigma_pct":  capacitor * math.sqrt(2) / 2 / math.sqrt(2),
    }
    measured = {
        "ratio_p_sigma_pct": sigma_pct(ratio_p),
        "ratio_n_sigma_pct": sigma_pct(ratio_n),
        "gain_sigma_pct":    sigma_pct(gain),
        "gain_3sigma_pct":   3 * sigma_pct(gain),
        "c1p_mean_ff":       statistics.fmean(s["c1p_f"] for s in samples) * 1e15,
    }
    return measured, hand


def agreement(measured, hand):
    low, high = AGREEMENT
    pairs = (("ratio_p_sigma_pct", "ratio_sigma_pct"), ("ratio_n_sigma_pct", "ratio_sigma_pct"),
             ("gain_sigma_pct", "gain_sigma_pct"))
    problems = []
    for name, reference in pairs:
        factor = measured[name] / hand[reference]
        if not low <= factor <= high:
            problems.append(f"{name} is {factor:.2f} times the hand calculation")
    return problems


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 benches/cap_mismatch.py")
    parser.add_argument("netlist", help="extracted cap_array netlist")
    parser.add_argument("--samples", type=int, default=40)
    parser.add_argument("--first-seed", type=int, default=1)
    parser.add_argument("--folder", default="build/bench/cap_mismatch")
    parser.add_argument("--description", default="cells/cap_array.toml")
    args = parser.parse_args(argv)

    try:
        if not Path(args.netlist).is_file():
            raise BenchError(f"extracted netlist not found: {args.netlist}")
        unit_area, units = unit_size(args.description)
        corners, mismatch = models()
        coefficient = cmim_coefficient(mismatch)
        samples = [run_sample(Path(args.folder), args.netlist, corners, seed)
                   for seed in range(args.first_seed, args.first_seed + args.samples)]
        measured, hand = summarise(samples, coefficient, unit_area, units)
    except (BenchError, OSError, subprocess.TimeoutExpired) as error:
        print(f"cap_mismatch: FAIL {error}")
        return 1

    print(f"samples = {args.samples}")
    print(f"seeds = {args.first_seed} to {args.first_seed + args.samples - 1}")
    for name, value in measured.items():
        print(f"{name} = {value:.5f}")
    for name, value in hand.items():
        print(f"hand_{name} = {value:.5f}")
    print(f"budget_gain_3sigma_pct = {BUDGET}")
    problems = agreement(measured, hand)
    if problems:
        print("cap_mismatch: FAIL " + "; ".join(problems))
        return 1
    print(f"cap_mismatch: PASS sigmas within {AGREEMENT[0]:g} to {AGREEMENT[1]:g} times the hand calculation")
    return 0


if __name__ == "__main__":
    sys.exit(main())
