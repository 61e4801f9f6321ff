# ==============================================================================
# simtime.py  Sign-off transient run time from measured PSP decks
# ==============================================================================

import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from alrune import spice
from alrune.design import kit
from alrune.spice import BenchError

PERIOD  = 50e-9
STEP    = 20e-12
SETTLE  = 1
SLICE   = 8
VDD     = 3.3

SWITCH  = "w=20u l=0.5u ng=4"
ANALOG  = "w=5u l=0.5u ng=1"
SAMPLE  = "500f"
LOAD    = "100f"
NET     = "5f"
WIRE    = "20"
NODE    = "1f"

FINGERS = 400
NODES   = 1
CYCLES  = 2000
CORES   = 2
LIMIT   = 60.0
BUDGET  = 30.0

# guard against a hung ngspice only, far above any measuring run
HANG    = 1800

TIME_LINE = re.compile(r"^\s*Total analysis time\b.*$", re.MULTILINE)
TIME      = re.compile(r"\s*Total analysis time \(seconds\) = (\S+)\s*")


@dataclass(frozen=True)
class Point:
    devices:           int
    cycles:            int
    seconds:           float
    seconds_per_cycle: float
    nodes:             int


@dataclass(frozen=True)
class Estimate:
    fingers:           int
    nodes:             int
    offset:            float
    slope:             float
    seconds_per_cycle: float
    cycles:            int
    cpu_minutes:       float
    wall_minutes:      float
    limit_minutes:     float
    margin_minutes:    float
    budget_minutes:    float
    budget_cycles:     int


# ------------------------------------------------------------------------------
# Measuring deck
# ------------------------------------------------------------------------------

def wired(name, drain, rest, nodes):
    """A device whose drain reaches its net through nodes wire segments, each loaded by a capacitor."""
    lines = []
    for segment in range(nodes):
        node = f"w{name}_{segment}"
        lines += [f"r{node} {drain} {node} {WIRE}", f"c{node} {node} 0 {NODE}"]
        drain = node
    return lines + [f"x{name} {drain} {rest}"]


def stage_slice(index, source, nodes):
    """Sampling switches, plate and reference switches, an amplifier and its bias."""
    a, b, out, bias = (f"{name}{index}" for name in ("a", "b", "o", "p"))
    devices = [
        (f"sn{index}", a,    f"phi1 {source} 0 sg13_hv_nmos {SWITCH}"),
        (f"sp{index}", a,    f"phi1b {source} vdd sg13_hv_pmos {SWITCH}"),
        (f"b{index}",  b,    f"phi1e vcm 0 sg13_hv_nmos {SWITCH}"),
        (f"r{index}",  a,    f"phi2 vref 0 sg13_hv_nmos {SWITCH}"),
        (f"a{index}",  out,  f"{b} 0 0 sg13_hv_nmos {ANALOG}"),
        (f"l{index}",  out,  f"{bias} vdd vdd sg13_hv_pmos {ANALOG}"),
        (f"d{index}",  bias, f"{bias} vdd vdd sg13_hv_pmos {ANALOG}"),
        (f"m{index}",  bias, f"nbias 0 0 sg13_hv_nmos {ANALOG}"),
    ]
    lines = [line for name, drain, rest in devices for line in wired(name, drain, rest, nodes)]
    lines += [f"cs{index} {a} {b} {SAMPLE}", f"cl{index} {out} 0 {LOAD}"]
    return lines + [f"c{net} {net} 0 {NET}" for net in (a, b, out, bias)]


