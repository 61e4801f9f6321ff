# ==============================================================================
# stage1.py  Stage-1 sizing, settling, loops, PSRR and budgets
# ==============================================================================

import itertools
import math
from dataclasses import dataclass, field
from pathlib import Path

from alrune import spice
from alrune.design import gmid, halfcircuit, kit, scaling
from alrune.design.halfcircuit import Branch
from alrune.spice import BenchError

NMOS = "sg13_hv_nmos"
PMOS = "sg13_hv_pmos"

SIZING_CORNER = "ss_hot"
FREQUENCY     = 20e6
WINDOW_NS     = 23.0
DECISION_NS   = 2.0
ACCURACY      = 0.0005
STEP_SIDE     = 0.5
PRECHARGE     = 0.5
SWING         = 0.5
VCM           = 1.65
DIFF_UGF      = 85e6

# Currents in uA; each PMOS source carries 1.25 times the tail
INPUT_UA  = 260.0
TAIL_UA   = 2 * INPUT_UA
SOURCE_UA = 1.25 * TAIL_UA
OUTPUT_UA = SOURCE_UA - INPUT_UA
BIAS_UA   = 100.0
COMPARATORS_UA = 200.0

BRANCHES = (
    #      name        device  L um  gm/Id  current
    Branch("input",    NMOS,   0.5,  16,    INPUT_UA),
    Branch("icascode", NMOS,   0.5,  8,     INPUT_UA),
    Branch("tail",     NMOS,   1.0,  8,     TAIL_UA),
    Branch("source",   PMOS,   3.0,  5,     SOURCE_UA),
    Branch("pcascode", PMOS,   0.8,  6,     OUTPUT_UA),
    Branch("ncascode", NMOS,   3.0,  5,     OUTPUT_UA),
    Branch("sink",     NMOS,   3.0,  8,     OUTPUT_UA),
)

# Allowances until the layout measures them
SUMMING_WIRING_F = 30e-15
SENSE_F          = 100e-15
REFRESH_F        = 100e-15
CONTROL_WIRING_F = 50e-15
BIAS_LINE_F      = 100e-15
BIAS_DECOUPLE_F  = 2e-12
BIAS_DIODE_UA    = 50.0
COUPLING_PCT     = 0.005
SWITCH_NOISE_UV  = 30.0
NODE_WIRING_F    = 10e-15
NEXT_EXTRA_F     = 0.3e-12
HALF_LOAD_F      = 2.3e-12

# swings of the full OTA's loop figures, in volts per side, and their labels
FULL_SWINGS = ((-0.5, "m050"), (0.0, "000"), (0.5, "p050"))

# Sampling switches
SWITCH_OHM     = 50.0
TOP_OHM        = 50.0
SWITCH_L       = 0.45
BOOST_RATIO    = 10
REPLICA_SCALE  = 1 / 8
INTERNAL_SHARE = 0.5
BUFFER_SHARE   = 0.3
PLAIN_SWITCHES = 10
SWITCH_WIDTH   = 100.0

LIMITS = {
    "settling_ns":      20.0,
    "noise_uv":         200.0,
    "current_ma":       2.0,
    "psrr_db":          50.0,
    "cm_phase_deg":     60.0,
    "gain_error_pct":   0.1,
    "rc_match_pct":     10.0,
    "source_ratio":     1.25,
}


# ------------------------------------------------------------------------------
# Pickers
# ------------------------------------------------------------------------------

def number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def worst(values, key, higher_is_worse=True):
    """The item whose key is worst, the first one on a tie."""
    items = list(values)
    if not items:
        raise BenchError("nothing to pick the worst of")
    return (max if higher_is_worse else min)(items, key=key)


def furthest_from_two(slopes):
    """Name and value of the region slope furthest from 2."""
    if not slopes:
        raise BenchError("no region slopes")
    for name, value in slopes.items():
        if not number(value):
            raise BenchError(f"region slope {name} is not a number: {value!r}")
    name = max(slopes, key=lambda region: abs(slopes[region] - 2))
    return name, slopes[name]


