# ==============================================================================
# bad_narrow_finger.toml  Input fingers too narrow for a contact
# ==============================================================================

[cell]
name  = "good_block"
ports = ["INP", "INN", "OUT", "VDDA", "VSSA"]
nets  = ["TAIL", "BIAS"]

[[instance]]
name   = "MIP"
device = "sg13_hv_nmos"
w      = 6.96
l      = 0.5
ng     = 24
pins   = { d = "BIAS", g = "INP", s = "TAIL", b = "VSSA" }

[[instance]]
name   = "CS"
device = "cap_cmim"
w      = 8.16
l      = 8.16
pins   = { top = "OUT", bottom = "TAIL" }

[[instance]]
name = "XSTAGE"
cell = "good_child"
pins = { IN = "INN", OUT = "OUT", BIAS = "BIAS", VDDA = "VDDA", VSSA = "VSSA" }

[[instance]]
name = "XTAIL"
cell = "good_mirror"

[instance.pins]
G    = "BIAS"
D2   = "TAIL"
VSSA = "VSSA"
VDDA = "VDDA"
VSUB = "VSSA"
