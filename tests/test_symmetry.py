# ==============================================================================
# test_symmetry.py  Pair symmetry check on extracted block netlists
# ==============================================================================

import pytest

from alrune.checks.symmetry import measure, netlist_name, read_description, report
from check_helpers import ROOT, last_line, run_module

CASES = ROOT / "tests" / "cases" / "symmetry"
BLOCK = CASES / "block.toml"

PORTS = ["INP", "INN", "OUTP", "OUTN", "CLK", "VDD", "VSS"]

DEVICES = [
    "X0 xamp_xp INP xamp_tail VSS sg13_hv_nmos w=2u l=0.5u",
    "X1 xamp_xn INN xamp_tail VSS sg13_hv_nmos w=2u l=0.5u",
    "X2 OUTP cm xamp_xp VSS sg13_hv_nmos w=2u l=0.5u",
    "X3 OUTN cm xamp_xn VSS sg13_hv_nmos w=2u l=0.5u",
    "X4 OUTP CLK OUTN VSS sg13_hv_nmos w=1u l=0.5u",
]

# Balanced couplings in fF, spelled as Magic writes them
BALANCED = {
    ("CLK", "OUTP"):           2.0,
    ("CLK", "OUTN"):           2.0,
    ("OUTP", "cm"):            1.0,
    ("OUTN", "cm"):            1.0,
    ("INP", "xamp_tail"):      5.0,
    ("INN", "xamp_tail"):      5.0,
    ("OUTP", "VDD"):           30.0,
    ("OUTN", "VDD"):           30.0,
    ("OUTP", "VSS"):           20.0,
    ("OUTN", "VSS"):           20.0,
    ("INP", "VSS"):            3.0,
    ("INN", "VSS"):            3.0,
    ("xamp_xp", "VSS"):        20.0,
    ("xamp_xn", "VSS"):        20.0,
    ("OUTP", "xamp_xp"):       4.0,
    ("OUTN", "xamp_xn"):       4.0,
    ("OUTP", "xamp_xn"):       0.5,
    ("OUTN", "xamp_xp"):       0.5,
    ("OUTP", "OUTN"):          3.0,
}


def netlist(folder, changes=None, drop=(), extra=(), cell="diff"):
    """A small extracted netlist of the test block, written as Magic writes one."""
    couplings = {**BALANCED, **(changes or {})}

    def kept(nodes):
        return not set(nodes) & set(drop)

    lines = [f"* {cell}, extracted by Magic",
             ".subckt " + " ".join([cell] + [port for port in PORTS if kept([port])])]
    lines += [line for line in DEVICES if kept(line.split()[1:5])]
    for index, ((first, second), value) in enumerate(couplings.items()):
        if kept([first, second]):
            lines.append(f"Cw{index} {first} {second} {value:.6g}e-15")
    lines += list(extra)
    lines.append(f".ends {cell}")
    path = folder / "diff.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def description(folder, table):
    """The test block with its [symmetry] table replaced."""
    text = BLOCK.read_text()
    path = folder / "block.toml"
    path.write_text(text[:text.index("[symmetry]")] + table)
    return path


def row(result, positive, label):
    [found] = [row for group in result.groups for row in group.rows
               if group.positive == positive and row.label == label]
    return found


def run(extracted, block=BLOCK):
    return run_module("alrune.checks.symmetry", block, extracted)


# ------------------------------------------------------------------------------
# Names
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, flat", [
    ("AMP.FP",   "xamp_fp"),
    ("CMFB.RP1", "xcmfb_rp1"),
    ("VOUTP",    "voutp"),
    ("VBT",      "vbt"),
])
def test_netlist_names(name, flat):
    assert netlist_name(name) == flat


def test_ota_description():
    symmetry = read_description(ROOT / "cells" / "ota.toml")
    assert symmetry.name == "ota"
    assert len(symmetry.pairs) == 7
    assert ("CMFB.RP1", "CMFB.RN1") in symmetry.pairs
    assert len(symmetry.quiet) == 10


