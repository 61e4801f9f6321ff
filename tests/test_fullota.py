# ==============================================================================
# test_fullota.py  Drawn OTA sizes against the study's, and its netlist
# ==============================================================================

import dataclasses

import pytest

from alrune.design import fullota, halfcircuit, kit, stage1
from alrune.loop import Loop, Swing
from alrune.spice import BenchError


@pytest.fixture(scope="module")
def sized():
    return fullota.amp_sizes(halfcircuit.size_all(stage1.BRANCHES, stage1.SIZING_CORNER))


def test_drawn_amplifier_is_the_study_sizing(sized):
    assert fullota.differences(sized, fullota.drawn_sizes()) == []


def test_bias_devices_are_whole_fingers_of_their_mirrors(sized):
    for main, bias in (("MKP", "MB1"), ("MSP", "MB3"), ("MT", "MB9")):
        assert sized[main].w / sized[main].ng == pytest.approx(sized[bias].w / sized[bias].ng, abs=0.006)
        assert sized[main].l == sized[bias].l
    for size in sized.values():
        assert size.w / size.ng <= fullota.FINGER_MAX + 1e-9


def test_currents_follow_the_finger_ratios(sized):
    sink = sized["MKP"].ng / sized["MB1"].ng * fullota.IBIAS_UA
    source = sized["MSP"].ng / sized["MB3"].ng * fullota.IBIAS_UA * fullota.FEED_GAIN
    assert sink == pytest.approx(stage1.OUTPUT_UA, rel=0.01)
    assert source == pytest.approx(stage1.SOURCE_UA, rel=0.01)


def test_differences_name_each_mismatch(sized):
    drawn = dict(sized)
    drawn["MIP"] = dataclasses.replace(drawn["MIP"], w=drawn["MIP"].w * 2)
    del drawn["MB5"]
    drawn["MX"] = drawn["MB1"]
    lines = fullota.differences(sized, drawn)
    assert [line.split(":")[0] for line in lines] == ["MB5", "MIP", "MX"]


def test_drawn_sizes_sum_the_cell_instances():
    # five ota_src rows of 31 fingers at 8.24 um, three ota_sink rows of 26 at 8.94 um
    drawn = fullota.drawn_sizes()
    assert drawn["MSP"] == fullota.Size("sg13_hv_pmos", 1277.2, 3, 155)
    assert drawn["MKP"] == fullota.Size("sg13_hv_nmos", 697.32, 3, 78)


def subckt(text, name):
    lines = text.splitlines()
    start = lines.index(next(line for line in lines if line.startswith(f".subckt {name} ")))
    return lines[start:lines.index(f".ends {name}", start)]


def test_netlist_takes_the_given_sizes(sized):
    wide = {name: dataclasses.replace(sized[name], w=round(sized[name].w * 2, 2)) for name in ("MIP", "MIN")}
    text = fullota.ota_netlist(dict(sized, **wide))
    pair = subckt(text, "ota_in")
    assert "XMIP QN VINP TAIL VSSA sg13_hv_nmos w=772.2u l=0.5u ng=39" in pair
    assert "XMIN QP VINN TAIL VSSA sg13_hv_nmos w=772.2u l=0.5u ng=39" in pair
    assert "XMSP FP VBP1 VDDA VDDA sg13_hv_pmos w=255.44u l=3u ng=31" in subckt(text, "ota_src")
    assert "XIN QN QP VINP VINN TAIL VSSA VDDA VSUB ota_in" in subckt(text, "ota_amp")
    assert ".subckt ota_cmfb " in text and ".subckt ota " in text


def test_netlist_takes_another_length(sized):
    long = {name: dataclasses.replace(sized[name], l=4.0) for name in ("MKP", "MKN")}
    text = fullota.ota_netlist(dict(sized, **long))
    assert "XMKP XP IBIAS VSSA VSSA sg13_hv_nmos w=232.44u l=4u ng=26" in subckt(text, "ota_sink")


def test_netlist_refuses_another_device_kind(sized):
    wrong = dict(sized, MIP=dataclasses.replace(sized["MIP"], device="sg13_hv_pmos"))
    with pytest.raises(BenchError):
        fullota.ota_netlist(wrong)


def test_netlist_refuses_another_finger_count(sized):
    wrong = dict(sized, MIP=dataclasses.replace(sized["MIP"], ng=40))
    with pytest.raises(BenchError, match="39 fingers"):
        fullota.ota_netlist(wrong)


def test_netlist_refuses_a_finger_off_grid(sized):
    # 400 um in 39 fingers is 10.2564 um, and 10.255 um fingers give 399.945 um
    wrong = {name: dataclasses.replace(sized[name], w=400.0) for name in ("MIP", "MIN")}
    with pytest.raises(BenchError, match="no whole number"):
        fullota.ota_netlist(dict(sized, **wrong))


def test_netlist_refuses_two_fingers_in_one_cell(sized):
    wrong = dict(sized, MIP=dataclasses.replace(sized["MIP"], w=round(sized["MIP"].w * 2, 2)))
    with pytest.raises(BenchError, match="ota_in"):
        fullota.ota_netlist(wrong)


def test_deck_header_follows_the_title():
    lines = fullota.deck(fullota.LOOPGAIN, kit.corner("ss_hot")).splitlines()
    assert lines[0].startswith("OTA loop gain")
    assert lines[1].startswith(".lib ") and "mos_ss" in lines[1]
    assert ".temp 85" in lines and ".param vdd=3.3" in lines and ".include cells.spice" in lines


# ------------------------------------------------------------------------------
# Cascode bias diodes
# ------------------------------------------------------------------------------

def test_density_at_inverts_the_table():
    table = fullota.gmid.load("sg13_hv_pmos", "ss_hot")
    point = table.at(1.0, 8)
    assert fullota.density_at(table, 1.0, point.vgs_v) == pytest.approx(point.id_ua_um, rel=0.02)
    higher = fullota.density_at(table, 1.0, point.vgs_v + 0.3)
    assert higher > 3 * point.id_ua_um


def test_density_outside_the_sweep_fails():
    table = fullota.gmid.load("sg13_hv_nmos", "ss_hot")
    with pytest.raises(BenchError):
        fullota.density_at(table, 1.5, 9.0)


def test_diode_gate_sits_its_lift_beyond_the_cascode(sized):
    branches = halfcircuit.size_all(stage1.BRANCHES, stage1.SIZING_CORNER)
    for name, branch, lift in (("MB5", "pcascode", fullota.PCAS_LIFT_V), ("MB7", "ncascode", fullota.NCAS_LIFT_V)):
        cascode = branches[branch]
        table = fullota.gmid.load(cascode.device, stage1.SIZING_CORNER)
        density = fullota.IBIAS_UA * fullota.FEED_GAIN / sized[name].w
        gate = fullota.gmid.at_density(table, cascode.l_um, density).vgs_v
        assert gate - table.at(cascode.l_um, cascode.gm_id).vgs_v == pytest.approx(lift, abs=0.01)


def test_held_cases_are_kept_apart_from_refresh_cases():
    loop = Loop(1.0, 1e8, 60.0)
    cases = ((-0.5, False), (0.0, False), (0.5, False), (-0.5, True), (0.0, True), (0.5, True))
    points = [Swing(swing, 90.0 + index, 80.0, 0.34, loop, loop, held) for index, (swing, held) in enumerate(cases)]
    cases = fullota.by_case(points)
    assert len(cases) == 6
    assert cases["m050"]["ota_gain_db"] == 90.0
    assert cases["cm20_m050"]["ota_gain_db"] == 93.0
