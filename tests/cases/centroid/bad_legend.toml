# ==============================================================================
# bad_legend.toml  Legend naming a device that is not defined
# ==============================================================================

[cell]
name   = "abba"
ports  = ["XP", "C1P", "C2P", "VSSA"]
ground = "VSSA"

[unit]
device = "cap_cmim"
w      = 10.0
l      = 10.0

[device.C1P]
top    = "XP"
bottom = "C1P"

[[grid]]
name   = "caps"
legend = { A = "C1P", B = "C2P" }
rows   = """
A B B A
B A A B
B A A B
A B B A
"""