def test_names_compare_without_case(tmp_path):
    extracted = netlist(tmp_path, extra=["Cw99 outp XAMP_XN 0.01e-15"])
    result = measure(BLOCK, extracted)
    assert result.passed, report(result)
    assert "outp" not in result.swinging and "XAMP_XN" not in result.swinging
    assert row(result, "OUTP", "AMP.XN | AMP.XP").first == pytest.approx(0.51, abs=1e-9)


# ------------------------------------------------------------------------------
# Balanced block
# ------------------------------------------------------------------------------

def test_balanced_block_passes(tmp_path):
    result = measure(BLOCK, netlist(tmp_path))
    assert result.passed, report(result)
    assert result.swinging == ["CLK", "cm", "xamp_tail"]

    # 3 swinging nets and a quiet total per pair, 2 rows per later pair
    assert len(result.rows) == 3 * 4 + 2 * 3

    code, output = run(netlist(tmp_path))
    assert code == 0, output
    assert last_line(output).startswith("symmetry: PASS 18 comparisons in 3 pairs")


def test_couplings_add_up_over_lines(tmp_path):
    # CLK to OUTP is split over two lines, one of them continued
    changes = {("CLK", "OUTP"): 1.5}
    extra = ["Cw98 OUTP CLK", "+ 0.5e-15"]
    result = measure(BLOCK, netlist(tmp_path, changes, extra=extra))
    assert result.passed, report(result)
    assert row(result, "OUTP", "CLK").first == pytest.approx(2.0, abs=1e-9)


def test_pair_net_is_not_swinging(tmp_path):
    result = measure(BLOCK, netlist(tmp_path))
    labels = [row.label for group in result.groups for row in group.rows]
    assert not {"OUTP", "OUTN", "xamp_xp", "xamp_xn", "VDD", "VSS"} & set(labels)


# ------------------------------------------------------------------------------
# Tolerances
# ------------------------------------------------------------------------------

# CLK to OUTP against CLK to OUTN. At 10 fF the limit is 1 fF, below 1 fF the
# 0.1 fF floor holds.
@pytest.mark.parametrize("positive, negative, passed", [
    (10.0, 9.01, True),
    (10.0, 8.99, False),
    (9.01, 10.0, True),
    (8.99, 10.0, False),
    (10.0, 9.0,  True),
    (9.0,  10.0, True),
    (0.5,  0.41, True),
    (0.5,  0.39, False),
    (0.41, 0.5,  True),
    (0.39, 0.5,  False),
    (0.5,  0.4,  True),
    (0.4,  0.5,  True),
])
def test_swinging_net_tolerance(tmp_path, positive, negative, passed):
    result = measure(BLOCK, netlist(tmp_path, {("CLK", "OUTP"): positive, ("CLK", "OUTN"): negative}))
    clock = row(result, "OUTP", "CLK")
    assert clock.limit == pytest.approx(max(0.1 * max(positive, negative), 0.1), abs=1e-9)
    assert clock.passed is passed
    assert result.passed is passed
    assert [(group.positive, row.label) for group, row in result.failures] == ([] if passed else [("OUTP", "CLK")])


# OUTP and OUTN each carry 30 fF to VDD, so their totals are 50 fF and 30 fF
# plus the VSS coupling, and the limit is 1 fF.
@pytest.mark.parametrize("positive, negative, passed", [
    (20.0,  19.01, True),
    (20.0,  18.99, False),
    (19.01, 20.0,  True),
    (18.99, 20.0,  False),
    (20.0,  19.0,  True),
    (19.0,  20.0,  True),
])
def test_quiet_total_tolerance(tmp_path, positive, negative, passed):
    result = measure(BLOCK, netlist(tmp_path, {("OUTP", "VSS"): positive, ("OUTN", "VSS"): negative}))
    total = row(result, "OUTP", "quiet total")
    assert total.limit == pytest.approx(1.0, abs=1e-9)
    assert total.passed is passed
    assert [(group.positive, row.label) for group, row in result.failures] == \
        ([] if passed else [("OUTP", "quiet total")])


def test_abba_row_with_end_dummies_passes():
    # OUTP and OUTN differ by 1 fF to each supply, which no swinging net may
    result = measure(BLOCK, CASES / "abba.spice")
    assert result.passed, report(result)
    total = row(result, "OUTP", "quiet total")
    assert (total.first, total.second) == pytest.approx((11.0, 11.0), abs=1e-9)


