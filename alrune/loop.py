# ==============================================================================
# loop.py  Loop gain from double-injection probe sweeps
# ==============================================================================

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from alrune.spice import BenchError, parse, read_columns

SCALE  = "frequency"
LOOPS  = ("dm", "cm")
SWINGS = (-0.5, 0.0, 0.5)
HOLDS  = (False, True)
RUNS   = (1, 2, 3, 4, 5, 6)
VCM    = 1.65
OCM    = 0.02

# A refresh case sits 7 to 12 mV below VCM. The holder's other solution has
# both outputs near VDDA, so a common mode this far off is that solution.
REFRESH_BAND = 0.1


@dataclass
class Loop:
    gain_db:    float
    ugf_hz:     float
    margin_deg: float


@dataclass
class Swing:
    swing:        float
    ota_gain_db:  float
    loop_gain_db: float
    beta:         float
    dm:           Loop
    cm:           Loop
    held:         bool = False


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def read_sweep(path):
    """Columns of an ngspice wrdata file, keyed by the names in its header row."""
    columns = read_columns(path, SCALE, "loop file")
    if not columns[SCALE][0] > 0:
        raise BenchError(f"{path}: frequencies are not positive and rising")
    return columns


def column(columns, name, where):
    if name not in columns:
        raise BenchError(f"{where}: no column {name}")
    return columns[name]


def phasor(columns, name, where):
    return column(columns, f"{name}_re", where) + 1j * column(columns, f"{name}_im", where)


