# ==============================================================================
# mos_mirror.toml  Interdigitated 1:1:1 PMOS mirror with dummies
# ==============================================================================

[cell]
name  = "mos_mirror"
ports = ["G", "D2", "D3", "VDDA"]

[unit]
device = "sg13_hv_pmos"
w      = 2.0
l      = 0.5

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

[device.MA]
d = "G"
g = "G"
s = "VDDA"
b = "VDDA"

[device.MB]
d = "D2"
g = "G"
s = "VDDA"
b = "VDDA"

[device.MC]
d = "D3"
g = "G"
s = "VDDA"
b = "VDDA"

[device.MD]
d     = "VDDA"
g     = "VDDA"
s     = "VDDA"
b     = "VDDA"
dummy = true

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

[[grid]]
name   = "mirror"
legend = { A = "MA", B = "MB", C = "MC", D = "MD" }
rows   = """
D A A B B C C C C B B A A D
"""
