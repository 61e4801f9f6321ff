# ==============================================================================
# good_crossing.toml  Trunk and spine that end on each other
# ==============================================================================

[cell]
name  = "good_crossing"
ports = ["TOP", "BOTTOM"]

[[instance]]
name   = "C1"
device = "cap_cmim"
w      = 10
l      = 10
at     = [0, 0]
pins   = { top = "TOP", bottom = "BOTTOM" }

[[route]]
net   = "BOTTOM"
layer = "Metal4"
width = 1
path  = [[-20, -10], ["C1.bottom", -10]]

[[route]]
net   = "BOTTOM"
layer = "Metal5"
width = 1
path  = ["C1.bottom", ["C1.bottom", -10]]

[[route]]
net   = "TOP"
layer = "TopMetal1"
width = 1.64
path  = [["C1.top", 15], "C1.top"]
