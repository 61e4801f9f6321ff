# ==============================================================================
# part_misnamed.toml  Block named otherwise than its file
# ==============================================================================

[cell]
name  = "inner"
ports = ["A", "B", "VSSA"]

[[instance]]
name   = "CA"
device = "cap_cmim"
w      = 5
l      = 5
pins   = { top = "A", bottom = "B" }
