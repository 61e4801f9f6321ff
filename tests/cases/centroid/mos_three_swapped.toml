# ==============================================================================
# mos_three_swapped.toml  Three NMOS drains, devices and rows in another order
# ==============================================================================

[cell]
name  = "three"
ports = ["DA", "DB", "DC", "G", "S", "VSSA"]

[unit]
device = "sg13_hv_nmos"
w      = 2.0
l      = 0.5

[device.MC]
d = "DC"
g = "G"
s = "S"
b = "VSSA"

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

[[grid]]
name   = "three"
legend = { C = "MC", A = "MA", B = "MB" }
rows   = """
C C A A B B B B A A C C
"""
