# ==============================================================================
# edge_ring.toml  Ring on the mirror edges and clear of the capacitor
# ==============================================================================

[cell]
name  = "edge_ring"
ports = ["VSUB"]
nets  = ["G", "D2", "D3", "VDDA", "CT", "CB"]

[[instance]]
name = "M1"
cell = "hv_mirror_pmos"
at   = [0, 0]
pins = { G = "G", D2 = "D2", D3 = "D3", VDDA = "VDDA", VSUB = "VSUB" }

[[instance]]
name   = "C1"
device = "cap_cmim"
w      = 10
l      = 10
at     = [0, 20]
pins   = { top = "CT", bottom = "CB" }

[[route]]
net   = "VSUB"
layer = "Metal3"
width = 0.6
path  = ["M1.VSUB", ["M1.VSUB", -4.25]]

[[ring]]
kind     = "psub"
supply   = "VSUB"
encloses = ["M1"]
box      = [-20.49, -4, 27.09, 18.9]
