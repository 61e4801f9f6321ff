# ==============================================================================
# good_child.toml  PMOS load stage over a mirror, a block inside a block
# ==============================================================================

[cell]
name  = "good_child"
ports = ["IN", "OUT", "BIAS", "VDDA", "VSSA"]

[[instance]]
name   = "MP"
device = "sg13_hv_pmos"
w      = 20
l      = 0.5
ng     = 4
pins   = { d = "OUT", g = "IN", s = "VDDA", b = "VDDA" }

[[instance]]
name = "XM"
cell = "good_mirror"
pins = { G = "BIAS", D2 = "OUT", VSSA = "VSSA", VDDA = "VDDA", VSUB = "VSSA" }
