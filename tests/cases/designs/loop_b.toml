# A design whose base leads back to itself through loop_a.toml
base = "loop_a.toml"
