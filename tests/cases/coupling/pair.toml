# ==============================================================================
# pair.toml  One-unit-per-side reference for the test array
# ==============================================================================

[cell]
name   = "pair"
ports  = ["XP", "XN", "C1P", "C1N", "VSSA"]
ground = "VSSA"

[unit]
device = "cap_cmim"
w      = 10.0
l      = 10.0

[device.C1P]
top    = "XP"
bottom = "C1P"

[device.C1N]
top    = "XN"
bottom = "C1N"

[[grid]]
name   = "pair"
legend = { A = "C1P", C = "C1N" }
rows   = """
A C
"""
