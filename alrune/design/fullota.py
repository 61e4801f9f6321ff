# ==============================================================================
# fullota.py  Full OTA sizes, netlist and loop benches for the study
# ==============================================================================

import dataclasses
import math
from pathlib import Path

from alrune import loop, operating, spice
from alrune.compiler.description import DRAWING_GRID, load
from alrune.compiler.netlister import netlist
from alrune.design import gmid, kit
from alrune.devices.geometry import nm
from alrune.devices.mos import RowError as ContactError
from alrune.devices.mos import contact_rows
from alrune.spice import BenchError

ROOT     = Path(__file__).resolve().parents[2]
OTA      = ROOT / "cells" / "ota.toml"
AMP      = ROOT / "cells" / "ota_amp.toml"
LOOPGAIN = ROOT / "benches" / "loopgain.sp"
OTA_OP   = ROOT / "benches" / "ota_op.sp"
TIMEOUT  = 300

FINGER_MAX = 10.0
IBIAS_UA   = 20.0
FEED_GAIN  = 1.05

# study widths are rounded to 0.01 um, finger widths drawn on DRAWING_GRID
WIDTH_ROUNDING = 0.005

# Each cascode bias diode has its gate this far beyond the gate of the cascode
# it biases, at no body bias, which leaves the sources and sinks about 0.2 V
# above their saturation voltage at ss_hot.
PCAS_LIFT_V = 0.80
NCAS_LIFT_V = 0.635


MAIN = {
    "MIP": "input",  "MIN": "input",  "MQP": "icascode", "MQN": "icascode", "MT": "tail",
    "MSP": "source", "MSN": "source", "MCP": "pcascode", "MCN": "pcascode",
    "MNP": "ncascode", "MNN": "ncascode", "MKP": "sink", "MKN": "sink",
}
SINK_FINGERS   = ("MB1", "MB2", "MB4")
SOURCE_FINGERS = ("MB3", "MB6", "MB8")


class RowError(BenchError):
    """A size that the drawn rows of its cell cannot hold."""


@dataclasses.dataclass(frozen=True)
class Size:
    device: str
    w:      float
    l:      float
    ng:     int


# VBQ, the gate of the input cascodes, sits one diode above VBN2
VBQ_DIODE = Size("sg13_hv_nmos", 20.0, 1.0, 2)


# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------

def _split(branch, feed_ua):
    """Main device and bias device as whole fingers of one width."""
    ratio = branch.current_ua / feed_ua
    bias_fingers = math.ceil(branch.w_um / (FINGER_MAX * ratio))
    fingers = round(ratio * bias_fingers)
    finger = round(branch.w_um / fingers, 2)
    return (Size(branch.device, round(finger * fingers, 2), branch.l_um, fingers),
            Size(branch.device, round(finger * bias_fingers, 2), branch.l_um, bias_fingers))


def density_at(table, length, vgs):
    """Current density at a gate voltage, interpolated along the table's curve."""
    curve = table.curve(length)
    for low, high in zip(curve, curve[1:]):
        if low.vgs_v <= vgs <= high.vgs_v:
            share = (vgs - low.vgs_v) / (high.vgs_v - low.vgs_v)
            return low.id_ua_um + share * (high.id_ua_um - low.id_ua_um)
    raise BenchError(f"{table.device} {table.corner} L {length} um: {vgs:.3f} V outside the sweep")


def _diode(branch, lift, corner):
    """Cascode bias diode whose gate sits lift volts beyond the cascode's."""
    table = gmid.load(branch.device, corner)
    density = density_at(table, branch.l_um, table.at(branch.l_um, branch.gm_id).vgs_v + lift)
    width = round(IBIAS_UA * FEED_GAIN / density, 2)
    return Size(branch.device, width, branch.l_um, max(1, math.ceil(width / FINGER_MAX)))


