# ==============================================================================
# three_swapped.toml  Three-capacitor array, CC listed ahead of CB
# ==============================================================================

[cell]
name   = "three"
ports  = ["XP", "CA", "CC", "CB", "VSSA"]
ground = "VSSA"

[unit]
device = "cap_cmim"
w      = 10.0
l      = 10.0

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

[device.CC]
top    = "XP"
bottom = "CC"

[device.CA]
top    = "XP"
bottom = "CA"

[device.CB]
top    = "XP"
bottom = "CB"

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

[[grid]]
name   = "caps"
legend = { C = "CC", A = "CA", B = "CB" }
rows   = """
C A B
B A C
"""
