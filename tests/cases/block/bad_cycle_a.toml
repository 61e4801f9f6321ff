# ==============================================================================
# bad_cycle_a.toml  Block that holds bad_cycle_b, which holds it
# ==============================================================================

[cell]
name  = "bad_cycle_a"
ports = ["A", "B"]

[[instance]]
name = "XB"
cell = "bad_cycle_b"
pins = { A = "A", B = "B" }
