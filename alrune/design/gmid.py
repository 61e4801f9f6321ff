# ==============================================================================
# gmid.py  gm/Id tables of the HV devices by ngspice sweep
# ==============================================================================

import argparse
import csv
import io
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from alrune import spice
from alrune.design import kit
from alrune.spice import BenchError

TABLES  = Path(__file__).resolve().parent / "tables"
DEVICES = ("sg13_hv_nmos", "sg13_hv_pmos")
LENGTHS = {
    "sg13_hv_nmos": (0.45, 0.5, 0.6, 0.8, 1.0, 1.5, 2.0, 3.0),
    "sg13_hv_pmos": (0.4, 0.5, 0.6, 0.8, 1.0, 1.5, 2.0, 3.0),
}
WIDTH   = 10.0
FINGERS = 2
VDS     = 1.0
SWEEP   = (0.2, 2.5, 0.05)
TIMEOUT = 120

# op quantities per instance, in the order the deck writes them
QUANTITIES = ("ids", "gm", "gds", "cgg", "cgsol", "cgdol", "cdd", "cjd", "vth", "vdss", "sid")
COLUMNS    = ("l_um", "vgs_v", "id_ua_um", "gm_id", "gm_gds", "cgg_ff_um", "cdd_ff_um", "ft_ghz",
              "vth_v", "vdsat_v", "gamma")
GENERATOR  = "python -m alrune.design.gmid"


@dataclass(frozen=True)
class Point:
    """One bias of one length, per um of width where a density."""
    l_um:      float
    vgs_v:     float
    id_ua_um:  float
    gm_id:     float
    gm_gds:    float
    cgg_ff_um: float
    cdd_ff_um: float
    ft_ghz:    float
    vth_v:     float
    vdsat_v:   float
    gamma:     float


# ------------------------------------------------------------------------------
# Sweep deck
# ------------------------------------------------------------------------------

def _instance(device):
    return "nsg13_hv_nmos" if device == "sg13_hv_nmos" else "nsg13_hv_pmos"


def deck(device, corner, library):
    """One DC sweep of the gate with every length on its own drain source."""
    path, section = library
    start, stop, step = SWEEP
    nmos = device == "sg13_hv_nmos"
    lines = [f"gm/Id sweep {device} {corner.name}",
             f".lib {path} {section}",
             f".temp {corner.temp:g}",
             f"vdd s 0 {corner.vdd:g}" if not nmos else "vss s 0 0",
             f"vgate {'g s' if nmos else 's g'} {start}"]
    vectors = []
    for index, length in enumerate(LENGTHS[device]):
        drain = f"d{index}"
        lines.append(f"vd{index} {drain + ' s' if nmos else 's ' + drain} {VDS:g}")
        lines.append(f"xm{index} {drain} g s s {device} w={WIDTH:g}u l={length:g}u ng={FINGERS}")
        vectors += [f"@n.xm{index}.{_instance(device)}[{name}]" for name in QUANTITIES]
    lines += [".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "save " + " ".join(vectors),
              f"dc vgate {start} {stop} {step}",
              "wrdata sweep.txt " + " ".join(vectors),
              ".endc",
              ".end", ""]
    return "\n".join(lines)


def read_sweep(text, device, corner):
    """Table points from the wrdata columns of a sweep, every value finite."""
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if len(rows) < 2:
        raise BenchError(f"{device} {corner.name}: sweep output is empty")
    header, body = rows[0], rows[1:]
    lengths = LENGTHS[device]
    if len(header) != 1 + len(lengths) * len(QUANTITIES):
        raise BenchError(f"{device} {corner.name}: sweep output has {len(header)} columns")
    kelvin = corner.kelvin
    points = []
    for row in body:
        if len(row) != len(header):
            raise BenchError(f"{device} {corner.name}: short sweep row")
        values = spice.numbers(row, f"{device} {corner.name}", "sweep row")
        vgs = values[0]
        for index, length in enumerate(lengths):
            found = dict(zip(QUANTITIES, values[1 + index * len(QUANTITIES):1 + (index + 1) * len(QUANTITIES)]))
            points.append(_point(found, length, vgs, kelvin))
    return points


def _point(found, length, vgs, kelvin):
    current = abs(found["ids"])
    gm, gds = found["gm"], found["gds"]
    cgg = found["cgg"] + found["cgsol"] + found["cgdol"]
    cdd = found["cdd"] + found["cgdol"] + found["cjd"]
    if current <= 0 or gm <= 0 or gds <= 0 or cgg <= 0:
        raise BenchError(f"L {length} um at {vgs} V: non-positive current, gm, gds or Cgg")
    return Point(l_um=length, vgs_v=vgs, id_ua_um=current / WIDTH * 1e6, gm_id=gm / current, gm_gds=gm / gds,
                 cgg_ff_um=cgg / WIDTH * 1e15, cdd_ff_um=cdd / WIDTH * 1e15,
                 ft_ghz=gm / (2 * math.pi * cgg) / 1e9, vth_v=abs(found["vth"]), vdsat_v=abs(found["vdss"]),
                 gamma=found["sid"] / (4 * kit.BOLTZMANN * kelvin * gm))


# ------------------------------------------------------------------------------
# Table files
# ------------------------------------------------------------------------------

def table_path(device, corner_name, folder=TABLES):
    return Path(folder) / f"{device}_{corner_name}.csv"


