# ==============================================================================
# clocked.py  Common mode, kick and settling of the clocked OTA
# ==============================================================================

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from alrune.spice import BenchError, parse, read_columns

VCM        = 1.65
GAP        = (25.0e-9, 26.0e-9)
PHI2_START = 26.0e-9
AT_20NS    = 46.0e-9
PHI2_END   = 48.9e-9
BAND       = 5e-4
CONVERGED  = 0.1e-3
FOLLOWS    = 0.05

# residue and input common-mode shift of each segment, as the deck holds them
SEGMENTS   = ((1.0, 0.0), (-1.0, 0.0), (0.48, 0.0), (-0.48, 0.0), (-0.48, 0.05))
RESIDUES   = 4

SCHEDULE   = ("clocked_period_ns", "clocked_first", "clocked_hold", "clocked_segments", "clocked_cycles")
TIME       = re.compile(r"^\s*Total analysis time \(seconds\)\s*=\s*(\S+)\s*$", re.MULTILINE)


@dataclass
class Schedule:
    period:   float
    first:    int
    hold:     int
    segments: int
    seconds:  float

    @property
    def cycles(self):
        return self.first + (self.segments - 1) * self.hold


@dataclass
class Segment:
    ends:        np.ndarray
    residue:     float
    shift:       float
    cycles:      int
    converged:   int | None
    last_change: float
    cm_end:      float
    cm_20ns:     float
    kick:        float
    dm_end:      float
    step:        float
    slew:        float
    settle:      float


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def read_schedule(log):
    """Period, cycle counts and analysis time that the deck echoed, checked against each other."""
    log = Path(log)
    if not log.is_file():
        raise BenchError(f"log not found: {log}")
    text = log.read_text()
    figures = parse(text, str(log), SCHEDULE)
    period = figures["clocked_period_ns"] * 1e-9
    counts = [figures[name] for name in SCHEDULE[1:]]
    if not period > 0 or any(count != round(count) or count < 1 for count in counts) or min(counts[:2]) < 2:
        raise BenchError(f"{log}: schedule {', '.join(f'{value:g}' for value in figures.values())} is not a period "
                         f"and whole cycle counts of two or more")
    first, hold, segments, cycles = (int(count) for count in counts)
    if segments > len(SEGMENTS):
        raise BenchError(f"{log}: {segments} segments, the deck holds {len(SEGMENTS)}")
    if cycles != first + (segments - 1) * hold:
        raise BenchError(f"{log}: {cycles} cycles is not {first} + {segments - 1} x {hold}")

    found = TIME.findall(text)
    if not found:
        raise BenchError(f"{log}: ngspice printed no total analysis time")
    try:
        seconds = float(found[-1])
    except ValueError:
        raise BenchError(f"{log}: analysis time {found[-1]!r} is not a number") from None
    return Schedule(period, first, hold, segments, seconds)


def read_record(path, period, cycles):
    """Time and both outputs, covering every cycle of the schedule."""
    columns = read_columns(path, "time", "clocked record", repeats=True)
    missing = [name for name in ("vop", "von") if name not in columns]
    if missing:
        raise BenchError(f"{path}: no column {', '.join(missing)}")
    time = columns["time"]
    if time[-1] < cycles * period - 1e-12:
        raise BenchError(f"{path}: the record ends at {time[-1] * 1e9:.3f} ns, before cycle {cycles} ends at "
                         f"{cycles * period * 1e9:.3f} ns")
    return time, columns["vop"], columns["von"]


# ------------------------------------------------------------------------------
# One cycle
# ------------------------------------------------------------------------------

def common_mode(time, vop, von, at):
    return (np.interp(at, time, vop) + np.interp(at, time, von)) / 2 - VCM


def differential(time, vop, von, at):
    return np.interp(at, time, vop) - np.interp(at, time, von)


def window(time, start, end):
    """Sample times inside a window, with both ends added."""
    inside = time[(time > start) & (time < end)]
    return np.concatenate(([start], inside, [end]))


