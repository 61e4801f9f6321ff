# ==============================================================================
# scaling.py  Pipeline stage scaling and kT/C capacitor sizing
# ==============================================================================

import math
from dataclasses import dataclass, replace
from pathlib import Path

from alrune.compiler.description import DescriptionError, load
from alrune.design.kit import BOLTZMANN, ModelError, cap_density, cmim_coefficient
from alrune.design.kit import gain_tolerance as kit_tolerance

ROOT       = Path(__file__).resolve().parents[2]
CAP_ARRAY  = ROOT / "cells" / "cap_array.toml"
BITS       = 10
STAGES     = 8
STAGE_GAIN = 2
FULL_SCALE = 2.0
SIGMAS     = 3
SLACK      = 1e-9

# A sigma estimated from 40 Monte Carlo samples stays below 1.18 times the
# true sigma with 95 % probability, so the budget carries that factor.
SAMPLE_FACTOR = 1.18


@dataclass(frozen=True)
class Budget:
    share:             float = 0.69
    sampling_share_uv: float = 70.0
    floor_farad:       float = 0.1e-12
    scale:             float = 2.0

    def __post_init__(self):
        checks = (("share", 0 < self.share <= 1), ("sampling_share_uv", self.sampling_share_uv > 0),
                  ("floor_farad", self.floor_farad >= 0), ("scale", self.scale >= 1))
        bad = [name for name, good in checks if not good]
        if bad:
            raise ValueError(f"budget {', '.join(bad)} out of range")


@dataclass(frozen=True)
class Stage:
    stage:               int
    tolerance_pct:       float
    mismatch_farad:      float
    ktc_farad:           float
    chosen_farad:        float
    mismatch_pct:        float
    mismatch_budget_pct: float
    noise_uv:            float
    input_noise_uv:      float
    noise_budget_uv:     float
    cumulative_uv:       float


@dataclass(frozen=True)
class Plan:
    corner:          str
    kelvin:          float
    coefficient:     float
    drawn_density:   float
    density:         float
    unit_area:       float
    units:           int
    stages:          tuple
    sampling_uv:     float
    quantization_uv: float


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def ktc_noise_uv(c_farad, kelvin):
    """Differential rms of a fully differential sampler with c_farad per side."""
    return 1e6 * math.sqrt(2 * BOLTZMANN * kelvin / c_farad)


def ktc_limited_farad(kelvin, noise_uv):
    return 2 * BOLTZMANN * kelvin / (1e-6 * noise_uv) ** 2


def quantization_noise_uv(bits=BITS, full_scale=FULL_SCALE):
    return 1e6 * full_scale / 2 ** bits / math.sqrt(12)


# ------------------------------------------------------------------------------
# Mismatch
# ------------------------------------------------------------------------------

def gain_tolerance(stage):
    """The specification's stage-1 tolerance, doubled for every stage after it."""
    return kit_tolerance() * STAGE_GAIN ** (stage - 1)


def capacitor_sigma(capacitor_farad, coefficient, density):
    return coefficient / math.sqrt(capacitor_farad / density)


def gain_sigma(c_farad, coefficient, density):
    """Relative sigma of the differential gain 1 + C1/C2 with C1 = C2 = c_farad / 2."""
    ratio = math.sqrt(2) * capacitor_sigma(c_farad / 2, coefficient, density)
    return ratio / 2 / math.sqrt(2)


def mismatch_term(c_farad, coefficient, density):
    return SIGMAS * SAMPLE_FACTOR * gain_sigma(c_farad, coefficient, density)


def mismatch_limited_farad(stage, coefficient, density, share=Budget.share):
    # term falls as the root of C, so the term at 1 F gives the size directly
    return (mismatch_term(1.0, coefficient, density) / (share * gain_tolerance(stage))) ** 2


# ------------------------------------------------------------------------------
# Stages
# ------------------------------------------------------------------------------

def unit_size(description=CAP_ARRAY):
    """Unit area in um2 and units per capacitor of the stage-1 array."""
    try:
        cell = load(description)
    except DescriptionError as error:
        raise ModelError(f"bad description {error}") from None
    if cell.is_mos:
        raise ModelError(f"{description}: not a capacitor array")
    areas = {device.w * device.l for device in cell.devices.values() if not device.dummy}
    counts = set(cell.fingers().values())
    if len(areas) != 1 or len(counts) != 1:
        raise ModelError(f"{description}: capacitors differ in unit size or count")
    return areas.pop(), counts.pop()