def amp_sizes(branches, corner="ss_hot"):
    """Every MOS instance of ota_amp from the sized branches."""
    sink, sink_bias = _split(branches["sink"], IBIAS_UA)
    source, source_bias = _split(branches["source"], IBIAS_UA * FEED_GAIN)
    tail = branches["tail"]
    tail_finger = round(tail.w_um / tail.ng, 2)
    tail_fingers = max(1, round(tail.ng * IBIAS_UA * FEED_GAIN / tail.current_ua))

    sizes = {}
    for name, branch in MAIN.items():
        chosen = branches[branch]
        sizes[name] = Size(chosen.device, chosen.w_um, chosen.l_um, chosen.ng)
    sizes.update({name: sink for name in ("MKP", "MKN")})
    sizes.update({name: source for name in ("MSP", "MSN")})
    sizes.update({name: sink_bias for name in SINK_FINGERS})
    sizes.update({name: source_bias for name in SOURCE_FINGERS})
    sizes["MB5"] = _diode(branches["pcascode"], PCAS_LIFT_V, corner)
    sizes["MB7"] = _diode(branches["ncascode"], NCAS_LIFT_V, corner)
    sizes["MB9"] = Size(tail.device, round(tail_finger * tail_fingers, 2), tail.l_um, tail_fingers)
    sizes["MB10"] = VBQ_DIODE
    return sizes


def _grid_cells(block, count=1, found=None):
    """Every MOS grid cell below a block with the number of its instances."""
    found = {} if found is None else found
    for instance in block.instances:
        cell = instance.cell
        if cell is None:
            continue
        if cell.is_block:
            _grid_cells(cell, count, found)
        elif cell.is_mos:
            found[cell.name] = (cell, found.get(cell.name, (cell, 0))[1] + count)
    return list(found.values())


def _drawn_fingers(cells):
    """Fingers of every device over all instances of its cells."""
    totals = {}
    for cell, count in cells:
        for name, fingers in cell.fingers().items():
            totals[name] = totals.get(name, 0) + fingers * count
    return totals


def drawn_sizes(path=AMP):
    """MOS sizes of the drawn ota_amp, summed over its grid cells."""
    cells = _grid_cells(load(path))
    widths, kinds = {}, {}
    for cell, count in cells:
        for name, fingers in cell.fingers().items():
            kind = (cell.unit_device, cell.unit_l)
            if kinds.setdefault(name, kind) != kind:
                raise BenchError(f"{name} is drawn as {kinds[name][0]} L {kinds[name][1]:g} um and as "
                                 f"{kind[0]} L {kind[1]:g} um in {cell.name}")
            widths[name] = widths.get(name, 0.0) + cell.unit_w * fingers * count
    totals = _drawn_fingers(cells)
    return {name: Size(kind, round(widths[name], 2), length, totals[name])
            for name, (kind, length) in kinds.items()}


def drawn_devices(path=OTA):
    """Fingers of the drawn block, dummies included, as extraction finds them."""
    total = 0
    for cell, count in _grid_cells(load(path)):
        total += count * sum(len(list(cell.sites(grid))) for grid in cell.grids)
    return total


def on_rows(sizes, path=AMP):
    """The sizes spread over the drawn finger counts, each finger on the drawing grid.

    Width and length are kept and the finger count is the drawn one, because the rows hold
    the matched patterns. A width then moves by at most half a grid step a finger.
    """
    cells = _grid_cells(load(path))
    totals = _drawn_fingers(cells)
    missing = sorted(set(sizes) - set(totals))
    if missing:
        raise BenchError(f"{', '.join(missing)} not drawn in {Path(path).stem}")

    placed, refused = {}, []
    for name, size in sizes.items():
        fingers = totals[name]
        finger = round(round(size.w / fingers / DRAWING_GRID) * DRAWING_GRID, 3)
        if finger > FINGER_MAX + 1e-9:
            refused.append(f"{name} {size.w:g} um needs {size.w / fingers:.2f} um fingers on its {fingers}, "
                           f"above {FINGER_MAX:g} um")
            continue
        try:
            contact_rows(nm(finger))
        except ContactError:
            refused.append(f"{name} {size.w:g} um needs {finger:g} um fingers on its {fingers}, too narrow "
                           "for a contact")
            continue
        placed[name] = Size(size.device, round(finger * fingers, 3), size.l, fingers)

    # the devices of one cell share its unit
    for cell, _ in cells:
        units = {name: (round(placed[name].w / placed[name].ng, 3), placed[name].l)
                 for name in cell.fingers() if name in placed}
        if len(set(units.values())) > 1:
            asked = ", ".join(f"{name} {w:g}/{l:g}" for name, (w, l) in units.items())
            refused.append(f"the devices of {cell.name} share one finger and cannot be {asked} um")
    if refused:
        raise RowError("; ".join(refused))
    return placed


