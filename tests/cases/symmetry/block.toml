# ==============================================================================
# block.toml  Small differential block for the symmetry tests
# ==============================================================================

[cell]
name  = "diff"
ports = ["INP", "INN", "OUTP", "OUTN", "CLK", "VDD", "VSS"]
nets  = ["CM"]

[[instance]]
name = "AMP"
cell = "amp"

[symmetry]
pairs = [["INP", "INN"], ["OUTP", "OUTN"], ["AMP.XP", "AMP.XN"]]
quiet = ["VDD", "VSS"]