def check(figures, limits=LIMITS):
    """Failures of the budget figures against their limits, each figure required."""
    failures = []
    rules = (("settling_ns", "max"), ("noise_uv", "max"), ("current_ma", "max"), ("psrr_db", "min"),
             ("cm_phase_deg", "min"), ("gain_error_pct", "max"), ("rc_match_pct", "max"),
             ("source_ratio", "min"))
    for name, sense in rules:
        value = figures.get(name)
        if not number(value):
            failures.append(f"{name}: no figure")
        elif sense == "max" and value > limits[name]:
            failures.append(f"{name}: {value:.4g} above {limits[name]:g}")
        elif sense == "min" and value < limits[name]:
            failures.append(f"{name}: {value:.4g} below {limits[name]:g}")
    return failures


# ------------------------------------------------------------------------------
# Hand formulas
# ------------------------------------------------------------------------------

def feedback_factor(c1, c2, cin):
    return c2 / (c1 + c2 + cin)


def effective_load(c_next, c_sense, c_out, c2, beta):
    """Output load with the feedback network in series."""
    return c_next + c_sense + c_out + c2 * (1 - beta)


def slewing_ns(step, gm_id, beta, load, current, precharge_c=0.0, precharge_v=0.0):
    """Slewing of own load down to the linear range, plus the precharged load's charge.

    Slewing ends where the linear loop would ask for more than the half tail, an error of
    Id / (beta gm) per side. Both parts run at the half tail current.
    """
    linear = 1 / (beta * gm_id)
    own = max(0.0, step - linear) * load / current
    extra = precharge_c * precharge_v / current
    return own * 1e9, extra * 1e9


def linear_ns(tau):
    return math.log(1 / ACCURACY) * tau * 1e9


def ota_noise_uv(input_density, beta, tau, gain=2):
    """Amplification-phase OTA noise at the stage input, from the half circuit's input density.

    The differential density is twice the half circuit's in power, the closed loop passes
    1 / (4 tau) of noise bandwidth at 1 / beta, and the stage gain refers it back.
    """
    differential = 2 * input_density ** 2
    output = differential / beta ** 2 / (4 * tau)
    return math.sqrt(output) / gain * 1e6


def psrr_db(terms, beta, gm, gain=2, capacitor_v=0.0):
    """Lowest PSRR over every sign combination of the terms, and the term that sets it."""
    if not terms:
        raise BenchError("no PSRR terms")
    lowest = None
    for signs in itertools.product((1, -1), repeat=len(terms)):
        current = sum(sign * value for sign, value in zip(signs, terms.values()))
        output = abs(current) / (beta * gm) + capacitor_v
        rejection = 20 * math.log10(gain / output) if output > 0 else math.inf
        if lowest is None or rejection < lowest:
            lowest = rejection
    biggest = max(terms, key=lambda name: abs(terms[name]))
    return lowest, biggest


# ------------------------------------------------------------------------------
# Sampling switches
# ------------------------------------------------------------------------------

def switch_deck(entry, library, source, gate_drive, body_at_source):
    path, section = library
    body = "s" if body_at_source else "0"
    return "\n".join([
        f"switch on resistance {entry.name}",
        f".lib {path} {section}",
        f".temp {entry.temp:g}",
        f"vs s 0 {source:g}",
        "vds d s 10m",
        f"vg g 0 {source + gate_drive if body_at_source else gate_drive:g}",
        f"xsw d g s {body} {NMOS} w={SWITCH_WIDTH:g}u l={SWITCH_L:g}u ng=10",
        ".control", "op",
        "let ron_ohm = 10m / abs(i(vds))", "echo ron_ohm = $&ron_ohm",
        "let cgg_f = @n.xsw.nsg13_hv_nmos[cgg] + @n.xsw.nsg13_hv_nmos[cgsol] + @n.xsw.nsg13_hv_nmos[cgdol]",
        "echo cgg_f = $&cgg_f",
        ".endc", ".end", ""])


def switch_on(folder, entry, source, gate_drive, body_at_source, label):
    """On resistance and gate capacitance of a 100 um switch."""
    deck = switch_deck(entry, kit.mos_library(entry), source, gate_drive, body_at_source)
    return spice.run(Path(folder) / f"switch_{label}_{entry.name}", "switch", deck, ("ron_ohm", "cgg_f"),
                     kit.osdi_files(), halfcircuit.TIMEOUT)


@dataclass
class Switches:
    corner:        str
    main_w_um:     float
    main_ohm:      float
    top_w_um:      float
    top_ohm:       float
    main_gate_f:   float
    boost_f:       float
    tau_mdac_ps:   float
    tau_replica_ps: float
    mismatch_pct:  float


