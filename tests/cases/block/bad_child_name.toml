# ==============================================================================
# bad_child_name.toml  Instance of a cell whose description has another name
# ==============================================================================

[cell]
name  = "bad_child_name"
ports = ["A", "B", "VSSA"]

[[instance]]
name = "XINNER"
cell = "part_misnamed"
pins = { A = "A", B = "B", VSSA = "VSSA" }