def kick(time, vop, von, start):
    """Largest differential move in the gap before PHI2, signed."""
    times = window(time, start + GAP[0], start + GAP[1])
    moves = differential(time, vop, von, times) - differential(time, vop, von, times[0])
    return float(moves[np.argmax(np.abs(moves))])


def settling(time, vop, von, start):
    """Time from the start of PHI2 until the output stays within the band of its final value."""
    times = window(time, start + PHI2_START, start + PHI2_END)
    values = differential(time, vop, von, times)
    final = values[-1]
    band = BAND * abs(final)
    if band == 0:
        raise BenchError(f"cycle at {start * 1e9:.1f} ns ends PHI2 at zero, so it has no band to settle in")
    outside = np.flatnonzero(np.abs(values - final) > band)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    before, after = abs(values[last] - final), abs(values[last + 1] - final)
    fraction = (before - band) / (before - after)
    return float(times[last] + fraction * (times[last + 1] - times[last]) - (start + PHI2_START))


def slew_rate(time, vop, von, start, low=0.2, high=0.6):
    """Mean rate of the differential output between 20 and 60 % of its way through PHI2.

    The window leaves out the charge-sharing jump at the PHI2 edge and the
    final linear settling. On a single pole without slewing it reads 0.58 of
    the step over tau.
    """
    times = window(time, start + PHI2_START, start + PHI2_END)
    values = differential(time, vop, von, times)
    span = values[-1] - values[0]
    if span == 0:
        raise BenchError(f"cycle at {start * 1e9:.1f} ns does not move in PHI2")
    travel = (values - values[0]) / span
    crossings = []
    for level in (low, high):
        above = np.flatnonzero(travel >= level)
        if above.size == 0 or above[0] == 0:
            raise BenchError(f"cycle at {start * 1e9:.1f} ns never crosses {level:.0%} of its step from below")
        i = above[0]
        fraction = (level - travel[i - 1]) / (travel[i] - travel[i - 1])
        crossings.append(times[i - 1] + fraction * (times[i] - times[i - 1]))
    return float((high - low) * abs(span) / (crossings[1] - crossings[0]))


def single_pole(ugf_hz, step, slope, final):
    """Slewing and linear settling time of a single-pole loop that slews at the given rate.

    The loop slews while the step asks for more than slope, and the last
    slope x tau of the step then settles linearly into the band.
    """
    if not (ugf_hz > 0 and slope > 0 and step != 0 and final != 0):
        raise BenchError(f"no single-pole estimate for ugf {ugf_hz:g} Hz, step {step:g} V, slope {slope:g} V/s, "
                         f"final {final:g} V")
    tau = 1 / (2 * np.pi * ugf_hz)
    linear = min(abs(step), slope * tau)
    slewing = (abs(step) - linear) / slope
    return slewing, tau * np.log(linear / (BAND * abs(final)))


# ------------------------------------------------------------------------------
# Segments
# ------------------------------------------------------------------------------

def segment(time, vop, von, period, first_cycle, cycles, residue, shift):
    """One held residue: its end-of-PHI2 common mode cycle by cycle, and its figures in the last cycle."""
    starts = (first_cycle + np.arange(cycles)) * period
    ends = common_mode(time, vop, von, starts + PHI2_END)
    changes = np.abs(np.diff(ends))
    settled = np.flatnonzero(changes < CONVERGED)
    last = starts[-1]
    return Segment(
        ends=ends,
        residue=residue, shift=shift, cycles=cycles,
        converged=int(settled[0]) + 2 if settled.size else None,
        last_change=float(changes[-1]),
        cm_end=float(ends[-1]),
        cm_20ns=float(common_mode(time, vop, von, last + AT_20NS)),
        kick=kick(time, vop, von, last),
        dm_end=float(differential(time, vop, von, last + PHI2_END)),
        settle=settling(time, vop, von, last),
        step=float(differential(time, vop, von, last + PHI2_END) - differential(time, vop, von, last + PHI2_START)),
        slew=slew_rate(time, vop, von, last),
    )


