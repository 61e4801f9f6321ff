# ==============================================================================
# abba.toml  Two-capacitor common-centroid array, 4 by 4
# ==============================================================================

[cell]
name   = "abba"
ports  = ["XP", "C1P", "C2P", "VSSA"]
ground = "VSSA"

[unit]
device = "cap_cmim"
w      = 10.0
l      = 10.0

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

[device.C1P]
top    = "XP"
bottom = "C1P"

[device.C2P]
top    = "XP"
bottom = "C2P"

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

[[grid]]
name   = "caps"
legend = { A = "C1P", B = "C2P" }
rows   = """
A B B A
B A A B
B A A B
A B B A
"""
