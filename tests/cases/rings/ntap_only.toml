# ==============================================================================
# ntap_only.toml  PMOS row described with its n+ tap ring alone
# ==============================================================================

[cell]
name  = "ring_pmos"
ports = ["D1", "D2", "G", "S", "VDDA", "VSUB"]

[unit]
device = "sg13_hv_pmos"
w      = 5
l      = 0.5

[device.MA]
d = "D1"
g = "G"
s = "S"
b = "VDDA"

[device.MB]
d = "D2"
g = "G"
s = "S"
b = "VDDA"

[device.MD]
d     = "VDDA"
g     = "VDDA"
s     = "VDDA"
b     = "VDDA"
dummy = true

[[grid]]
name   = "row"
legend = { A = "MA", B = "MB", D = "MD" }
rows   = """
D A B B A D
"""

[[ring]]
kind   = "ntap"
supply = "VDDA"
