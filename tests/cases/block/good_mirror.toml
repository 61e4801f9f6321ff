# ==============================================================================
# good_mirror.toml  Small sg13_hv_nmos mirror used inside the test blocks
# ==============================================================================

[cell]
name  = "good_mirror"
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
"""

[[ring]]
kind   = "nwell"
supply = "VDDA"
well   = "VSSA"

[[ring]]
kind   = "psub"
supply = "VSUB"
