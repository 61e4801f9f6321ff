# ==============================================================================
# limits_text_vdd.toml  Corner with a word for its supply
# ==============================================================================

[[corner]]
name    = "tt"
process = "tt"
cap     = "typ"
vdd     = "high"
temp    = 27