def sampling_switches(folder, entry, widths=None, capacitor=1e-12):
    """Bootstrapped switch per capacitor at 50 ohm, the top-plate switch, and the replica."""
    main = switch_on(folder, entry, VCM + SWING, entry.vdd, True, "main")
    top = switch_on(folder, entry, VCM, entry.vdd, False, "top")
    if widths is None:
        widths = (SWITCH_WIDTH * main["ron_ohm"] / SWITCH_OHM, SWITCH_WIDTH * top["ron_ohm"] / TOP_OHM)
    main_w, top_w = widths
    main_ohm = main["ron_ohm"] * SWITCH_WIDTH / main_w
    top_ohm = top["ron_ohm"] * SWITCH_WIDTH / top_w
    gate = main["cgg_f"] * main_w / SWITCH_WIDTH

    # each capacitor has its own switch, the top plate carries both
    tau_mdac = main_ohm * (capacitor + NODE_WIRING_F) + top_ohm * 2 * capacitor
    replica_c = 2 * capacitor * REPLICA_SCALE
    tau_replica = (main_ohm / (2 * REPLICA_SCALE)) * (replica_c + NODE_WIRING_F) + (top_ohm / REPLICA_SCALE) * replica_c
    return Switches(entry.name, main_w, main_ohm, top_w, top_ohm, gate, BOOST_RATIO * gate,
                    tau_mdac * 1e12, tau_replica * 1e12, 100 * abs(tau_replica / tau_mdac - 1))


def clock_parts(switches, vdd):
    """Count and mean current in uA of each kind of clocked switch at the sample rate.

    Every cycle the boost capacitor hands the main gate its charge and is refilled from VDDA,
    the buffers switch the internal devices, and the buffers load themselves.
    """
    each = FREQUENCY * vdd * (1 + BUFFER_SHARE) * 1e6
    boosted = each * switches.main_gate_f * (1 + INTERNAL_SHARE)
    top_gate = switches.main_gate_f * switches.top_w_um / switches.main_w_um
    return {
        "capacitor_switch": (4, boosted),
        "replica_switch":   (4, boosted * 2 * REPLICA_SCALE),
        "plain_switch":     (PLAIN_SWITCHES, each * top_gate),
    }


def clock_current_ma(switches, vdd):
    return sum(count * current for count, current in clock_parts(switches, vdd).values()) / 1e3


# ------------------------------------------------------------------------------
# Corner study
# ------------------------------------------------------------------------------

@dataclass
class CornerStudy:
    name:          str
    cap_scale:     float
    beta:          float
    gm_ms:         float
    gm_id:         float
    cin_f:         float
    cout_f:        float
    load_f:        float
    tau_ns:        float
    gains_db:      dict
    swing_gain_db: float
    fold_pole_mhz: float
    cascode_pole_mhz: float
    ugf_mhz:       float
    phase_deg:     float
    settling:      dict
    cm:            dict
    psrr:          dict
    noise:         dict
    regions:       dict
    supply_ma:     float
    operating:     dict = field(default_factory=dict)
    full:          dict = field(default_factory=dict)
    loops_db:      dict = field(default_factory=dict)


def decibels(ratio):
    return 20 * math.log10(ratio)