def _budgets(stage, budget):
    mismatch = budget.share * gain_tolerance(stage)
    noise = budget.sampling_share_uv * math.sqrt(budget.scale ** (stage - 1)) / STAGE_GAIN ** (stage - 1)
    return mismatch, noise


def _limits(stage, kelvin, coefficient, drawn_density, density, budget):
    _, noise = _budgets(stage, budget)
    ktc = ktc_limited_farad(kelvin, noise * STAGE_GAIN ** (stage - 1)) * drawn_density / density
    return mismatch_limited_farad(stage, coefficient, drawn_density, budget.share), ktc


def evaluate(stage, c_farad, kelvin, coefficient, drawn_density, density, budget=Budget(), previous_uv=0.0):
    """Stage figures for a nominal c_farad per side, drawn at drawn_density and sampling at density."""
    mismatch_budget, noise_budget = _budgets(stage, budget)
    mismatch_farad, ktc_farad = _limits(stage, kelvin, coefficient, drawn_density, density, budget)
    noise = ktc_noise_uv(c_farad * density / drawn_density, kelvin)
    referred = noise / STAGE_GAIN ** (stage - 1)
    return Stage(
        stage               = stage,
        tolerance_pct       = 100 * gain_tolerance(stage),
        mismatch_farad      = mismatch_farad,
        ktc_farad           = ktc_farad,
        chosen_farad        = c_farad,
        mismatch_pct        = 100 * mismatch_term(c_farad, coefficient, drawn_density),
        mismatch_budget_pct = 100 * mismatch_budget,
        noise_uv            = noise,
        input_noise_uv      = referred,
        noise_budget_uv     = noise_budget,
        cumulative_uv       = math.hypot(previous_uv, referred),
    )


def _positive(value, what):
    if not (math.isfinite(value) and value > 0):
        raise ModelError(f"{what} is not a positive number: {value}")
    return value


def plan(entry, budget=Budget(), description=CAP_ARRAY, folder=None, mismatch_lib=None):
    """Capacitor of every stage at a corner, nominal values drawn at the typical density."""
    coefficient = _positive(cmim_coefficient(mismatch_lib), "cap_cmim mismatch coefficient")
    drawn_density = _positive(cap_density(replace(entry, cap="typ"), folder), "typical MIM density")
    density = _positive(cap_density(entry, folder), f"MIM density of cap_{entry.cap}")
    unit_area, _ = unit_size(description)
    facts = (entry.kelvin, coefficient, drawn_density, density)

    # Stage 1 is whole units for C1 and C2 each. The quotient is rounded
    # first to keep a value sitting on a unit from taking one more.
    first = max(*_limits(1, *facts, budget), budget.floor_farad)
    unit_farad = unit_area * drawn_density
    units = math.ceil(round(first / 2 / unit_farad, 9))
    first = 2 * units * unit_farad

    stages = []
    previous = 0.0
    for stage in range(1, STAGES + 1):
        scaled = first / budget.scale ** (stage - 1)
        chosen = max(scaled, budget.floor_farad, _limits(stage, *facts, budget)[0])
        row = evaluate(stage, chosen, *facts, budget, previous)
        stages.append(row)
        previous = row.cumulative_uv

    return Plan(
        corner          = entry.name,
        kelvin          = entry.kelvin,
        coefficient     = coefficient,
        drawn_density   = drawn_density,
        density         = density,
        unit_area       = unit_area,
        units           = units,
        stages          = tuple(stages),
        sampling_uv     = previous,
        quantization_uv = quantization_noise_uv(),
    )


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

def check_stage(row):
    """Failures of one stage against its mismatch share and noise budget."""
    if not isinstance(row, Stage):
        return [f"not a stage: {row!r}"]
    figures = (row.mismatch_pct, row.mismatch_budget_pct, row.input_noise_uv, row.noise_budget_uv)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) and value > 0 for value in figures):
        return [f"stage {row.stage}: figures missing or not positive, cannot be checked"]

    failures = []
    if row.mismatch_pct > row.mismatch_budget_pct * (1 + SLACK):
        failures.append(f"stage {row.stage}: mismatch 3-sigma term {row.mismatch_pct:.4f} % "
                        f"exceeds its share {row.mismatch_budget_pct:.4f} %")
    if row.input_noise_uv > row.noise_budget_uv * (1 + SLACK):
        failures.append(f"stage {row.stage}: input-referred kT/C noise {row.input_noise_uv:.2f} uV "
                        f"exceeds its budget {row.noise_budget_uv:.2f} uV")
    return failures


def check_plan(result):
    return [failure for row in result.stages for failure in check_stage(row)]
