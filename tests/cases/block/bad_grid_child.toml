# ==============================================================================
# bad_grid_child.toml  Block over a grid cell with a fault
# ==============================================================================

[cell]
name  = "bad_grid_child"
ports = ["G", "D2", "VSSA", "VDDA"]

[[instance]]
name = "XM"
cell = "bad_grid"
pins = { G = "G", D2 = "D2", VSSA = "VSSA", VDDA = "VDDA", VSUB = "VSSA" }
