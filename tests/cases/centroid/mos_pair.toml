# ==============================================================================
# mos_pair.toml  Two-row common-centroid NMOS pair with dummies
# ==============================================================================

[cell]
name  = "mos_pair"
ports = ["D1", "D2", "G1", "G2", "S", "VSSA"]

[unit]
device = "sg13_hv_nmos"
w      = 2.0
l      = 0.5

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

[device.MA]
d = "D1"
g = "G1"
s = "S"
b = "VSSA"

[device.MB]
d = "D2"
g = "G2"
s = "S"
b = "VSSA"

[device.MD]
d     = "VSSA"
g     = "VSSA"
s     = "VSSA"
b     = "VSSA"
dummy = true

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

[[grid]]
name   = "pair"
legend = { A = "MA", B = "MB", D = "MD" }
rows   = """
D A B B A D
D B A A B D
"""
