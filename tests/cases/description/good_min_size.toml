# ==============================================================================
# good_min_size.toml  Unit width of one drawing grid step
# ==============================================================================

[cell]
name   = "pair"
ports  = ["X", "P", "N", "VSS"]
ground = "VSS"

[unit]
device = "cap_cmim"
w      = 0.005
l      = 10.0

[device.P]
top    = "X"
bottom = "P"

[device.N]
top    = "X"
bottom = "N"

[device.DUMMY]
top    = "VSS"
bottom = "VSS"
dummy  = true

[[grid]]
name   = "caps"
legend = { A = "P", B = "N", D = "DUMMY" }
rows   = """
D D D D
D A B D
D B A D
D D D D
"""