def study_corner(folder, entry, branches, plan, next_c, c_scale, full):
    """One corner from the half circuit's operating point and the full OTA's loop figures."""
    capacitor = plan.stages[0].chosen_farad / 2
    c1 = c2 = capacitor * c_scale
    c_next = (next_c + NEXT_EXTRA_F) * c_scale
    sense = SENSE_F * c_scale

    centre = halfcircuit.simulate(folder, branches, entry, VCM, HALF_LOAD_F)

    gm = centre["in_gm"]
    cin = centre["in_cgg"] + SUMMING_WIRING_F
    beta = feedback_factor(c1, c2, cin)
    cout = centre["pcas_cdd"] + centre["ncas_cdd"]
    load = effective_load(c_next, sense, cout, c2, beta)
    gm_id = gm / centre["in_id"]

    # gains and loops of the full OTA, each swing having both halves at opposite ends
    gains = {f"{swing:+.2f}": full[f"ota_gain_{label}_db"] for swing, label in FULL_SWINGS}
    swing_gain = min(gains[f"{-SWING:+.2f}"], gains[f"{SWING:+.2f}"])
    loops = {f"{swing:+.2f}": full["swings"][label]["loop_gain_db"] for swing, label in FULL_SWINGS}
    ugf = full["dm_ugf_mhz"] * 1e6
    phase = full["phase_margin_deg"]
    tau = 1 / (2 * math.pi * ugf)

    fold = centre["pcas_gm"] / (centre["in_cdd"] + centre["src_cdd"] + centre["pcas_cgg"]) / (2 * math.pi)
    cascode = centre["ncas_gm"] / (centre["sink_cdd"] + centre["ncas_cgg"]) / (2 * math.pi)

    current = centre["in_id"]
    own, extra = slewing_ns(STEP_SIDE, gm_id, beta, load, current, c_next, PRECHARGE)
    settling = {"decision_ns": DECISION_NS, "slew_own_ns": own, "slew_precharge_ns": extra,
                "linear_ns": linear_ns(tau)}
    settling["total_ns"] = sum(settling.values())
    settling["margin_ns"] = LIMITS["settling_ns"] - settling["total_ns"]

    tail = tail_point(entry, branches)
    cm = common_mode(centre, tail, load, sense)
    cm.update(probe_loop_db=full["cm_gain_db"], probe_ugf_mhz=full["cm_ugf_mhz"],
              probe_phase_deg=full["cm_phase_margin_deg"])
    psrr = supply_rejection(centre, branches, tail, beta, c1, cm)
    noise = noise_budget(entry, plan, centre, beta, tau, c_scale)
    regions = residue_regions(loops, plan, tau, own + extra)

    return CornerStudy(entry.name, c_scale, beta, gm * 1e3, gm_id, cin, cout, load, tau * 1e9, gains, swing_gain,
                  fold / 1e6, cascode / 1e6, ugf / 1e6, phase, settling, cm, psrr, noise, regions,
                  2 * centre["src_id"] * 1e3,
                  operating={label: {name: centre[f"{label}_{name}"] for name in halfcircuit.QUANTITIES}
                             for label in ("in", "src", "pcas", "ncas", "sink")},
                  full={name: value for name, value in full.items() if name != "swings"},
                  loops_db=loops)


def tail_point(entry, branches):
    """The tail device at its current, read from the corner's table."""
    tail = branches["tail"]
    table = gmid.load(tail.device, entry.name)
    point = gmid.at_density(table, tail.l_um, tail.current_ua / tail.w_um)
    gm = point.gm_id * tail.current_ua * 1e-6
    return {"gm": gm, "gds": gm / point.gm_gds, "cgg": point.cgg_ff_um * tail.w_um * 1e-15,
            "cdd": point.cdd_ff_um * tail.w_um * 1e-15, "vdsat": point.vdsat_v}


def common_mode(centre, tail, load, sense):
    """Switched-capacitor CMFB on the tail gate, refresh capacitors away in PHI2.

    The sense capacitors divide the output common mode onto the tail gate, and each side
    gets half of the tail's change through the folding node.
    """
    control = tail["cgg"] + CONTROL_WIRING_F
    divider = 2 * sense / (2 * sense + control)
    transconductance = divider * tail["gm"] / 2
    rout = 10 ** (centre["gain_db"] / 20) / centre["in_gm"]
    fold = centre["pcas_gm"] / (centre["in_cdd"] + centre["src_cdd"] + centre["pcas_cgg"]) / (2 * math.pi)
    source_node = 2 * centre["in_gm"] / (2 * centre["in_cdd"] + tail["cdd"]) / (2 * math.pi)
    ugf = transconductance / load / (2 * math.pi)
    phase = 90 - math.degrees(math.atan(ugf / fold)) - math.degrees(math.atan(ugf / source_node))
    return {"divider": divider, "loop_db": decibels(transconductance * rout), "ugf_mhz": ugf / 1e6,
            "phase_deg": phase, "control_f": control, "transconductance": transconductance,
            "source_node_mhz": source_node / 1e6}


def pair_spread(device, branch):
    """3-sigma relative current mismatch of a pair of the branch's devices."""
    coefficients = kit.mos_mismatch(device)
    area = branch.w_um * branch.l_um
    vt = math.sqrt(2) * coefficients["delvto"] / math.sqrt(area)
    beta = math.sqrt(2) * coefficients["factuo"] / math.sqrt(area)
    return 3 * math.hypot(branch.gm_id * vt, beta)


