# A design whose base leads back to itself through loop_b.toml
base = "loop_b.toml"
