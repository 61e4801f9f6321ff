# ==============================================================================
# limits_high_side.toml  Residue gain band narrower above 2
# ==============================================================================

[[spec]]
name = "residue_gain_corners"
min  = 1.998
max  = 2.0015
unit = "V/V"