def differences(expected, drawn):
    """Instances whose drawn size is not the study's, each as a line."""
    lines = []
    for name in sorted(set(expected) | set(drawn)):
        if name not in drawn:
            lines.append(f"{name}: not drawn")
        elif name not in expected:
            lines.append(f"{name}: drawn but not sized by the study")
        else:
            want, have = expected[name], drawn[name]
            if (want.device, want.ng) != (have.device, have.ng) or not (
                    math.isclose(want.w, have.w, abs_tol=1e-6) and math.isclose(want.l, have.l, abs_tol=1e-6)):
                lines.append(f"{name}: drawn {have.w:g}/{have.l:g} ng {have.ng}, "
                             f"sized {want.w:g}/{want.l:g} ng {want.ng}")
    return lines


# ------------------------------------------------------------------------------
# Netlist with other sizes
# ------------------------------------------------------------------------------

def _finger(name, size, drawn, fingers):
    """Finger width of a sized device on the drawing grid."""
    if size.device != drawn:
        raise BenchError(f"{name} is a {drawn}, not a {size.device}")
    if size.ng != fingers:
        raise BenchError(f"{name} is drawn in {fingers} fingers, and its rows cannot hold {size.ng}")
    finger = round(round(size.w / size.ng / DRAWING_GRID) * DRAWING_GRID, 3)
    if abs(finger * size.ng - size.w) > WIDTH_ROUNDING + 1e-9:
        raise BenchError(f"{name}: {size.w:g} um in {size.ng} fingers is no whole number of "
                         f"{DRAWING_GRID:g} um per finger")
    return finger


def ota_netlist(sizes, path=OTA):
    """The drawn ota block with the amplifier's MOS sizes replaced."""
    block = load(path)
    amp = next((cell for cell in block.cells() if cell.name == "ota_amp"), None)
    if amp is None:
        raise BenchError(f"{path} has no ota_amp")
    cells = _grid_cells(amp)
    totals = _drawn_fingers(cells)
    missing = sorted(set(sizes) - set(totals))
    if missing:
        raise BenchError(f"{', '.join(missing)} not drawn in ota_amp")

    # every device of a cell shares its unit, and one not sized keeps the drawn one
    for cell, _ in cells:
        units = {}
        for name in cell.fingers():
            if name in sizes:
                size = sizes[name]
                units[name] = (_finger(name, size, cell.unit_device, totals[name]), size.l)
            else:
                units[name] = (cell.unit_w, cell.unit_l)
        if len({(round(w / DRAWING_GRID), round(l, 6)) for w, l in units.values()}) > 1:
            asked = ", ".join(f"{name} {w:g}/{l:g}" for name, (w, l) in units.items())
            raise BenchError(f"the devices of {cell.name} share one finger and cannot be {asked} um")

        cell.unit_w, cell.unit_l = next(iter(units.values()))
        for device in cell.devices.values():
            device.w, device.l = cell.unit_w, cell.unit_l
    return netlist(block, "alrune.design.fullota with the study's sizes")


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

def deck(bench, corner):
    """A bench deck with the header that signoff puts in front of it."""
    lines = Path(bench).read_text().splitlines()
    mos, mos_section = kit.mos_library(corner)
    cap, cap_section = kit.cap_library(corner)
    header = [f".lib {mos} {mos_section}", f".lib {cap} {cap_section}", f".temp {corner.temp:g}",
              f".param vdd={corner.vdd:g}", ".include cells.spice"]
    return "\n".join(lines[:1] + header + lines[1:]) + "\n"


def _run(folder, bench, corner, text, names):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(text)
    values = spice.run(folder, "run", deck(bench, corner), names, kit.osdi_files(), TIMEOUT)
    log = folder / "run.out"
    log.replace(folder / "run.log")
    return values


def by_case(points):
    """Figures of each loopgain case, the held ones apart from the refresh ones."""
    return {loop.case_label(point.swing, point.held): dataclasses.asdict(point) for point in points}


def evaluate(folder, corner, sizes):
    """Loop figures and saturation margin of the full OTA at one corner."""
    folder = Path(folder)
    text = ota_netlist(sizes)
    swings = tuple(f"{name}_{index}" for index in (1, 2, 3) for name in ("swing", "vod"))
    _run(folder / "loopgain", LOOPGAIN, corner, text, swings)
    points, figures = loop.measure(folder / "loopgain")
    figures["swings"] = by_case(points)
    _run(folder / "ota_op", OTA_OP, corner, text, swings)
    found, lines = operating.read(folder / "ota_op" / "run.log")
    worst = operating.smallest(operating.margins(found, lines))
    figures.update(headroom_v=worst.headroom, headroom_device=worst.device,
                   supply_ma=operating.supply_ma(found))
    return figures
