# ==============================================================================
# halfcircuit.py  Folded-cascode half circuit decks for the sizing study
# ==============================================================================

import math
from dataclasses import dataclass, replace
from pathlib import Path

from alrune import spice
from alrune.design import gmid, kit
from alrune.spice import BenchError

FINGER_MAX = 10.0
FINGER_GRID = 0.01
TIMEOUT    = 120

# Headroom targets of the replica bias
SOURCE_VDS = 0.45
SINK_VDS   = 0.40
SERVO_GAIN = 10

# Output figures of one half-circuit run
QUANTITIES = ("id", "gm", "gds", "vds", "vdsat", "cdd", "cgg", "sid")
NOISE_AT     = 10e6
NOISE_START  = 1e3
NOISE_POINTS = 10


@dataclass(frozen=True)
class Branch:
    """One device of the half circuit, sized at its gm/Id at the sizing corner."""
    name:       str
    device:     str
    l_um:       float
    gm_id:      float
    current_ua: float
    w_um:       float = 0.0
    ng:         int = 1

    @property
    def nmos(self):
        return self.device == "sg13_hv_nmos"

    @property
    def instance(self):
        return "nsg13_hv_nmos" if self.nmos else "nsg13_hv_pmos"


def sized(branch, table):
    """Width from the table's current density, in whole fingers of at most 10 um."""
    density = table.at(branch.l_um, branch.gm_id).id_ua_um
    width = branch.current_ua / density
    fingers = max(1, math.ceil(width / FINGER_MAX))
    finger = math.ceil(width / fingers / FINGER_GRID) * FINGER_GRID
    return replace(branch, w_um=round(finger * fingers, 4), ng=fingers)


def scaled(branch, factor):
    """The same branch with its width scaled and its fingers kept."""
    return replace(branch, w_um=round(branch.w_um * factor, 4))


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def _device(label, branch, drain, gate, source, body):
    return (f"x{label} {drain} {gate} {source} {body} {branch.device} "
            f"w={branch.w_um:g}u l={branch.l_um:g}u ng={branch.ng}")


def deck(branches, corner, library, level, load_f, vcm_in=1.65):
    """Differential half circuit at one output level, with replica bias and a servo on the sink gate.

    The tail half is an ideal current into a source node held by 1 F, which is exact for
    the differential mode. The servo stands in for the CMFB and sets the output level
    through 1 GH, so the .ac sees the sink gate grounded.
    """
    path, section = library
    vdd = corner.vdd
    inp, source, pcas, ncas, sink = (branches[name] for name in ("input", "source", "pcascode", "ncascode", "sink"))
    lines = [f"folded-cascode half circuit {corner.name} at {level:g} V",
             f".lib {path} {section}",
             f".temp {corner.temp:g}",
             f"vdd vdd 0 {vdd:g}",
             f"vin g 0 dc {vcm_in:g} ac 1",
             _device("in", inp, "f", "g", "s1", "0"),
             f"itail s1 0 {inp.current_ua:g}u",
             "chold s1 0 1",
             _device("src", source, "f", "vbp1", "vdd", "vdd"),
             _device("pcas", pcas, "out", "vbp2", "f", "vdd"),
             _device("ncas", ncas, "out", "vbn2", "x", "0"),
             _device("sink", sink, "x", "ng", "0", "0"),
             f"cload out 0 {load_f:g}",
             "* replica bias",
             _device("srcr", source, "vbp1", "vbp1", "vdd", "vdd"),
             f"isrc vbp1 0 {source.current_ua:g}u",
             f"vft ft 0 {vdd - SOURCE_VDS:g}",
             _device("pcasr", pcas, "vbp2", "vbp2", "ft", "vdd"),
             f"ipcas vbp2 0 {pcas.current_ua:g}u",
             f"vxt xt 0 {SINK_VDS:g}",
             _device("ncasr", ncas, "vbn2", "vbn2", "xt", "0"),
             f"incas vdd vbn2 {ncas.current_ua:g}u",
             _device("sinkr", sink, "vbn1", "vbn1", "0", "0"),
             f"isink vdd vbn1 {sink.current_ua:g}u",
             "* output level servo",
             f"bservo ns 0 v = v(vbn1) + {SERVO_GAIN:g} * (v(out) - {level:g})",
             "lservo ns ng 1G",
             "cservo ng 0 1",
             ".control",
             "op"]
    for label, branch in (("in", inp), ("src", source), ("pcas", pcas), ("ncas", ncas), ("sink", sink)):
        where = f"@n.x{label}.{branch.instance}"
        values = {"id": f"abs({where}[ids])", "gm": f"{where}[gm]", "gds": f"{where}[gds]",
                  "vds": f"abs({where}[vds])", "vdsat": f"abs({where}[vdss])",
                  "cdd": f"{where}[cdd] + {where}[cgdol] + {where}[cjd]",
                  "cgg": f"{where}[cgg] + {where}[cgsol] + {where}[cgdol]", "sid": f"{where}[sid]"}
        for name in QUANTITIES:
            lines += [f"let {label}_{name} = {values[name]}", f"echo {label}_{name} = $&{label}_{name}"]
    lines += ["let out_v = v(out)", "echo out_v = $&out_v",
              "let supply_a = -i(vdd)", "echo supply_a = $&supply_a",
              "ac dec 20 1 10g",
              "meas ac gain_db find vdb(out) at=10",
              "meas ac ugf_hz when vdb(out)=0",
              "echo gain_db = $&gain_db",
              "echo ugf_hz = $&ugf_hz",
              f"noise v(out) vin dec {NOISE_POINTS} {NOISE_START:g} {NOISE_AT * 10:g}",
              "setplot noise1",
              f"let input_nv_hz = inoise_spectrum[{_noise_index()}] * 1e9",
              "echo input_nv_hz = $&input_nv_hz",
              ".endc", ".end", ""]
    return "\n".join(lines)


def _noise_index():
    return round(math.log10(NOISE_AT / NOISE_START) * NOISE_POINTS)


def figures():
    names = [f"{label}_{name}" for label in ("in", "src", "pcas", "ncas", "sink") for name in QUANTITIES]
    return tuple(names) + ("out_v", "supply_a", "gain_db", "ugf_hz", "input_nv_hz")


def simulate(folder, branches, corner, level, load_f, vcm_in=1.65):
    """One half-circuit run in its own folder; the output must sit at its level."""
    library = kit.mos_library(corner)
    name = f"half_{corner.name}_{level:g}".replace(".", "p")
    values = spice.run(Path(folder) / name, "half", deck(branches, corner, library, level, load_f, vcm_in),
                       figures(), kit.osdi_files(), TIMEOUT)
    if abs(values["out_v"] - level) > 0.01:
        raise BenchError(f"{corner.name}: half circuit settled at {values['out_v']:.3f} V, not {level:g} V")
    return values


def size_all(branches, corner_name="ss_hot"):
    """Every branch sized from the tables of one corner."""
    tables = {device: gmid.load(device, corner_name) for device in gmid.DEVICES}
    return {branch.name: sized(branch, tables[branch.device]) for branch in branches}