# ------------------------------------------------------------------------------
# Pairs against pairs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("changes, label, first, second", [
    ({("OUTP", "xamp_xn"): 0.8}, "AMP.XN | AMP.XP", 0.8, 0.5),
    ({("OUTN", "xamp_xp"): 0.8}, "AMP.XN | AMP.XP", 0.5, 0.8),
    ({("OUTP", "xamp_xp"): 5.0}, "AMP.XP | AMP.XN", 5.0, 4.0),
])
def test_pair_against_pair(tmp_path, changes, label, first, second):
    extracted = netlist(tmp_path, changes)
    result = measure(BLOCK, extracted)
    assert [(group.positive, row.label) for group, row in result.failures] == [("OUTP", label)]
    failed = row(result, "OUTP", label)
    assert (failed.first, failed.second) == pytest.approx((first, second), abs=1e-9)

    # Reported once, under the pair named first
    code, output = run(extracted)
    assert code == 1, output
    failing = [line for line in output.splitlines() if line.endswith("FAIL")]
    assert len(failing) == 1 and failing[0].split()[:3] == label.split()
    assert last_line(output).startswith(f"symmetry: FAIL 1 of 18 comparisons out of tolerance, "
                                        f"worst OUTP OUTN {label} {first:.4f} fF against {second:.4f} fF")


def test_report_lines(tmp_path):
    code, output = run(netlist(tmp_path, {("CLK", "OUTP"): 3.0}))
    assert code == 1, output
    lines = output.splitlines()
    start = lines.index("OUTP OUTN")
    assert lines[start + 1].split() == ["net", "OUTP", "fF", "OUTN", "fF", "limit", "fF", "verdict"]
    assert lines[start + 2].split() == ["CLK", "3.0000", "2.0000", "0.3000", "FAIL"]
    assert lines[start + 3].split()[-1] == "pass"


# ------------------------------------------------------------------------------
# Netlists that cannot be read
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("drop, words", [
    (["xamp_xn"], "no net AMP.XN (xamp_xn) in diff"),
    (["VDD"],     "no net VDD (vdd) in diff"),
])
def test_named_net_missing_from_netlist(tmp_path, drop, words):
    code, output = run(netlist(tmp_path, drop=drop))
    assert code == 2, output
    assert last_line(output).startswith("symmetry: FAIL cannot read input")
    assert words in last_line(output)


@pytest.mark.parametrize("line, words", [
    ("Cw90 OUTP OUTN 2.0.2e-15", "unreadable number '2.0.2e-15'"),
    ("Cw90 OUTP OUTN",           "line not understood: Cw90 OUTP OUTN"),
    ("Cw90 OUTP OUTN 1f m=2",    "Cw90 carries more than a value"),
    ("Cw90 OUTP OUTN -1f",       "negative capacitance on Cw90"),
    ("Cw90 OUTP OUTN nan",       "unreadable number 'nan'"),
    ("D0 OUTP VSS diode",        "line not understood: D0"),
])
def test_garbled_line(tmp_path, line, words):
    code, output = run(netlist(tmp_path, extra=[line]))
    assert code == 2, output
    assert last_line(output).startswith("symmetry: FAIL cannot read input")
    assert words in last_line(output)


@pytest.mark.parametrize("text, words", [
    ("",                                            "empty file"),
    ("* diff, extracted by Magic\n",                "no .subckt line"),
    ("Cw0 OUTP OUTN 1f\n",                          "no .subckt before"),
    (".subckt diff OUTP OUTN\nCw0 OUTP OUTN 1f\n",  "has no .ends"),
    (".subckt diff OUTP OUTN\n.ends diff\n",        "no coupling capacitor in diff"),
    ("+ 1f\n",                                      "continuation line with nothing to continue"),
])
def test_unreadable_netlist(tmp_path, text, words):
    path = tmp_path / "diff.spice"
    path.write_text(text)
    code, output = run(path)
    assert code == 2, output
    assert words in last_line(output)


