# ==============================================================================
# study.py  Stage-1 sizing study run and its report
# ==============================================================================

import argparse
import dataclasses
import json
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from alrune.design import fullota, gmid, halfcircuit, kit, scaling, search, simtime, stage1
from alrune.design.report import write_report
from alrune.spice import BenchError

ROOT      = Path(__file__).resolve().parents[2]
RESULTS   = ROOT / "alrune" / "design" / "stage1.json"
DOCUMENT  = ROOT / "doc" / "sizing.rst"
GENERATOR = "python -m alrune.design.study"

# fingers outside the OTA: switches, comparators, bias and clock buffers
OTHER_FINGERS  = 120
DEVICES_MERGED = 60


def branch_rows(branches, corners):
    rows = []
    labels = {"input": "in", "source": "src", "pcascode": "pcas", "ncascode": "ncas", "sink": "sink"}
    for name, branch in branches.items():
        row = {"name": name, "device": branch.device, "w_um": branch.w_um, "l_um": branch.l_um, "ng": branch.ng,
               "current_ua": branch.current_ua, "gm_id_target": branch.gm_id, "corners": {}}
        for corner in corners:
            label = labels.get(name)
            if label:
                values = corner.operating[label]
                row["corners"][corner.name] = {"gm_id": values["gm"] / values["id"], "id_ua": values["id"] * 1e6,
                                               "headroom_v": values["vds"] - values["vdsat"],
                                               "cdd_ff": values["cdd"] * 1e15, "cgg_ff": values["cgg"] * 1e15}
        rows.append(row)
    return rows


def search_summary(branches, count=6):
    """The best usable points of the committed length search, the chosen one marked."""
    rows = search.read()
    usable = [row for row in rows if row["usable"]]
    chosen = {f"{branch}_{name}": getattr(branches[branch], name) for branch, name, _ in search.GRID}

    def marked(row):
        return dict(row, chosen=all(abs(row[name] - value) < 1e-9 for name, value in chosen.items()))

    best = [marked(row) for row in usable[:count]]
    if not any(row["chosen"] for row in best):
        best += [marked(row) for row in usable if marked(row)["chosen"]][:1]
    return {"points": len(rows), "drawn": sum(1 for row in rows if row["drawn"]), "usable": len(usable),
            "gain_min_db": search.GAIN_MIN, "phase_min_deg": search.PHASE_MIN,
            "headroom_min_v": search.HEADROOM_MIN, "revision": search.run_revision(), "rows": best}


