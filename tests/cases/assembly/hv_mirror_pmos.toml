# ==============================================================================
# hv_mirror_pmos.toml  Interdigitated 1:1:1 sg13_hv_pmos mirror
# ==============================================================================
# MA is the diode-connected reference. Two-finger groups keep one source
# diffusion between every pair of fingers, and AABBCC mirrored about the row
# centre puts all three drains on one centroid.

[cell]
name  = "hv_mirror_pmos"
ports = ["G", "D2", "D3", "VDDA", "VSUB"]

[unit]
device = "sg13_hv_pmos"
w      = 5
l      = 2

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

[[grid]]
name   = "mirror"
legend = { A = "MA", B = "MB", C = "MC", D = "MD" }
rows   = """
D A A B B C C C C B B A A D
"""

[[ring]]
kind   = "ntap"
supply = "VDDA"

[[ring]]
kind   = "psub"
supply = "VSUB"
