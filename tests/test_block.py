# ==============================================================================
# test_block.py  Block descriptions and their netlists
# ==============================================================================

from pathlib import Path

import pytest

from alrune.compiler.description import DescriptionError, load
from alrune.compiler.netlister import netlist

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "block"


def fails(name, where, line, word):
    path, reported = CASES / name, CASES / where
    with pytest.raises(DescriptionError) as caught:
        load(path)
    error = caught.value
    assert error.path == str(reported)
    assert error.line == line
    assert str(error).startswith(f"{reported}:{line}: ")
    assert word in error.message
    return error


# ------------------------------------------------------------------------------
# Faults
# ------------------------------------------------------------------------------
# Most cases are good_block.toml with one fault. The second column is the file
# that holds the faulty text, which differs when the fault sits in a child.

BAD = [
    # file                          reported in                  line  word
    ("bad_unknown_device.toml",     "bad_unknown_device.toml",     12, "'sg13_lv_nmos'"),
    ("bad_unknown_cell.toml",       "bad_unknown_cell.toml",       27, "'good_stage'"),
    ("bad_cell_path.toml",          "bad_cell_path.toml",          27, "no description"),
    ("bad_device_and_cell.toml",    "bad_device_and_cell.toml",    28, "exactly one of device and cell"),
    ("bad_no_device.toml",          "bad_no_device.toml",          18, "exactly one of device and cell"),
    ("bad_unknown_pin.toml",        "bad_unknown_pin.toml",        16, "no pin 'nw'"),
    ("bad_cap_pin.toml",            "bad_cap_pin.toml",            23, "no pin 'plus'"),
    ("bad_cell_pin.toml",           "bad_cell_pin.toml",           37, "no pin 'D3'"),
    ("bad_unmapped_pin.toml",       "bad_unmapped_pin.toml",       16, "pin b of instance MIP is not mapped"),
    ("bad_unmapped_cell_pin.toml",  "bad_unmapped_cell_pin.toml",  34, "pin VSUB of instance XTAIL is not mapped"),
    ("bad_pins_table.toml",         "bad_pins_table.toml",         23, "table of pin = net"),
    ("bad_pin_net.toml",            "bad_pin_net.toml",            23, "non-empty string"),
    ("bad_net.toml",                "bad_net.toml",                16, "'VINP'"),
    ("bad_net_port.toml",           "bad_net_port.toml",            8, "'OUT' in nets of [cell] is a port"),
    ("bad_net_twice.toml",          "bad_net_twice.toml",           8, "'TAIL' is listed twice"),
    ("bad_net_unused.toml",         "bad_net_unused.toml",          8, "'SPARE' in nets of [cell] is used by no pin"),
    ("bad_nets_list.toml",          "bad_nets_list.toml",           8, "list of net names"),
    ("bad_duplicate_name.toml",     "bad_duplicate_name.toml",     19, "'MIP' is used twice"),
    ("bad_missing_name.toml",       "bad_missing_name.toml",       18, "'name'"),
    ("bad_missing_w.toml",          "bad_missing_w.toml",          10, "'w'"),
    ("bad_zero_l.toml",             "bad_zero_l.toml",             22, "positive"),
    ("bad_negative_w.toml",         "bad_negative_w.toml",         13, "positive"),
    ("bad_text_l.toml",             "bad_text_l.toml",             14, "positive"),
    ("bad_missing_ng.toml",         "bad_missing_ng.toml",         10, "'ng'"),
    ("bad_zero_ng.toml",            "bad_zero_ng.toml",            15, "at least 1"),
    ("bad_wide_finger.toml",        "bad_wide_finger.toml",        13, "finger width 10.01 um is above the 10 um"),
    ("bad_narrow_finger.toml",      "bad_narrow_finger.toml",      13, "finger width 0.29 um holds no contact"),
    ("bad_short_l.toml",            "bad_short_l.toml",            14, "L = 0.44 um is below 0.45 um (Gat.a3)"),
    ("bad_float_ng.toml",           "bad_float_ng.toml",           15, "at least 1"),
    ("bad_cap_ng.toml",             "bad_cap_ng.toml",             23, "unknown key 'ng'"),
    ("bad_cell_parameter.toml",     "bad_cell_parameter.toml",     28, "no parameter w"),
    ("bad_instance_key.toml",       "bad_instance_key.toml",       16, "unknown key 'm'"),
    ("bad_block_unit.toml",         "bad_block_unit.toml",         10, "[unit]"),
    ("bad_block_device.toml",       "bad_block_device.toml",       10, "[device]"),
    ("bad_block_ring.toml",         "bad_block_ring.toml",         41, "encloses no instance"),
    ("bad_block_key.toml",          "bad_block_key.toml",           9, "unknown key 'ground'"),
    ("bad_block_name.toml",         "bad_block_name.toml",         27, "'good_mirror'"),
    ("bad_instance_list.toml",      "bad_instance_list.toml",       5, "[[instance]] tables"),
    ("bad_self_cycle.toml",         "bad_self_cycle.toml",         18, "cycle of cells: bad_self_cycle, bad_self_cycle"),
    ("bad_cycle_a.toml",            "bad_cycle_b.toml",            11, "cycle of cells: bad_cycle_a, bad_cycle_b, "),
    ("bad_cycle_b.toml",            "bad_cycle_a.toml",            11, "cycle of cells: bad_cycle_b, bad_cycle_a, "),
    ("bad_child.toml",              "bad_inner.toml",              15, "'VSS'"),
    ("bad_inner.toml",              "bad_inner.toml",              15, "'VSS'"),
    ("bad_grid_child.toml",         "bad_grid.toml",               38, "ragged"),
    ("bad_grid.toml",               "bad_grid.toml",               38, "ragged"),
    ("bad_child_name.toml",         "bad_child_name.toml",         11, "named 'inner'"),
]