def segments(time, vop, von, schedule):
    found, cycle = [], 0
    for index, (residue, shift) in enumerate(SEGMENTS[:schedule.segments]):
        count = schedule.first if index == 0 else schedule.hold
        found.append(segment(time, vop, von, schedule.period, cycle, count, residue, shift))
        cycle += count
    return found


def read_segments(folder):
    """Schedule and segments of a run folder, converged or not."""
    folder = Path(folder)
    schedule = read_schedule(folder / "run.log")
    time, vop, von = read_record(folder / "clocked.txt", schedule.period, schedule.cycles)
    return schedule, segments(time, vop, von, schedule)


def largest(values, key=abs):
    """The value of greatest key, the first of equals."""
    if not values:
        raise BenchError("no values to pick from")
    return max(values, key=key)


def check_converged(found):
    worst = largest(found, key=lambda part: part.last_change)
    if not worst.last_change < CONVERGED:
        raise BenchError(f"the common mode at the end of PHI2 still moved {worst.last_change * 1e3:.4f} mV in the last "
                         f"of {worst.cycles} cycles of residue {worst.residue:+g} V (shift {worst.shift * 1e3:g} mV), "
                         f"over the {CONVERGED * 1e3:g} mV that a converged reading allows")
    return worst.last_change


def check_follows(found):
    """Each segment must end PHI2 near its residue, or the record is not of this schedule."""
    for part in found:
        if abs(part.dm_end - part.residue) > FOLLOWS * abs(part.residue):
            raise BenchError(f"the segment of residue {part.residue:+g} V ends PHI2 at {part.dm_end:+.4f} V, more than "
                             f"{FOLLOWS:.0%} away, so the record does not follow the schedule")


def label(part):
    sign = "m" if part.residue < 0 else "p"
    return f"{sign}{round(abs(part.residue) * 100):03d}"


def figures(found):
    """Figures over the four residues, and the shift of the last residue for the common-mode step."""
    if len(found) != len(SEGMENTS):
        raise BenchError(f"{len(found)} segments, the schedule has {len(SEGMENTS)}")
    check_follows(found)
    last_change = check_converged(found)
    residues, step = found[:RESIDUES], found[RESIDUES]
    before = found[RESIDUES - 1]
    values = {f"cm_end_{label(part)}_mv": part.cm_end * 1e3 for part in residues}
    shift = (step.dm_end - before.dm_end) * 1e6
    values.update({
        "cm_end_mv":          abs(largest([part.cm_end for part in residues])) * 1e3,
        "cm_spread_mv":       (max(part.cm_end for part in residues) - min(part.cm_end for part in residues)) * 1e3,
        "cm_20ns_mv":         abs(largest([part.cm_20ns for part in residues])) * 1e3,
        "kick_mv":            abs(largest([part.kick for part in residues])) * 1e3,
        "cm_to_dm_uv":        abs(shift),
        "cm_to_dm_signed_uv": shift,
        "settle_ns":          largest([part.settle for part in residues]) * 1e9,
        "last_change_mv":     last_change * 1e3,
    })
    return values


def describe(part):
    converged = f"converged in {part.converged}" if part.converged else "not converged"
    return (f"residue {part.residue:+g} V shift {part.shift * 1e3:g} mV: {converged} of {part.cycles} cycles, "
            f"last change {part.last_change * 1e3:.4f} mV, cm end {part.cm_end * 1e3:.3f} mV, "
            f"cm 20 ns {part.cm_20ns * 1e3:.3f} mV, kick {part.kick * 1e3:.3f} mV, "
            f"dm end {part.dm_end:.6f} V, settle {part.settle * 1e9:.3f} ns, slew {part.slew * 1e-9:.3f} V/ns")


def measure(folder):
    """Segments and figures of one ota_clocked run folder, with seconds per cycle."""
    schedule, found = read_segments(folder)
    if schedule.segments != len(SEGMENTS):
        raise BenchError(f"{folder}: {schedule.segments} segments run, the figures need all {len(SEGMENTS)}")
    values = figures(found)
    values["seconds_per_cycle"] = schedule.seconds / schedule.cycles
    return found, values
