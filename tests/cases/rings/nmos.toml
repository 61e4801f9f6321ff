# ==============================================================================
# nmos.toml  NMOS row in an nwell ring and a p+ substrate ring
# ==============================================================================

[cell]
name  = "ring_nmos"
ports = ["D1", "D2", "G", "S", "VSSA", "VDDA", "VSUB"]

[unit]
device = "sg13_hv_nmos"
w      = 5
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

[device.MD]
d     = "VSSA"
g     = "VSSA"
s     = "VSSA"
b     = "VSSA"
dummy = true

[[grid]]
name   = "row"
legend = { A = "MA", B = "MB", D = "MD" }
rows   = """
D A B B A D
"""

[[ring]]
kind   = "nwell"
supply = "VDDA"
well   = "VSSA"

[[ring]]
kind   = "psub"
supply = "VSUB"
