# ==============================================================================
# bad_grid.toml  Mirror with ragged rows
# ==============================================================================

[cell]
name  = "bad_grid"
ports = ["G", "D2", "VSSA", "VDDA", "VSUB"]

[unit]
device = "sg13_hv_nmos"
w      = 2.5
l      = 1

[device.MA]
d = "G"
g = "G"
s = "VSSA"
b = "VSSA"

[device.MB]
d = "D2"
g = "G"
s = "VSSA"
b = "VSSA"

[device.MD]
d     = "VSSA"
g     = "VSSA"
s     = "VSSA"
b     = "VSSA"
dummy = true

[[grid]]
name   = "mirror"
legend = { A = "MA", B = "MB", D = "MD" }
rows   = """
D A B B A D
D A B B A
"""

[[ring]]
kind   = "nwell"
supply = "VDDA"
well   = "VSSA"

[[ring]]
kind   = "psub"
supply = "VSUB"
