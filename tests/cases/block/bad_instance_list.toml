# ==============================================================================
# bad_instance_list.toml  Instances written as an empty array
# ==============================================================================

instance = []

[cell]
name  = "empty"
ports = ["A", "B"]