@pytest.mark.parametrize("name, where, line, word", BAD, ids=[case[0] for case in BAD])
def test_fault(name, where, line, word):
    fails(name, where, line, word)


def test_every_fault_listed():
    listed = {case[0] for case in BAD}
    assert {path.name for path in CASES.glob("bad_*.toml")} == listed


# ------------------------------------------------------------------------------
# Good blocks
# ------------------------------------------------------------------------------

def test_finger_width_and_length_at_their_limits():
    block = load(CASES / "edge_finger.toml")
    first = block.instances[0]
    assert (first.w / first.ng, first.l) == (10.0, 0.45)


def test_block():
    block = load(CASES / "good_block.toml")
    assert block.is_block
    assert block.ports == ["INP", "INN", "OUT", "VDDA", "VSSA"]
    assert block.nets == ["TAIL", "BIAS"]
    assert [instance.name for instance in block.instances] == ["MIP", "CS", "XSTAGE", "XTAIL"]

    mos, cap, stage, tail = block.instances
    assert (mos.device, mos.w, mos.l, mos.ng) == ("sg13_hv_nmos", 238.32, 0.5, 24)
    assert mos.pins == {"d": "BIAS", "g": "INP", "s": "TAIL", "b": "VSSA"}
    assert (cap.device, cap.w, cap.l, cap.pins) == ("cap_cmim", 8.16, 8.16, {"top": "OUT", "bottom": "TAIL"})
    assert stage.cell.is_block and not tail.cell.is_block
    assert list(tail.pins) == ["G", "D2", "VSSA", "VDDA", "VSUB"]

    # the mirror is read once although two instances reach it
    assert [cell.name for cell in block.cells()] == ["good_mirror", "good_child"]
    assert stage.cell.instances[1].cell is tail.cell


def test_open_port():
    block = load(CASES / "good_open_port.toml")
    assert block.ports == ["TOP", "BOTTOM", "VSUB"]
    assert "VSUB" not in {net for instance in block.instances for net in instance.pins.values()}


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

def test_block_netlist():
    path = CASES / "good_block.toml"
    text = netlist(load(path), "make")
    assert text == f"""\
* good_block.spice  Netlist of the good_block cell
* Generated from {path} by: make

* subcircuit of {CASES / "good_mirror.toml"}
.subckt good_mirror G D2 VSSA VDDA VSUB
XMA G G VSSA VSSA sg13_hv_nmos w=5u l=1u ng=2
XMB D2 G VSSA VSSA sg13_hv_nmos w=5u l=1u ng=2
.ends good_mirror

* subcircuit of {CASES / "good_child.toml"}
.subckt good_child IN OUT BIAS VDDA VSSA
XMP OUT IN VDDA VDDA sg13_hv_pmos w=20u l=0.5u ng=4
XXM BIAS OUT VSSA VDDA VSSA good_mirror
.ends good_child

.subckt good_block INP INN OUT VDDA VSSA
XMIP BIAS INP TAIL VSSA sg13_hv_nmos w=238.32u l=0.5u ng=24
XCS OUT TAIL cap_cmim w=8.16u l=8.16u
XXSTAGE INN OUT BIAS VDDA VSSA good_child
XXTAIL BIAS TAIL VSSA VDDA VSSA good_mirror
.ends good_block
"""


def test_open_port_netlist():
    path = CASES / "good_open_port.toml"
    assert netlist(load(path), "make").splitlines()[3:] == [
        ".subckt good_open_port TOP BOTTOM VSUB",
        "XC0 TOP BOTTOM cap_cmim w=5u l=5u",
        ".ends good_open_port",
    ]

