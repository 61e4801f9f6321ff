# ==============================================================================
# mos_two.toml  One-row NMOS pair of two fingers each
# ==============================================================================

[cell]
name  = "mos_two"
ports = ["D1", "D2", "G", "S", "VSSA"]

[unit]
device = "sg13_hv_nmos"
w      = 2.0
l      = 0.5

[device.MA]
d = "D1"
g = "G"
s = "S"
b = "VSSA"

[device.MB]
d = "D2"
g = "G"
s = "S"
b = "VSSA"

[[grid]]
name   = "pair"
legend = { A = "MA", B = "MB" }
rows   = """
A B B A
"""
