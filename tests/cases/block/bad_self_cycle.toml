# ==============================================================================
# bad_self_cycle.toml  Block that holds itself
# ==============================================================================

[cell]
name  = "bad_self_cycle"
ports = ["A", "B"]

[[instance]]
name   = "C0"
device = "cap_cmim"
w      = 5
l      = 5
pins   = { top = "A", bottom = "B" }

[[instance]]
name = "XSELF"
cell = "bad_self_cycle"
pins = { A = "A", B = "B" }
