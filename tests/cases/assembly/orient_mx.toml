# ==============================================================================
# orient_mx.toml  One mirror placed MX
# ==============================================================================

[cell]
name  = "orient"
ports = ["G", "D2", "D3", "VDDA", "VSUB"]

[[instance]]
name   = "M1"
cell   = "hv_mirror_pmos"
at     = [0, 0]
orient = "MX"
pins   = { G = "G", D2 = "D2", D3 = "D3", VDDA = "VDDA", VSUB = "VSUB" }

[[route]]
net   = "G"
layer = "Metal3"
width = 0.6
path  = ["M1.G", "M1.G"]

[[route]]
net   = "D2"
layer = "Metal3"
width = 0.6
path  = ["M1.D2", "M1.D2"]

[[route]]
net   = "D3"
layer = "Metal3"
width = 0.6
path  = ["M1.D3", "M1.D3"]

[[route]]
net   = "VDDA"
layer = "Metal3"
width = 0.6
path  = ["M1.VDDA", "M1.VDDA"]

[[route]]
net   = "VSUB"
layer = "Metal3"
width = 0.6
path  = ["M1.VSUB", "M1.VSUB"]
