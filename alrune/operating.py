# ==============================================================================
# operating.py  Saturation margins of the OTA from the ota_op bench
# ==============================================================================

import math
import re
from dataclasses import dataclass
from pathlib import Path

from alrune.spice import BenchError

SWINGS   = 3
OP_LINE  = re.compile(r"op\s+(\S+)\s+(\S+)\s+vds\s+(\S+)\s+vdsat\s+(\S+)")
FIGURE   = re.compile(r"(\w+)\s*=\s*(\S+)")
VOD_TOLERANCE = 1e-3


@dataclass(frozen=True)
class Margin:
    swing:  float
    device: str
    vds:    float
    vdsat:  float

    @property
    def headroom(self):
        return self.vds - self.vdsat


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{where}: {text} is not finite")
    return value


# ------------------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------------------

def read(path):
    """Figures and device lines of one run.log; every op line must parse."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no run log: {path}")
    figures, lines = {}, []
    for number, text in enumerate(path.read_text().splitlines(), 1):
        where = f"{path}:{number}"
        stripped = text.strip()
        if stripped.startswith("op ") or stripped == "op":
            found = OP_LINE.fullmatch(stripped)
            if not found:
                raise BenchError(f"{where}: unreadable device line '{stripped}'")
            index = int(_number(found[1], where))
            lines.append((index, found[2], _number(found[3], where), _number(found[4], where)))
        elif found := FIGURE.fullmatch(stripped):
            figures[found[1]] = found[2]
    return figures, lines


def margins(figures, lines, where="run.log"):
    """Every device at every swing, the output difference checked against its target."""
    swings = {}
    for index in range(1, SWINGS + 1):
        for name in (f"swing_{index}", f"vod_{index}"):
            if name not in figures:
                raise BenchError(f"{where}: no {name}")
        swing = _number(figures[f"swing_{index}"], where)
        vod = _number(figures[f"vod_{index}"], where)
        if abs(vod - 2 * swing) > VOD_TOLERANCE:
            raise BenchError(f"{where}: output difference {vod:.4f} V at swing {swing:g} V, not {2 * swing:g} V")
        swings[index] = swing

    found = []
    devices = {}
    for index, device, vds, vdsat in lines:
        if index not in swings:
            raise BenchError(f"{where}: device line of unknown swing {index}")
        found.append(Margin(swings[index], device, vds, vdsat))
        devices.setdefault(index, []).append(device)
    for index in swings:
        if not devices.get(index):
            raise BenchError(f"{where}: no device lines at swing {swings[index]:g} V")
        if sorted(devices[index]) != sorted(devices[1]):
            raise BenchError(f"{where}: the devices at swing {swings[index]:g} V differ from the first swing")
    return found


def smallest(found):
    """The margin with the least headroom, the first one on a tie."""
    if not found:
        raise BenchError("no device margins")
    return min(found, key=lambda margin: margin.headroom)


def supply_ma(figures, where="run.log"):
    """The largest supply current over the swings."""
    values = []
    for index in range(1, SWINGS + 1):
        name = f"supply_ma_{index}"
        if name not in figures:
            raise BenchError(f"{where}: no {name}")
        values.append(_number(figures[name], where))
    return max(values)
