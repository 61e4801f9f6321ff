# ==============================================================================
# bad_inner.toml  Block with a pin on an undeclared net
# ==============================================================================

[cell]
name  = "bad_inner"
ports = ["A", "B", "VSSA"]

[[instance]]
name   = "MN"
device = "sg13_hv_nmos"
w      = 10
l      = 0.5
ng     = 2
pins   = { d = "A", g = "B", s = "VSS", b = "VSSA" }
