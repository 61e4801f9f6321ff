# ==============================================================================
# array.toml  Two-sided test array, two units per device
# ==============================================================================

[cell]
name   = "array"
ports  = ["XP", "XN", "C1P", "C2P", "C1N", "C2N", "VSSA"]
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

[device.C1N]
top    = "XN"
bottom = "C1N"

[device.C2N]
top    = "XN"
bottom = "C2N"

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

[[grid]]
name   = "caps"
legend = { A = "C1P", B = "C2P", C = "C1N", E = "C2N" }
rows   = """
A B C E
E C B A
"""