def bias_residue(centre, branches):
    """Share of VDDA ripple left across a bias line decoupled to its own rail at 1 MHz.

    The diode of the line is fed by a cascoded current source from the other rail, and
    the line's wiring and gate-to-bulk load sit on the other rail too.
    """
    omega = 2 * math.pi * 1e6
    diode_gm = BIAS_DIODE_UA * 1e-6 * branches["source"].gm_id
    feed = centre["sink_gds"] * BIAS_DIODE_UA / branches["sink"].current_ua / (centre["ncas_gm"] / centre["ncas_gds"])
    return abs(complex(feed, omega * BIAS_LINE_F) / complex(diode_gm, omega * (BIAS_DECOUPLE_F + BIAS_LINE_F)))


def supply_rejection(centre, branches, tail, beta, capacitor, cm):
    """PSRR at 1 MHz with every PMOS bias line from VDDA and decoupled to VDDA."""
    residue = bias_residue(centre, branches)
    source_spread = pair_spread(PMOS, branches["source"])
    sink_spread = pair_spread(NMOS, branches["sink"])
    input_spread = pair_spread(NMOS, branches["input"])
    coefficient = scaling.cmim_coefficient()
    cap_spread = 3 * math.sqrt(2) * coefficient / math.sqrt(capacitor / kit.cap_density(kit.corner("tt")))

    # per volt of VDDA: common current per side, the output common mode it leaves, the tail's answer
    common = centre["src_gds"] + residue * centre["src_gm"]
    rout = 10 ** (centre["gain_db"] / 20) / centre["in_gm"]
    loop = cm["transconductance"] * rout
    output_cm = common * rout / (1 + loop)
    tail_change = 2 * common * loop / (1 + loop)

    terms = {
        "source_gm":  residue * centre["src_gm"] * source_spread,
        "source_gds": centre["src_gds"] * source_spread,
        "sink":       residue * centre["sink_gm"] * sink_spread,
        "tail_split": tail_change * input_spread / 2,
        "input_cm":   beta * output_cm * tail["gds"] * input_spread / 2,
    }
    lowest, biggest = psrr_db(terms, beta, centre["in_gm"], capacitor_v=output_cm * cap_spread)
    contrast, _ = psrr_db({"source_gm": centre["src_gm"] * source_spread}, beta, centre["in_gm"])
    return {"psrr_db": lowest, "term": biggest, "residue_pct": 100 * residue, "output_cm_mv": 1e3 * output_cm,
            "terms_na": {name: 1e9 * value for name, value in terms.items()},
            "capacitor_uv": 1e6 * output_cm * cap_spread, "gate_to_vssa_db": contrast,
            "spreads_pct": {"source": 100 * source_spread, "sink": 100 * sink_spread,
                            "input": 100 * input_spread, "capacitor": 100 * cap_spread}}


def noise_budget(entry, plan, centre, beta, tau, c_scale):
    sampling = scaling.ktc_noise_uv(plan.stages[0].chosen_farad * c_scale, entry.kelvin)
    ota = ota_noise_uv(centre["input_nv_hz"] * 1e-9, beta, tau)
    total = math.sqrt(sampling ** 2 + ota ** 2 + SWITCH_NOISE_UV ** 2)
    return {"sampling_uv": sampling, "ota_uv": ota, "switches_uv": SWITCH_NOISE_UV, "total_uv": total}


def residue_regions(loops, plan, tau, slewing):
    """Slope error of the centre and outer regions, all terms added.

    The finite-gain term is one over the full OTA's loop gain at the region's swing. That
    loop gain already holds the feedback factor at DC with the OTA's own input loading,
    which lies below C2 / (C1 + C2 + Cin) of the half circuit.
    """
    mismatch = scaling.mismatch_term(plan.stages[0].chosen_farad, plan.coefficient, plan.drawn_density)
    settle = math.exp(-max(0.0, WINDOW_NS - DECISION_NS - slewing) / (tau * 1e9))
    outer = min(loops[f"{-SWING:+.2f}"], loops[f"{SWING:+.2f}"])
    gains = {"centre": loops[f"{0:+.2f}"], "outer": outer}
    regions = {}
    for name, loop_db in gains.items():
        finite = 1 / 10 ** (loop_db / 20)
        total = mismatch + finite + settle + COUPLING_PCT / 100
        regions[name] = {"mismatch_pct": 100 * mismatch, "finite_gain_pct": 100 * finite,
                         "settling_pct": 100 * settle, "coupling_pct": COUPLING_PCT, "total_pct": 100 * total,
                         "slope": 2 * (1 - total)}
    return regions
