# ==============================================================================
# binary.toml  Binary-weighted array with a single-unit LSB at the centre
# ==============================================================================

[cell]
name   = "binary"
ports  = ["XP", "CMSB", "CLSB", "VSSA"]
ground = "VSSA"

[unit]
device = "cap_cmim"
w      = 10.0
l      = 10.0

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

[device.CMSB]
top    = "XP"
bottom = "CMSB"

[device.CLSB]
top    = "XP"
bottom = "CLSB"

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

[[grid]]
name   = "caps"
legend = { M = "CMSB", L = "CLSB" }
rows   = """
M M M
M L M
M M M
"""
