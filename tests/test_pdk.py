# ==============================================================================
# test_pdk.py  Kit location and layer number tests
# ==============================================================================

import os
from pathlib import Path

import pytest

from alrune.pdk import KitError, kit_root, layer, layers


@pytest.fixture(autouse=True)
def fresh_layers():
    layers.cache_clear()
    yield
    layers.cache_clear()


def test_layers():
    table = layers()
    assert table["Metal5.drawing"]    == (67, 0)
    assert table["MIM.drawing"]       == (36, 0)
    assert table["Vmim.drawing"]      == (129, 0)
    assert table["TopMetal1.drawing"] == (126, 0)
    assert table["Metal5.pin"]        == (67, 2)
    assert layer("Metal5", "pin")     == (67, 2)


def test_missing_kit():
    missing = str(Path(os.environ["PDK_ROOT"]) / "nokit")
    with pytest.raises(KitError, match="nokit") as caught:
        kit_root("nokit")
    assert missing in str(caught.value)
    with pytest.raises(KitError) as caught:
        layers("nokit")
    assert missing in str(caught.value)


def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        kit_root()
    with pytest.raises(KitError, match="PDK_ROOT"):
        layers()
