# ==============================================================================
# test_merged.py  Parallel finger merging of extracted netlists
# ==============================================================================

import math

import pytest

from alrune.compiler import merged
from check_helpers import ROOT, last_line, run_module

CASES     = ROOT / "tests" / "cases" / "merged"
FIXTURE   = ROOT / "tests" / "fixtures" / "merged" / "ota_in.spice"
MOS       = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
DIFFUSION = ("ad", "as", "pd", "ps")
SCALES    = {"m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
PICO      = 1e-12
MICRO     = 1e-6


# ------------------------------------------------------------------------------
# Runs and reading
# ------------------------------------------------------------------------------

def run(source, tmp_path, capsys):
    """Exit status, printed output and target of one in-process run."""
    target = tmp_path / "merged.spice"
    status = merged.main([str(source), str(target)])
    return status, capsys.readouterr().out, target


def value(text):
    if text[-1].lower() in SCALES:
        return float(text[:-1]) * SCALES[text[-1].lower()]
    return float(text)


def statements(path):
    found = []
    for line in path.read_text().splitlines():
        if line.startswith("+"):
            found[-1] += " " + line[1:]
        else:
            found.append(line)
    return found


def devices(path):
    """MOS instances as dictionaries, with the parameter texts as written."""
    found = []
    for statement in statements(path):
        fields = statement.split()
        if len(fields) > 5 and fields[0].startswith("X") and fields[5] in MOS:
            texts = dict(field.split("=") for field in fields[6:])
            found.append({"name": fields[0], "nodes": fields[1:5], "model": fields[5], "texts": texts,
                          "values": {key: value(text) for key, text in texts.items()}})
    return found


def merged_case(name, tmp_path, capsys):
    return merged_source(CASES / f"{name}.spice", tmp_path, capsys)


def merged_source(source, tmp_path, capsys):
    status, output, target = run(source, tmp_path, capsys)
    assert status == 0, output
    return devices(target), output, target


def assert_close(found, expected):
    assert math.isclose(found, expected, rel_tol=1e-9), (found, expected)


# ------------------------------------------------------------------------------
# Merging
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case, name, nodes, sides", [
    ("swapped",          "X0", ["D", "G", "S", "VSS"], (1, 11 / 3, 2, 22 / 3)),
    ("swapped_reversed", "X2", ["S", "G", "D", "VSS"], (11 / 3, 1, 22 / 3, 2)),
])
def test_swapped_fingers_exchange_sides(case, name, nodes, sides, tmp_path, capsys):
    found, output, _ = merged_case(case, tmp_path, capsys)

    assert len(found) == 1
    device = found[0]
    assert device["name"] == name
    assert device["nodes"] == nodes
    assert device["texts"]["m"] == "3"
    for key, expected, scale in zip(DIFFUSION, sides, (PICO, PICO, MICRO, MICRO)):
        assert_close(float(device["texts"][key]), expected * scale)
    assert list(device["texts"]) == ["ad", "pd", "as", "ps", "w", "l", "pre_layout", "m"]
    assert "3 fingers in, 1 instances out" in last_line(output)


def test_continuation_lines_are_joined(tmp_path, capsys):
    found, _, target = merged_case("continued", tmp_path, capsys)

    assert len(found) == 1
    device = found[0]
    assert device["texts"]["m"] == "2"
    for key, expected in zip(DIFFUSION, (1 * PICO, 3 * PICO, 2 * MICRO, 6 * MICRO)):
        assert_close(device["values"][key], expected)
    assert "Cw0 D S\n+ 2.5e-15\n" in target.read_text()


@pytest.mark.parametrize("difference", ["l", "w", "model", "gate", "bulk", "net"])
def test_unlike_fingers_stay_apart(difference, tmp_path, capsys):
    source = devices(CASES / f"differ_{difference}.spice")
    found, output, _ = merged_case(f"differ_{difference}", tmp_path, capsys)

    assert [device["name"] for device in found] == ["X0", "X1"]
    for before, after in zip(source, found):
        assert after["nodes"] == before["nodes"]
        assert after["model"] == before["model"]
        assert after["texts"]["m"] == "1"
        for key in ("l", "w", *DIFFUSION):
            assert_close(after["values"][key], before["values"][key])
    assert "2 fingers in, 2 instances out" in last_line(output)


def test_equal_sizes_in_other_units_merge(tmp_path, capsys):
    found, _, _ = merged_case("units", tmp_path, capsys)

    assert len(found) == 1
    assert found[0]["texts"]["m"] == "2"
    assert (found[0]["texts"]["w"], found[0]["texts"]["l"]) == ("2u", "0.5u")


def test_mean_is_weighted_by_m(tmp_path, capsys):
    found, _, _ = merged_case("mean", tmp_path, capsys)

    # m = 2, 1 and 3 with ad = 1p, 4p and 3p gives (2 + 4 + 9) / 6 = 2.5p
    assert len(found) == 1
    device = found[0]
    assert device["texts"]["m"] == "6"
    for key, expected in zip(DIFFUSION, (2.5 * PICO, 3.5 * PICO, 2.5 * MICRO, 3.5 * MICRO)):
        assert_close(float(device["texts"][key]), expected)
    assert list(device["texts"]) == ["ad", "pd", "as", "ps", "w", "l", "m", "pre_layout"]


