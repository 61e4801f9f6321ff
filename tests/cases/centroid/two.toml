# ==============================================================================
# two.toml  Two-capacitor cross-coupled pair, 2 by 2
# ==============================================================================

[cell]
name   = "two"
ports  = ["XP", "C1", "C2", "VSSA"]
ground = "VSSA"

[unit]
device = "cap_cmim"
w      = 10.0
l      = 10.0

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

[device.C1]
top    = "XP"
bottom = "C1"

[device.C2]
top    = "XP"
bottom = "C2"

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

[[grid]]
name   = "caps"
legend = { A = "C1", B = "C2" }
rows   = """
A B
B A
"""