def deck(devices, cycles, nodes=NODES):
    if devices < SLICE or devices % SLICE:
        raise BenchError(f"device count {devices} is not a positive multiple of {SLICE}")
    if cycles < 1:
        raise BenchError(f"cycle count {cycles} is below 1")
    if not isinstance(nodes, int) or nodes < 0:
        raise BenchError(f"wire nodes per device must be a whole number from 0, not {nodes}")
    library, section = kit.mos_library(kit.corner("tt"))
    period = PERIOD * 1e9
    width = period / 2 - 1.4
    lines = [
        f"simtime {devices} HV devices with {nodes} wire nodes each, {cycles} cycles",
        f".lib {library} {section}",
        "",
        f"vdd    vdd   0 {VDD}",
        "vcm    vcm   0 1.0",
        "vref   vref  0 2.3",
        "vnb    nbias 0 0.8",
        "vin    in    0 sin(1.65 0.5 2.1meg)",
        f"vphi1  phi1  0 pulse(0 {VDD} 0.5n 0.2n 0.2n {width:g}n {period:g}n)",
        f"vphi1e phi1e 0 pulse(0 {VDD} 0.5n 0.2n 0.2n {width - 0.5:g}n {period:g}n)",
        f"vphi1b phi1b 0 pulse({VDD} 0 0.5n 0.2n 0.2n {width:g}n {period:g}n)",
        f"vphi2  phi2  0 pulse(0 {VDD} {period / 2 + 0.5:g}n 0.2n 0.2n {width:g}n {period:g}n)",
        "",
    ]
    for index in range(devices // SLICE):
        lines += stage_slice(index, "in" if index == 0 else f"o{index - 1}", nodes)

    # rusage time prints the analysis time summed over the whole run. The
    # settling cycle is run alone first and again at the start of the second
    # run, so its time is taken off twice. rusage totalanalysis prints nothing
    # in ngspice-45 and must not be used.
    settle = SETTLE * period
    full = (SETTLE + cycles) * period
    lines += [
        "",
        ".control",
        "save o0",
        f"tran {STEP:g} {settle:g}n 0 {STEP:g}",
        "rusage time",
        f"tran {STEP:g} {full:g}n 0 {STEP:g}",
        "rusage time",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# ngspice times
# ------------------------------------------------------------------------------

def analysis_times(text, where, count=2):
    """The cumulative analysis times ngspice printed, exactly count of them."""
    lines = TIME_LINE.findall(text)
    if len(lines) != count:
        raise BenchError(f"{where}: {len(lines)} analysis time lines, {count} expected")
    times = []
    for line in lines:
        found = TIME.fullmatch(line)
        try:
            value = float(found[1]) if found else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value) or value < 0:
            raise BenchError(f"{where}: unreadable analysis time line {line.strip()!r}")
        times.append(value)
    if times != sorted(times):
        raise BenchError(f"{where}: analysis time runs backwards")
    return times


def cycle_seconds(text, where, cycles):
    settle, total = analysis_times(text, where)
    seconds = total - 2 * settle
    if not seconds > 0:
        raise BenchError(f"{where}: {cycles} cycles took no time after settling")
    return seconds


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def measure_one(folder, devices, cycles, nodes):
    where = Path(folder) / f"n{devices}"
    name = f"simtime_n{devices}"
    spice.run(where, name, deck(devices, cycles, nodes), (), osdi=kit.osdi_files(), timeout=HANG)
    log = where / f"{name}.out"
    seconds = cycle_seconds(log.read_text(), str(log), cycles)
    return Point(devices, cycles, seconds, seconds / cycles, nodes)


def measure(folder, sizes=(8, 32, 128), cycles=4, workers=2, nodes=NODES):
    if not sizes:
        raise BenchError("no device counts to measure")
    if len(set(sizes)) != len(sizes):
        raise BenchError("device counts repeat")
    if workers < 1:
        raise BenchError(f"worker count {workers} is below 1")
    for devices in sizes:
        deck(devices, cycles, nodes)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(lambda devices: measure_one(folder, devices, cycles, nodes), sizes))


# ------------------------------------------------------------------------------
# Fit and estimate
# ------------------------------------------------------------------------------
# PSP evaluation, which grows with the instance count, takes about nine tenths
# of the CPU time here, so seconds per cycle is fitted as a line in devices.

def fit(points):
    """Offset and slope of the least-squares line through seconds per cycle."""
    ordered = sorted(points, key=lambda point: (point.devices, point.seconds_per_cycle))
    if len({point.devices for point in ordered}) < 2:
        raise BenchError("a fit needs points at two device counts at least")
    if len({point.nodes for point in ordered}) != 1:
        raise BenchError("points were measured with different wire nodes per device")
    count = len(ordered)
    mean_x = math.fsum(point.devices for point in ordered) / count
    mean_y = math.fsum(point.seconds_per_cycle for point in ordered) / count
    spread = math.fsum((point.devices - mean_x) ** 2 for point in ordered)
    slope = math.fsum((point.devices - mean_x) * (point.seconds_per_cycle - mean_y) for point in ordered) / spread
    return mean_y - slope * mean_x, slope


def estimate(points, fingers=FINGERS, cycles=CYCLES, cores=CORES, limit_minutes=LIMIT, budget_minutes=BUDGET):
    for name, value in (("fingers", fingers), ("cycles", cycles), ("cores", cores),
                        ("limit_minutes", limit_minutes), ("budget_minutes", budget_minutes)):
        if not value > 0:
            raise BenchError(f"{name} must be positive, not {value}")
    offset, slope = fit(points)
    per_cycle = offset + slope * fingers
    if not per_cycle > 0:
        raise BenchError(f"fit gives {per_cycle:g} s per cycle at {fingers} fingers")
    cpu = cycles * per_cycle / 60
    wall = cpu / cores
    return Estimate(fingers, points[0].nodes, offset, slope, per_cycle, cycles, cpu, wall, limit_minutes,
                    limit_minutes - wall, budget_minutes, math.floor(budget_minutes * 60 / per_cycle))


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m alrune.design.simtime")
    parser.add_argument("--folder", default="build/simtime")
    parser.add_argument("--sizes", type=int, nargs="+", default=[8, 32, 128])
    parser.add_argument("--cycles", type=int, default=4)
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--nodes", type=int, default=NODES, help="wire nodes per device")
    parser.add_argument("--fingers", type=int, default=FINGERS)
    args = parser.parse_args(argv)

    try:
        points = measure(Path(args.folder), args.sizes, args.cycles, args.workers, args.nodes)
        result = estimate(points, args.fingers)
    except (BenchError, OSError) as error:
        print(f"simtime: FAIL {error}")
        return 1

    for point in points:
        print(f"n{point.devices}.seconds = {point.seconds:.4f}")
        print(f"n{point.devices}.seconds_per_cycle = {point.seconds_per_cycle:.4f}")
    for name, value in vars(result).items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
