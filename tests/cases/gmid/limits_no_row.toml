# ==============================================================================
# limits_no_row.toml  Corners without the residue gain row
# ==============================================================================

[[corner]]
name    = "tt"
process = "tt"
cap     = "typ"
vdd     = 3.3
temp    = 27

[[spec]]
name = "settling"
max  = 20
unit = "ns"
