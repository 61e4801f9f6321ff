# ==============================================================================
# limits_garbled.toml  Corner table with an unclosed header
# ==============================================================================

[[corner]
name    = "tt"
process = "tt"
