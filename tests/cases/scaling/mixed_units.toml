# ==============================================================================
# mixed_units.toml  Capacitor array whose C2 units are larger than C1
# ==============================================================================

[cell]
name  = "mixed_units"
ports = ["XP", "C1P", "C2P", "VSSA"]
ground = "VSSA"

[unit]
device = "cap_cmim"
w      = 12.91
l      = 12.91

[device.C1P]
top    = "XP"
bottom = "C1P"

[device.C2P]
top    = "XP"
bottom = "C2P"
w      = 14.0

[device.DUMMY]
top    = "VSSA"
bottom = "VSSA"
dummy  = true

[[grid]]
name   = "caps"
legend = { A = "C1P", B = "C2P", D = "DUMMY" }
rows   = """
D D D D
D A B D
D B A D
D D D D
"""