@pytest.mark.parametrize("case, names", [
    ("order",          ["X5", "Cw0", "X3"]),
    ("order_reversed", ["X0", "Cw0", "X1"]),
])
def test_sets_follow_their_first_finger(case, names, tmp_path, capsys):
    found, _, target = merged_case(case, tmp_path, capsys)

    body = [line.split()[0] for line in target.read_text().splitlines()[2:-1]]
    assert body == names
    assert [device["texts"]["m"] for device in found] == ["2", "2"]


def test_other_lines_are_kept(tmp_path, capsys):
    source = (CASES / "kept.spice").read_text().splitlines()
    found, _, target = merged_case("kept", tmp_path, capsys)
    written = target.read_text().splitlines()

    kept = [line for line in source[1:] if " sg13_" not in line]
    assert [line for line in written[1:] if " sg13_" not in line] == kept
    assert sum(" cap_cmim " in line for line in written) == 2
    assert [device["name"] for device in found] == ["X0"]
    assert found[0]["texts"]["m"] == "2"


def test_title_names_the_cell(tmp_path, capsys):
    _, _, target = merged_case("kept", tmp_path, capsys)

    title = target.read_text().splitlines()[0]
    assert title.startswith("* kept, extracted by")
    assert "merged" in title


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case, reason", [
    ("missing",           "file not found"),
    ("empty",             "empty file"),
    ("no_subckt",         "no .subckt"),
    ("no_ends",           "has no .ends"),
    ("two_subckts",       "more than one .subckt"),
    ("garbled_capacitor", "not understood"),
    ("garbled_mos",       "not understood"),
    ("bad_number",        "unreadable number"),
    ("no_width",          "has no w"),
    ("node_count",        "5 nodes"),
])
def test_bad_source_fails_without_target(case, reason, tmp_path, capsys):
    source = CASES / f"{case}.spice"
    assert source.exists() == (case != "missing")
    target = tmp_path / "merged.spice"
    target.write_text("* stale netlist from an earlier run\n")

    status = merged.main([str(source), str(target)])
    line = last_line(capsys.readouterr().out)

    assert status == 1
    assert line.startswith("merged: FAIL")
    assert str(source) in line
    assert reason in line
    assert list(tmp_path.iterdir()) == []


def test_wrong_argument_count_fails(capsys):
    assert merged.main(["only_one.spice"]) == 2
    assert last_line(capsys.readouterr().out).startswith("merged: FAIL")


def test_command_line(tmp_path):
    target = tmp_path / "swapped.spice"
    status, output = run_module("alrune.compiler.merged", CASES / "swapped.spice", target)
    assert status == 0
    assert last_line(output) == f"merged: wrote {target}, 3 fingers in, 1 instances out"

    status, output = run_module("alrune.compiler.merged", CASES / "bad_number.spice", target)
    assert status == 1
    assert last_line(output).startswith("merged: FAIL")
    assert not target.exists()


# ------------------------------------------------------------------------------
# Extracted OTA input pair
# ------------------------------------------------------------------------------

def totals(found):
    """Sums of m * w and of m times the diffusion figures per model, gate and channel ends."""
    sums = {}
    for device in found:
        drain, gate, source, _ = device["nodes"]
        values = device["values"]
        m = values.get("m", 1.0)
        entry = sums.setdefault((device["model"], gate, frozenset((drain, source))), [0.0, 0.0, 0.0])
        entry[0] += m * values["w"]
        entry[1] += m * (values["ad"] + values["as"])
        entry[2] += m * (values["pd"] + values["ps"])
    return sums


def distinct_sets(found):
    sets = set()
    for device in found:
        drain, gate, source, bulk = device["nodes"]
        others = tuple(sorted((key, value) for key, value in device["values"].items()
                              if key not in DIFFUSION and key != "m"))
        sets.add((device["model"], gate, bulk, frozenset((drain, source)), others))
    return sets


def test_ota_input_pair_round_trip(tmp_path, capsys):
    fingers = devices(FIXTURE)
    assert len(fingers) > 10
    found, output, target = merged_source(FIXTURE, tmp_path, capsys)

    before, after = totals(fingers), totals(found)
    assert before.keys() == after.keys()
    for key in before:
        for total, expected in zip(after[key], before[key]):
            assert_close(total, expected)
    assert len(found) == len(distinct_sets(fingers))
    assert len({device["name"] for device in found}) == len(found)
    assert f"{len(fingers)} fingers in, {len(found)} instances out" in last_line(output)

    source_lines = FIXTURE.read_text().splitlines()
    written = target.read_text().splitlines()
    assert [line for line in written[1:] if not line.startswith("X")] == \
           [line for line in source_lines[1:] if not line.startswith("X")]

    # A second pass finds nothing left to merge
    again = tmp_path / "again.spice"
    assert merged.main([str(target), str(again)]) == 0
    assert again.read_text() == target.read_text()