def test_missing_netlist(tmp_path):
    code, output = run(tmp_path / "absent.spice")
    assert code == 2, output
    assert last_line(output) == f"symmetry: FAIL cannot read input, {tmp_path / 'absent.spice'}: file not found"


def test_other_cell(tmp_path):
    code, output = run(netlist(tmp_path, cell="other"))
    assert code == 2, output
    assert "subcircuit other found, diff expected" in last_line(output)


def test_wrong_argument_count():
    code, output = run_module("alrune.checks.symmetry", BLOCK)
    assert code == 2
    assert last_line(output).startswith("symmetry: FAIL cannot read input")


# ------------------------------------------------------------------------------
# Descriptions that cannot be read
# ------------------------------------------------------------------------------

PAIRS = 'pairs = [["INP", "INN"], ["OUTP", "OUTN"]]\n'
QUIET = 'quiet = ["VDD", "VSS"]\n'


@pytest.mark.parametrize("table, words", [
    ("[symmetry]\n" + PAIRS + QUIET + "clocks = [\"CLK\"]\n", "unknown key clocks in [symmetry]"),
    ("[symmetry]\npairs = []\n" + QUIET,                    "must be a list of at least one pair"),
    ("[symmetry]\npairs = [[\"INP\"]]\n" + QUIET,           "must hold exactly two nets"),
    ("[symmetry]\npairs = [[\"INP\", \"INN\", \"CLK\"]]\n" + QUIET, "must hold exactly two nets"),
    ("[symmetry]\npairs = [\"INP\", \"INN\"]\n" + QUIET,    "must be a list of net names"),
    ("[symmetry]\npairs = [[\"INP\", 1]]\n" + QUIET,        "must be a list of net names"),
    ("[symmetry]\n" + PAIRS + 'quiet = ["VDD", "OUTN"]\n',  "OUTN is both quiet and paired"),
    ("[symmetry]\npairs = [[\"INP\", \"INN\"], [\"INN\", \"OUTN\"]]\n" + QUIET, "INN is named twice"),
    ("[symmetry]\n" + PAIRS + 'quiet = ["AMP.VB", "AMP.vb"]\n', "AMP.VB and AMP.vb in [symmetry] are one net"),
    ("[symmetry]\n" + PAIRS + "quiet = []\n",               "quiet of [symmetry] is empty"),
    ("[symmetry]\n" + PAIRS,                                "[symmetry] has no quiet"),
    ("[symmetry]\n" + QUIET,                                "[symmetry] has no pairs"),
    ("[symmetry]\npairs = [[\"OPA.XP\", \"OPA.XN\"]]\n" + QUIET, "OPA.XP names no instance OPA"),
    ("[symmetry]\npairs = [[\"AMP.X.P\", \"AMP.XN\"]]\n" + QUIET, "'AMP.X.P' must be NET or INSTANCE.NET"),
    ("[symmetry]\npairs = [[\"FP\", \"FN\"]]\n" + QUIET,    "FP is neither a port nor a net of [cell]"),
    ("[symmetry]\npairs = [[\"INP\" \"INN\"]]\n" + QUIET,   "cannot read description"),
    ("",                                                    "no [symmetry] table"),
])
def test_garbled_description(tmp_path, table, words):
    code, output = run(netlist(tmp_path), description(tmp_path, table))
    assert code == 2, output
    assert last_line(output).startswith("symmetry: FAIL cannot read input")
    assert words in last_line(output)


def test_missing_description(tmp_path):
    code, output = run(netlist(tmp_path), tmp_path / "absent.toml")
    assert code == 2, output
    assert "description not found" in last_line(output)


# ------------------------------------------------------------------------------
# The extracted OTA
# ------------------------------------------------------------------------------

def test_merged_ota_passes():
    """make check-symmetry on the sign-off netlist that make merged writes."""
    extracted = ROOT / "build" / "merged" / "ota.spice"
    if not extracted.is_file():
        pytest.fail(f"{extracted} is missing: run make merged first")
    code, text = run_module("alrune.checks.symmetry", ROOT / "cells" / "ota.toml", extracted)
    assert code == 0, text
    assert last_line(text).startswith("symmetry: PASS")
