# ==============================================================================
# test_spice.py  Batch ngspice runner failures
# ==============================================================================

import pytest

from alrune import spice
from alrune.spice import BenchError

DECK = """divider
v1 a 0 1
r1 a b 1k
r2 b 0 1k
.control
op
let half_v = v(b)
echo half_v = $&half_v
.endc
.end
"""


def test_figure_is_read(tmp_path):
    assert spice.run(tmp_path, "divider", DECK, ("half_v",))["half_v"] == pytest.approx(0.5)


def test_missing_figure_fails(tmp_path):
    with pytest.raises(BenchError, match="printed no quarter_v"):
        spice.run(tmp_path, "divider", DECK, ("quarter_v",))


def test_time_out_fails(tmp_path):
    with pytest.raises(BenchError, match="ran past"):
        spice.run(tmp_path, "divider", DECK.replace("op", "tran 1p 1m"), ("half_v",), timeout=0.01)


def test_broken_deck_fails(tmp_path):
    with pytest.raises(BenchError, match="ngspice failed"):
        spice.run(tmp_path, "divider", DECK.replace("r2 b 0 1k", "r2 b 0 zz"), ("half_v",))


def test_numbers_of_a_row():
    assert spice.numbers(["1", "-2.5e-3"], "here") == [1.0, -0.0025]
    with pytest.raises(BenchError, match="here: unreadable row"):
        spice.numbers(["1", "x"], "here")
    with pytest.raises(BenchError, match="here: sweep row not finite"):
        spice.numbers(["1", "inf"], "here", "sweep row")