def run(folder, workers=4, timing=True):
    folder = Path(folder)
    summary = search_summary({branch.name: branch for branch in stage1.BRANCHES})
    corners = kit.corners()
    branches = halfcircuit.size_all(stage1.BRANCHES, stage1.SIZING_CORNER)
    plans = {entry.name: scaling.plan(entry) for entry in corners}
    typical = plans["tt"]
    next_c = typical.stages[1].chosen_farad

    def corner_study(entry, chosen, label):
        scale = kit.cap_density(entry) / typical.drawn_density
        full = fullota.evaluate(folder / label / f"full_{entry.name}", entry,
                                fullota.amp_sizes(chosen, stage1.SIZING_CORNER))
        return stage1.study_corner(folder / label, entry, chosen, plans[entry.name], next_c, scale, full)

    instances = fullota.amp_sizes(branches, stage1.SIZING_CORNER)
    shrunk = dict(branches, input=halfcircuit.scaled(branches["input"], 0.25))
    sizing_corner = kit.corner(stage1.SIZING_CORNER)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        nominal = list(pool.map(lambda entry: corner_study(entry, branches, "nominal"), corners))
        faulted = list(pool.map(lambda entry: corner_study(entry, shrunk, "input_shrunk"), corners))
        reference = stage1.sampling_switches(folder / "switches", sizing_corner)
        widths = (reference.main_w_um, reference.top_w_um)
        switches = list(pool.map(lambda entry: stage1.sampling_switches(folder / "switches", entry, widths), corners))

    currents = {}
    for entry, corner, switch in zip(corners, nominal, switches):
        parts = {"ota_ma": corner.supply_ma, "bias_ma": stage1.BIAS_UA / 1e3,
                 "comparators_ma": stage1.COMPARATORS_UA / 1e3,
                 "clocks_ma": stage1.clock_current_ma(switch, entry.vdd)}
        parts["total_ma"] = sum(parts.values())
        parts["switches_ua"] = {kind: {"count": count, "each_ua": each}
                                for kind, (count, each) in stage1.clock_parts(switch, entry.vdd).items()}
        currents[entry.name] = parts

    figures = {}
    for corner, switch in zip(nominal, switches):
        worst_region = stage1.furthest_from_two({name: region["slope"] for name, region in corner.regions.items()})
        figures[corner.name] = {
            "settling_ns":    corner.settling["total_ns"],
            "noise_uv":       corner.noise["total_uv"],
            "current_ma":     currents[corner.name]["total_ma"],
            "psrr_db":        corner.psrr["psrr_db"],
            "cm_phase_deg":   corner.cm["probe_phase_deg"],
            "gain_error_pct": abs(worst_region[1] - 2) / 2 * 100,
            "rc_match_pct":   switch.mismatch_pct,
            "source_ratio":   branches["source"].current_ua / branches["tail"].current_ua,
            "worst_region":   worst_region[0],
        }
    failures = {name: stage1.check(values) for name, values in figures.items()}

    fingers = fullota.drawn_devices()
    timing_result = None
    if timing:
        points = simtime.measure(folder / "simtime", workers=2)
        per_finger = simtime.estimate(points, fingers=fingers + OTHER_FINGERS)
        merged = simtime.estimate(points, fingers=DEVICES_MERGED)
        timing_result = {"points": [dataclasses.asdict(point) for point in points],
                         "per_finger": dataclasses.asdict(per_finger), "merged": dataclasses.asdict(merged),
                         "ota_fingers": fingers}

    gain_corner = stage1.worst(nominal, key=lambda corner: corner.swing_gain_db, higher_is_worse=False)
    phase_corner = stage1.worst(nominal, key=lambda corner: corner.phase_deg, higher_is_worse=False)
    settle_corner = stage1.worst(nominal, key=lambda corner: corner.settling["total_ns"])
    shrunk_corner = stage1.worst(faulted, key=lambda corner: corner.settling["total_ns"])
    return {
        "generator": GENERATOR,
        "revision":  search.revision(),
        "search":    summary,
        "tables":    [str(gmid.table_path(device, entry.name).relative_to(ROOT))
                      for entry in corners for device in gmid.DEVICES],
        "scaling":   {name: dataclasses.asdict(plan) for name, plan in plans.items()},
        "branches":  branch_rows(branches, nominal),
        "instances": {name: dataclasses.asdict(size) for name, size in sorted(instances.items())},
        "corners":   {corner.name: dataclasses.asdict(corner) for corner in nominal},
        "shrunk":    {corner.name: {"settling": corner.settling, "gm_ms": corner.gm_ms, "gm_id": corner.gm_id,
                                    "beta": corner.beta, "tau_ns": corner.tau_ns} for corner in faulted},
        "switches":  {switch.corner: dataclasses.asdict(switch) for switch in switches},
        "currents":  currents,
        "figures":   figures,
        "failures":  failures,
        "timing":    timing_result,
        "verdict": {
            "swing_gain_corner":   gain_corner.name,
            "swing_gain_db":       gain_corner.swing_gain_db,
            "phase_corner":        phase_corner.name,
            "phase_deg":           phase_corner.phase_deg,
            "reaches_81":          gain_corner.swing_gain_db >= 81.0,
            "settling_corner":     settle_corner.name,
            "settling_ns":         settle_corner.settling["total_ns"],
            "shrunk_corner":       shrunk_corner.name,
            "shrunk_ns":           shrunk_corner.settling["total_ns"],
            "shrunk_caught":       shrunk_corner.settling["total_ns"] > stage1.LIMITS["settling_ns"],
        },
        "constants": {name: getattr(stage1, name) for name in (
            "INPUT_UA", "TAIL_UA", "SOURCE_UA", "OUTPUT_UA", "BIAS_UA", "COMPARATORS_UA", "SUMMING_WIRING_F",
            "SENSE_F", "REFRESH_F", "CONTROL_WIRING_F", "BIAS_LINE_F", "BIAS_DECOUPLE_F", "BIAS_DIODE_UA",
            "COUPLING_PCT", "SWITCH_NOISE_UV", "NODE_WIRING_F", "SWITCH_OHM", "TOP_OHM", "BOOST_RATIO",
            "REPLICA_SCALE", "INTERNAL_SHARE", "BUFFER_SHARE", "PLAIN_SWITCHES", "WINDOW_NS", "DECISION_NS",
            "NEXT_EXTRA_F",
            "ACCURACY", "STEP_SIDE", "PRECHARGE", "SWING")},
    }


def rounded(value):
    if isinstance(value, float):
        return float(f"{value:.6g}") if math.isfinite(value) else str(value)
    if isinstance(value, dict):
        return {key: rounded(item) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [rounded(item) for item in value]
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("--folder", default="build/sizing")
    parser.add_argument("--results", default=str(RESULTS))
    parser.add_argument("--doc", default=str(DOCUMENT))
    parser.add_argument("--workers", type=int, default=4)
    parser.add_argument("--no-timing", action="store_true", help="leave out the simulation time measurement")
    args = parser.parse_args(argv)
    try:
        results = rounded(run(args.folder, args.workers, not args.no_timing))
    except (BenchError, OSError) as error:
        print(f"study: FAIL {error}")
        return 1
    Path(args.results).write_text(json.dumps(results, indent=1, sort_keys=True) + "\n")
    write_report(results, Path(args.doc))
    for name, values in results["failures"].items():
        for failure in values:
            print(f"{name}: {failure}")
    print(f"wrote {args.results} and {args.doc}")
    print("study: " + ("PASS" if not any(results["failures"].values()) else "FAIL budget rows above"))
    return 0 if not any(results["failures"].values()) else 1


if __name__ == "__main__":
    sys.exit(main())
