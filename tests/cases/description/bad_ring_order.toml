# ==============================================================================
# bad_ring_order.toml  p+ ring listed inside the n-well ring
# ==============================================================================

[cell]
name  = "mos_pair"
ports = ["D1", "D2", "G", "S", "VSSA", "VDDA", "VSUB"]

[unit]
device = "sg13_hv_nmos"
w      = 2.0
l      = 0.45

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

[device.MD]
d     = "VSSA"
g     = "VSSA"
s     = "VSSA"
b     = "VSSA"
dummy = true

[[grid]]
name   = "pair"
legend = { A = "MA", B = "MB", D = "MD" }
rows   = """
D A B B A D
"""

[[ring]]
kind   = "psub"
supply = "VSUB"

[[ring]]
kind   = "nwell"
supply = "VDDA"
well   = "VSSA"
