# ==============================================================================
# limits_text_min.toml  Residue gain row with a word for its minimum
# ==============================================================================

[[corner]]
name    = "tt"
process = "tt"
cap     = "typ"
vdd     = 3.3
temp    = 27

[[spec]]
name = "residue_gain_corners"
min  = "low"
max  = 2.002
unit = "V/V"
