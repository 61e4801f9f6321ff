# ==============================================================================
# bad_open_net.toml  Route of an inner net that starts in the open
# ==============================================================================

[cell]
name  = "bad_open_net"
ports = ["G", "OUT", "VDDA", "VSUB"]
nets  = ["D3A", "D3B", "DB"]

[[instance]]
name = "M1"
cell = "hv_mirror_pmos"
at   = [0, 0]
pins = { G = "G", D2 = "OUT", D3 = "D3A", VDDA = "VDDA", VSUB = "VSUB" }

[[instance]]
name   = "M2"
cell   = "hv_mirror_pmos"
at     = [60, 0]
orient = "MY"
pins   = { G = "G", D2 = "OUT", D3 = "D3B", VDDA = "VDDA", VSUB = "VSUB" }

[[instance]]
name   = "C1"
device = "cap_cmim"
w      = 10
l      = 10
at     = [20, -40]
pins   = { top = "OUT", bottom = "DB" }

[[route]]
net   = "G"
layer = "Metal4"
width = 0.8
path  = [["M1.G", -15], ["M2.G", -15]]
taps  = ["M1.G", "M2.G"]

[[route]]
net       = "OUT"
layer     = "Metal4"
width     = 1.4
tap_width = 0.8
path      = [["M1.D2", -17], ["M2.D2", -17]]
taps      = ["M1.D2", "M2.D2"]

[[route]]
net   = "VDDA"
layer = "Metal4"
width = 0.8
path  = [["M1.VDDA", -19], ["M2.VDDA", -19]]
taps  = ["M1.VDDA", "M2.VDDA"]

[[route]]
net   = "VSUB"
layer = "Metal4"
width = 0.8
path  = [["M1.VSUB", -21], ["M2.VSUB", -21]]
taps  = ["M1.VSUB", { pin = "M2.VSUB", layer = "Metal5" }]

[[route]]
net   = "OUT"
layer = "TopMetal1"
width = 1.64
path  = ["C1.top", ["C1.top", -17]]

[[route]]
net   = "DB"
layer = "Metal5"
width = 0.5
path  = [["C1.bottom", -50], "C1.bottom"]
