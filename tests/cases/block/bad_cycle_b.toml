# ==============================================================================
# bad_cycle_b.toml  Block that holds bad_cycle_a, which holds it
# ==============================================================================

[cell]
name  = "bad_cycle_b"
ports = ["A", "B"]

[[instance]]
name = "XA"
cell = "bad_cycle_a"
pins = { A = "A", B = "B" }
