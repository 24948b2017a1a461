# A quarter of the rated load current
base = "../../../designs/pump2.toml"

[request]
iload = 0.5e-6
