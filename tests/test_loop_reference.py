# ==============================================================================
# test_loop_reference.py  Probe gain against ideal DC feedback at tt
# ==============================================================================

from signoff_runs import Run, simulate_all

SCHEMATIC = ("--schematic", "--corner", "tt")
SWINGS    = (("m050", 1), ("000", 2), ("p050", 3))
AGREE_DB  = 0.5


def test_probe_gain_agrees_with_ideal_feedback():
    runs = simulate_all([Run("loopgain_schematic", "loopgain", SCHEMATIC),
                         Run("openloop_schematic", "ota_openloop", SCHEMATIC)])
    probe, reference = runs["loopgain_schematic"].values, runs["openloop_schematic"].values
    assert "ota_gain_m050_db" in probe, runs["loopgain_schematic"].text
    assert "openloop_gain_db_1" in reference, runs["openloop_schematic"].text
    for label, index in SWINGS:
        assert reference[f"swing_{index}"] == {"m050": -0.5, "000": 0.0, "p050": 0.5}[label]
        difference = probe[f"ota_gain_{label}_db"] - reference[f"openloop_gain_db_{index}"]
        assert abs(difference) <= AGREE_DB, f"swing {label}: probe and reference differ by {difference:.3f} dB"
