# ==============================================================================
# limits_no_corners.toml  Specification with an empty corner list
# ==============================================================================

corner = []
