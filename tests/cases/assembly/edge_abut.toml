# ==============================================================================
# edge_abut.toml  Mirrors that abut
# ==============================================================================

[cell]
name  = "edge_abut"
ports = ["G"]
nets  = ["D2A", "D3A", "D2B", "D3B", "VDDA", "VSUB"]

[[instance]]
name = "M1"
cell = "hv_mirror_pmos"
at   = [0, 0]
pins = { G = "G", D2 = "D2A", D3 = "D3A", VDDA = "VDDA", VSUB = "VSUB" }

[[instance]]
name   = "M2"
cell   = "hv_mirror_pmos"
at     = [0, -8]
orient = "MX"
pins   = { G = "G", D2 = "D2B", D3 = "D3B", VDDA = "VDDA", VSUB = "VSUB" }

[[route]]
net   = "G"
layer = "Metal3"
width = 0.3
path  = ["M1.G", "M2.G"]
