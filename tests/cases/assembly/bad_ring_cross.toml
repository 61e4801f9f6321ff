# ==============================================================================
# bad_ring_cross.toml  Ring band 0.1 um into a capacitor it does not name
# ==============================================================================

[cell]
name  = "bad_ring_cross"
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
box      = [-20.49, -4, 27.09, 19]
