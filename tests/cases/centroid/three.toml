# ==============================================================================
# three.toml  Three-capacitor array, CB listed ahead of CC
# ==============================================================================

[cell]
name   = "three"
ports  = ["XP", "CA", "CB", "CC", "VSSA"]
ground = "VSSA"

[unit]
device = "cap_cmim"
w      = 10.0
l      = 10.0

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

[device.CA]
top    = "XP"
bottom = "CA"

[device.CB]
top    = "XP"
bottom = "CB"

[device.CC]
top    = "XP"
bottom = "CC"

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

[[grid]]
name   = "caps"
legend = { A = "CA", B = "CB", C = "CC" }
rows   = """
A B C
C B A
"""
