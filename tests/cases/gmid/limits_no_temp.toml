# ==============================================================================
# limits_no_temp.toml  Corner without its temperature
# ==============================================================================

[[corner]]
name    = "tt"
process = "tt"
cap     = "typ"
vdd     = 3.3
