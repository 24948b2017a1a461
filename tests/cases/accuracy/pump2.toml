# The signed sizing of pump2, unchanged
base = "../../../designs/pump2.toml"
