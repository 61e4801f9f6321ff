# ==============================================================================
# mos_three.toml  Three NMOS drains, devices in letter order
# ==============================================================================

[cell]
name  = "three"
ports = ["DA", "DB", "DC", "G", "S", "VSSA"]

[unit]
device = "sg13_hv_nmos"
w      = 2.0
l      = 0.5

[device.MA]
d = "DA"
g = "G"
s = "S"
b = "VSSA"

[device.MB]
d = "DB"
g = "G"
s = "S"
b = "VSSA"

[device.MC]
d = "DC"
g = "G"
s = "S"
b = "VSSA"

[[grid]]
name   = "three"
legend = { A = "MA", B = "MB", C = "MC" }
rows   = """
A A B B C C C C B B A A
"""
