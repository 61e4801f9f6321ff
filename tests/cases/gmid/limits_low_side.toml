# ==============================================================================
# limits_low_side.toml  Residue gain band narrower below 2
# ==============================================================================

[[spec]]
name = "residue_gain_corners"
min  = 1.9985
max  = 2.002
unit = "V/V"
