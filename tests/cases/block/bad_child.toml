# ==============================================================================
# bad_child.toml  Block over a block with a fault
# ==============================================================================

[cell]
name  = "bad_child"
ports = ["A", "B", "VSSA"]

[[instance]]
name = "XINNER"
cell = "bad_inner"
pins = { A = "A", B = "B", VSSA = "VSSA" }
