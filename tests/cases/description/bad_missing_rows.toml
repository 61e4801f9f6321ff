# ==============================================================================
# bad_missing_rows.toml  Grid without rows
# ==============================================================================

[cell]
name   = "pair"
ports  = ["X", "P", "N", "VSS"]
ground = "VSS"

[unit]
device = "cap_cmim"
w      = 10.0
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