def write_view(path, comments, columns, rows):
    """A committed CSV view under its comment lines, numbers to five digits."""
    out = io.StringIO()
    out.writelines(f"# {line}\n" for line in comments)
    writer = csv.writer(out, lineterminator="\n")
    writer.writerow(columns)
    for row in rows:
        writer.writerow([f"{value:.5g}" if isinstance(value, float) else value for value in row])
    Path(path).write_text(out.getvalue())


def write_table(path, device, corner, points):
    comments = (f"{Path(path).name}  gm/Id table of {device} at {corner.name}",
                f"generated by {GENERATOR}; W {WIDTH:g} um in {FINGERS} fingers, |VDS| {VDS:g} V, VSB 0,"
                f" {corner.temp:g} C, densities per um of W")
    write_view(path, comments, COLUMNS, [[float(getattr(point, name)) for name in COLUMNS] for point in points])


@dataclass
class Table:
    device: str
    corner: str
    points: list

    def lengths(self):
        return sorted({point.l_um for point in self.points})

    def curve(self, length):
        chosen = [point for point in self.points if math.isclose(point.l_um, length, abs_tol=1e-6)]
        if not chosen:
            raise BenchError(f"{self.device} {self.corner}: no L {length} um in the table "
                             f"(lengths {', '.join(f'{value:g}' for value in self.lengths())})")
        return sorted(chosen, key=lambda point: point.vgs_v)

    def at(self, length, gm_id):
        """A point interpolated in gm/Id on the strong side of the gm/Id peak."""
        curve = self.curve(length)
        peak = max(range(len(curve)), key=lambda index: curve[index].gm_id)
        strong = curve[peak:]
        if not strong[-1].gm_id <= gm_id <= strong[0].gm_id:
            raise BenchError(f"{self.device} {self.corner} L {length} um: gm/Id {gm_id:g} outside "
                             f"{strong[-1].gm_id:.3g} to {strong[0].gm_id:.3g}")
        for low, high in zip(strong, strong[1:]):
            if high.gm_id <= gm_id <= low.gm_id:
                share = 0.0 if low.gm_id == high.gm_id else (low.gm_id - gm_id) / (low.gm_id - high.gm_id)
                return Point(**{name: getattr(low, name) + share * (getattr(high, name) - getattr(low, name))
                                for name in COLUMNS})
        raise BenchError(f"{self.device} {self.corner} L {length} um: gm/Id {gm_id:g} not bracketed")


def at_density(table, length, id_ua_um):
    """A point interpolated in current density, which rises with the gate voltage."""
    curve = table.curve(length)
    if not curve[0].id_ua_um <= id_ua_um <= curve[-1].id_ua_um:
        raise BenchError(f"{table.device} {table.corner} L {length} um: {id_ua_um:g} uA/um outside the sweep")
    for low, high in zip(curve, curve[1:]):
        if low.id_ua_um <= id_ua_um <= high.id_ua_um:
            share = 0.0 if low.id_ua_um == high.id_ua_um else (id_ua_um - low.id_ua_um) / (high.id_ua_um - low.id_ua_um)
            return Point(**{name: getattr(low, name) + share * (getattr(high, name) - getattr(low, name))
                            for name in COLUMNS})
    raise BenchError(f"{table.device} {table.corner} L {length} um: {id_ua_um:g} uA/um not bracketed")


def load(device, corner_name, folder=TABLES):
    path = table_path(device, corner_name, folder)
    if not path.is_file():
        raise BenchError(f"gm/Id table not found: {path} (make gmid-tables)")
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    reader = csv.reader(lines)
    try:
        header = next(reader)
    except StopIteration:
        raise BenchError(f"{path}: empty table") from None
    if tuple(header) != COLUMNS:
        raise BenchError(f"{path}: columns are not {', '.join(COLUMNS)}")
    points = []
    for number, row in enumerate(reader, 2):
        try:
            values = [float(value) for value in row]
        except ValueError:
            raise BenchError(f"{path}: unreadable row {number}") from None
        if len(values) != len(COLUMNS) or not all(math.isfinite(value) for value in values):
            raise BenchError(f"{path}: bad row {number}")
        points.append(Point(*values))
    if not points:
        raise BenchError(f"{path}: no rows")
    return Table(device, corner_name, points)


# ------------------------------------------------------------------------------
# Generation
# ------------------------------------------------------------------------------

def sweep(folder, device, corner):
    """One ngspice run in its own folder, its points returned."""
    library = kit.mos_library(corner)
    where = Path(folder) / f"{device}_{corner.name}"
    spice.run(where, "sweep", deck(device, corner, library), (), kit.osdi_files(), TIMEOUT)
    output = where / "sweep.txt"
    if not output.is_file():
        raise BenchError(f"ngspice wrote no {output}")
    return read_sweep(output.read_text(), device, corner)


def generate(folder, tables=TABLES, workers=2):
    jobs = [(device, corner) for corner in kit.corners() for device in DEVICES]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(lambda job: sweep(folder, *job), jobs))
    Path(tables).mkdir(parents=True, exist_ok=True)
    for (device, corner), points in zip(jobs, results):
        write_table(table_path(device, corner.name, tables), device, corner, points)
    return [table_path(device, corner.name, tables) for device, corner in jobs]


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("--folder", default="build/gmid")
    parser.add_argument("--tables", default=str(TABLES))
    parser.add_argument("--workers", type=int, default=2)
    args = parser.parse_args(argv)
    try:
        written = generate(Path(args.folder), Path(args.tables), args.workers)
    except (BenchError, OSError) as error:
        print(f"gmid: FAIL {error}")
        return 1
    for path in written:
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
