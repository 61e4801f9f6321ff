# ==============================================================================
# good_open_port.toml  Valid block with a port that no pin uses
# ==============================================================================

[cell]
name  = "good_open_port"
ports = ["TOP", "BOTTOM", "VSUB"]

[[instance]]
name   = "C0"
device = "cap_cmim"
w      = 5
l      = 5
pins   = { top = "TOP", bottom = "BOTTOM" }
