# ==============================================================================
# bad_route_list.toml  Route written as a plain key
# ==============================================================================

route = "G"

[cell]
name  = "bad_route_list"
ports = ["G", "OUT", "VDDA", "VSUB"]
nets  = ["D3A", "D3B", "DB"]

[[instance]]
name = "M1"
cell = "hv_mirror_pmos"
at   = [0, 0]
pins = { G = "G", D2 = "OUT", D3 = "D3A", VDDA = "VDDA", VSUB = "VSUB" }

[[instance]]
name   = "M2"
cell   = "hv_mirror_pmos"
at     = [60, 0]
orient = "MY"
pins   = { G = "G", D2 = "OUT", D3 = "D3B", VDDA = "VDDA", VSUB = "VSUB" }

[[instance]]
name   = "C1"
device = "cap_cmim"
w      = 10
l      = 10
at     = [20, -40]
pins   = { top = "OUT", bottom = "DB" }