def read_figures(path, names):
    """Figures that the deck echoed into its log as 'name = value'."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"log not found: {path}")
    return parse(path.read_text(), str(path), names)


# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------

def loop_gain(tv, ti):
    """Return ratio from the voltage- and current-injection ratios (Middlebrook)."""
    return (tv * ti - 1) / (tv + ti + 2)


def injection_ratios(columns, loop, where):
    """Tv = -vy/vx of the voltage run and Ti = iy/ix of the current run."""
    vx, vy = phasor(columns, f"{loop}_vx", where), phasor(columns, f"{loop}_vy", where)
    iy, ix = phasor(columns, f"{loop}_iy", where), phasor(columns, f"{loop}_ix", where)
    if np.any(vx == 0) or np.any(ix == 0):
        raise BenchError(f"{where}: {loop} probe sees zero on the network side")
    return -vy / vx, iy / ix


def feedback_factor(columns, where):
    """Network feedback factor at the first point, OTA input loading included."""
    vx = phasor(columns, "dm_vx", where)[0]
    vs = phasor(columns, "dm_vs", where)[0]
    if vx == 0:
        raise BenchError(f"{where}: dm_vx is zero at the first point")
    return abs(vs / vx)


def unity_crossing(frequency, gain, where="loop"):
    """Unity-gain frequency and phase margin, interpolated in log f and log |T|."""
    magnitude = np.abs(gain)
    if not np.all(np.isfinite(gain)) or np.any(magnitude == 0):
        raise BenchError(f"{where}: loop gain is not finite and non-zero everywhere")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) >= 90:
        raise BenchError(f"{where}: loop gain starts at {phase[0]:.1f} deg, so the feedback is not negative")
    if magnitude[0] <= 1:
        raise BenchError(f"{where}: loop gain is below unity at {frequency[0]:g} Hz")

    below = np.flatnonzero(magnitude <= 1)
    if below.size == 0:
        raise BenchError(f"{where}: loop gain stays above unity up to {frequency[-1]:g} Hz")
    i = below[0]
    # A sweep that comes back above unity is either a second crossing or a broken AC solve
    again = np.flatnonzero(magnitude[i:] > 1)
    if again.size:
        raise BenchError(f"{where}: loop gain crosses unity near {frequency[i]:g} Hz and is above it again at "
                         f"{frequency[i + again[0]]:g} Hz")
    fraction = -math.log(magnitude[i - 1]) / math.log(magnitude[i] / magnitude[i - 1])
    ugf = math.exp(math.log(frequency[i - 1]) + fraction * math.log(frequency[i] / frequency[i - 1]))
    margin = 180 + phase[i - 1] + fraction * (phase[i] - phase[i - 1])
    return ugf, margin


# ------------------------------------------------------------------------------
# One swing
# ------------------------------------------------------------------------------

def analyse_loop(columns, loop, where):
    gain = loop_gain(*injection_ratios(columns, loop, where))
    ugf, margin = unity_crossing(column(columns, SCALE, where), gain, f"{where} {loop}")
    return Loop(20 * math.log10(abs(gain[0])), ugf, margin)


def analyse(columns, swing, where, held=False):
    dm, cm = (analyse_loop(columns, loop, where) for loop in LOOPS)
    beta = feedback_factor(columns, where)
    if beta == 0:
        raise BenchError(f"{where}: no feedback to the summing nodes")
    return Swing(swing, dm.gain_db - 20 * math.log10(beta), dm.gain_db, beta, dm, cm, held)


def near(figures, names, target, tolerance):
    for name in names:
        error = figures[name] - target
        if not abs(error) < tolerance:
            raise BenchError(f"{name} is {figures[name]:g} V, {1e3 * error:.2f} mV from {target:g} V")


def check_operating_point(figures, index, tolerance=1e-3):
    """Both outputs at twice the swing, and both output common modes at VCM + OCM when held, near VCM else."""
    near(figures, (f"vod_{index}", f"cm_vod_{index}"), 2 * figures[f"swing_{index}"], tolerance)

    held = figures[f"held_{index}"]
    if held not in (0, 1):
        raise BenchError(f"held_{index} is {held:g}, not 0 or 1")
    if held:
        near(figures, (f"voc_{index}", f"cm_voc_{index}"), VCM + OCM, tolerance)
    else:
        near(figures, (f"voc_{index}", f"cm_voc_{index}"), VCM, REFRESH_BAND)


# ------------------------------------------------------------------------------
# Figures over the cases
# ------------------------------------------------------------------------------

def swing_label(swing):
    sign = "m" if swing < 0 else "p" if swing > 0 else ""
    return f"{sign}{round(abs(swing) * 100):03d}"


def case_label(swing, held=False):
    """m050 for a refresh-held case, cm20_m050 for the same swing at VCM + OCM."""
    label = swing_label(swing)
    return f"cm{round(OCM * 1000)}_{label}" if held else label


def lowest(swings, key):
    """The case with the smallest value of key, the first of equals."""
    if not swings:
        raise BenchError("no swings to pick from")
    return min(swings, key=key)


def figures(swings):
    labels = [case_label(point.swing, point.held) for point in swings]
    expected = [case_label(swing, held) for held in HOLDS for swing in SWINGS]
    if sorted(labels) != sorted(expected):
        raise BenchError(f"cases {', '.join(labels)} are not {', '.join(expected)}")

    weakest = lowest(swings, lambda point: point.ota_gain_db)
    values = {f"ota_gain_{case_label(point.swing, point.held)}_db": point.ota_gain_db for point in swings}
    values.update({
        "ota_gain_db":         weakest.ota_gain_db,
        "loop_gain_db":        weakest.loop_gain_db,
        "beta_dc":             weakest.beta,
        "dm_ugf_mhz":          lowest(swings, lambda point: point.dm.ugf_hz).dm.ugf_hz / 1e6,
        "phase_margin_deg":    lowest(swings, lambda point: point.dm.margin_deg).dm.margin_deg,
        "cm_gain_db":          lowest(swings, lambda point: point.cm.gain_db).cm.gain_db,
        "cm_ugf_mhz":          lowest(swings, lambda point: point.cm.ugf_hz).cm.ugf_hz / 1e6,
        "cm_phase_margin_deg": lowest(swings, lambda point: point.cm.margin_deg).cm.margin_deg,
    })
    return values


def describe(point):
    held = f" at VCM + {round(OCM * 1000)} mV" if point.held else ""
    return (f"swing {point.swing:g} V{held}: gain {point.ota_gain_db:.2f} dB, beta {point.beta:.4f}, "
            f"dm ugf {point.dm.ugf_hz / 1e6:.1f} MHz, pm {point.dm.margin_deg:.1f} deg, "
            f"cm ugf {point.cm.ugf_hz / 1e6:.1f} MHz, pm {point.cm.margin_deg:.1f} deg")


def measure(folder):
    """Every case of one loopgain run folder and the figures over them."""
    folder = Path(folder)
    names = [f"{name}_{index}" for index in RUNS for name in ("swing", "held", "vod", "voc", "cm_vod", "cm_voc")]
    log = read_figures(folder / "run.log", names)
    swings = []
    for index in RUNS:
        check_operating_point(log, index)
        path = folder / f"loop_{index}.txt"
        swings.append(analyse(read_sweep(path), log[f"swing_{index}"], str(path), bool(log[f"held_{index}"])))
    return swings, figures(swings)
